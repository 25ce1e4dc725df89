#!/usr/bin/env python3
# ============================================================================
# pair_length.py : extracted excess of the MA/MB pair against L
# ============================================================================
# Run by hand, outside CI, from the project's root after
# cargo build --release --locked:
#
#     python3 benches/study/pair_length.py
#
# Every length keeps its description, cell, extracted netlist and decks in
# build/study/pair_length/LN. The extraction runs in a copy of the project in
# /tmp/pair_length_LN, because signoff reads its paths from the root.

import re
import shutil
import struct
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pair_side_by_side as side  # noqa: E402

ROOT = side.ROOT
TAFTILE = ROOT / "target/release/taftile"
SCRATCH = ROOT / "build/study/pair_length"
CELL = "mos_resistor"
DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"
LENGTHS = (1, 2, 3)
CORNERS = ("tt", "ff_cold")
TARGET = 1000.0
VA_STEP = 0.0005
VA_MARGIN = 0.025
FREQUENCY = 1e6
VB_TOLERANCE = 1e-3
R_TOLERANCE = 0.05


def fail(message):
    sys.exit(f"pair_length: {message}")


def command(arguments, folder, timeout=600):
    try:
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"{' '.join(map(str, arguments))} did not run: {error}")
    if result.returncode != 0:
        fail(f"{' '.join(map(str, arguments))} failed (exit {result.returncode}) in {folder}\n"
             + "\n".join((result.stdout + result.stderr).splitlines()[-20:]))
    return result.stdout


# ----------------------------------------------------------------------------
# Sizing figures
# ----------------------------------------------------------------------------

def sizing_parameters():
    values = {}
    for line in (ROOT / "benches/include/sizing.spice").read_text().splitlines():
        if line.lower().startswith(".param"):
            values.update((name, float(value)) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line))
    for name in ["vb_replica_current_1k"] + [f"vb_1k_{corner}" for corner in CORNERS]:
        if name not in values:
            fail(f"benches/include/sizing.spice holds no {name}")
    return values


def va_limits():
    table = tomllib.loads((ROOT / "sizing/mos_resistor.toml").read_text())
    pairs = [pair for pair in table["pair"] if pair["cell"] == CELL]
    if len(pairs) != 1:
        fail(f"sizing/mos_resistor.toml holds cell {CELL} {len(pairs)} times, not once")
    limits = {row["name"]: row["va_limit"] for row in pairs[0]["corner"]}
    for corner in CORNERS:
        if corner not in limits:
            fail(f"sizing/mos_resistor.toml gives no VA limit at {corner}")
    return limits


# ----------------------------------------------------------------------------
# Variant cell, built and extracted
# ----------------------------------------------------------------------------

def variant(length, folder):
    """Copy of cells/mos_resistor.toml with w and l of the unit scaled to L, every other key kept."""
    text = (ROOT / "cells" / f"{CELL}.toml").read_text()
    original = tomllib.loads(text)
    width = original["w"] / original["l"] * length
    for key, value in (("w", width), ("l", float(length))):
        text, count = re.subn(rf"(?m)^{key}(\s*)=\s*\S+", rf"{key}\g<1>= {value!r}", text)
        if count != 1:
            fail(f"cells/{CELL}.toml holds {count} lines of key {key}, not one")
    changed = tomllib.loads(text)
    if {**original, "w": width, "l": float(length)} != changed:
        fail(f"the L = {length} description differs from cells/{CELL}.toml in more than w and l")
    folder.mkdir(parents=True)
    path = folder / f"{CELL}.toml"
    path.write_text(text)
    return path, width


def extract(length, description, folder, units):
    """Build the variant directly and in a copy of the project, and extract it there."""
    cells = folder / "cells"
    command([TAFTILE, "build", "--out", cells, description], ROOT)

    # project copy
    copy = Path(f"/tmp/pair_length_L{length}")
    if copy.exists():
        shutil.rmtree(copy)
    for name in command(["git", "ls-files", "-z"], ROOT).split("\0"):
        if name:
            if not (ROOT / name).is_file():
                fail(f"{name} is tracked but missing from the worktree")
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)
    shutil.copy2(description, copy / "cells" / f"{CELL}.toml")

    # Make is given the worktree's compiler and told never to remake it, so
    # the copy does not start a cargo build of its own.
    command(["make", "cells", f"TAFTILE={TAFTILE}", "-o", str(TAFTILE)], copy)
    command(["signoff", "extract", "signoff/taftile.toml", CELL], copy)

    # same layout as the direct build
    if (copy / "build/cells" / f"{CELL}.gds").read_bytes() != (cells / f"{CELL}.gds").read_bytes():
        fail(f"make cells in {copy} drew another layout than taftile build for L = {length}")
    bodies = [path.read_text().split("\n", 1)[1] for path in (copy / "build/cells" / f"{CELL}.spice",
                                                             cells / f"{CELL}.spice")]
    if bodies[0] != bodies[1]:
        fail(f"make cells in {copy} wrote another schematic than taftile build for L = {length}")
    netlist = folder / "extracted" / f"{CELL}.spice"
    netlist.parent.mkdir()
    shutil.copy2(copy / "build/extracted" / f"{CELL}.spice", netlist)

    # pair_side_by_side reads the extracted netlist under its own ROOT, so
    # that is pointed at the copy for this one call.
    saved, side.ROOT = side.ROOT, copy
    try:
        devices = side.wiring(CELL, units)
    finally:
        side.ROOT = saved
    shutil.rmtree(copy)
    return cells / f"{CELL}.spice", netlist, cells / f"{CELL}.gds", devices


def check_devices(netlist, width, length):
    sizes = [(float(w), float(l)) for line in side.cards(netlist) if DEVICE in line
             for w, l in re.findall(r"\bw=(\S+)\s+l=(\S+)", line)]
    if not sizes or any(abs(w - width) > 1e-6 or abs(l - length) > 1e-6 for w, l in sizes):
        fail(f"{netlist.relative_to(ROOT)} holds devices other than {width}/{length}: {sizes}")


def real8(raw):
    sign = -1 if raw[0] & 0x80 else 1
    return sign * int.from_bytes(raw[1:8], "big") / 2 ** 56 * 16.0 ** ((raw[0] & 0x7F) - 64)


def cell_box(path):
    """Width and height in um of the boundaries of a flat GDS."""
    data, position, metre, element, structures = path.read_bytes(), 0, None, None, 0
    xs, ys = [], []
    while position + 4 <= len(data):
        size, record = struct.unpack(">HB", data[position:position + 3])
        if size < 4:
            break
        body = data[position + 4:position + size]
        if record == 0x03:
            metre = real8(body[8:16])
        elif record == 0x05:
            structures += 1
        elif record in (0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x2D):
            element = record
        elif record == 0x10 and element == 0x08:
            points = struct.unpack(f">{len(body) // 4}i", body)
            xs += points[0::2]
            ys += points[1::2]
        if record in (0x09, 0x0A, 0x0B, 0x2D):
            fail(f"{path.name} holds a path, a reference or a box, which the bounding box does not cover")
        position += size
    if structures != 1 or metre is None or not xs:
        fail(f"{path.name} is not one flat structure of boundaries")
    scale = metre * 1e6
    return (max(xs) - min(xs)) * scale, (max(ys) - min(ys)) * scale


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def run(folder, deck):
    folder.mkdir(parents=True)
    side.run_deck(folder, deck, "pair length done")


def columns(path, names, rows=None):
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()] if path.is_file() else []
    if not lines or lines[0][1:] != list(names) or (rows is not None and len(lines) != rows + 1):
        fail(f"{path} does not hold {', '.join(names)}" + (f" at {rows} points" if rows else ""))
    try:
        values = np.array([[float(value) for value in line[1:]] for line in lines[1:]])
    except ValueError:
        fail(f"{path} holds a value that is not a number")
    if values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        fail(f"{path} holds a short row or a value that is not finite")
    return values.T


def supplies(corner):
    return [f"vdd  vdd  0  {corner['vdd']!r}", f"vref vref 0  {corner['vdd'] / 2!r}"]


def gate_bias(folder, corner_name, corner, schematic, width, length, current):
    """VB from the diode-connected replica, and VA for TARGET from a sweep of the schematic cell."""
    vref, vdd = corner["vdd"] / 2, corner["vdd"]
    lines = [f"{CELL} L = {length} um, replica and VA sweep at {corner_name}", *side.models(corner),
             f".include {schematic}", "", *supplies(corner), f"ivb  vdd  vb {current!r}"]
    lines += [f"xreplica{unit} vb vb vref vref {DEVICE} W={width!r} L={length!r} nf=1" for unit in range(1, 5)]
    lines += ["", f"vva  va   0  {vref!r}", "vvo  vo   vref 0", "vin  in   vref 0", "vip  ip   vref 0",
              f"xcell vo in ip va vb vref vdd 0 {CELL}", "",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vva {vref!r} {vdd!r} {VA_STEP!r} vvo {-side.STEP!r} {side.STEP!r} {2 * side.STEP!r}",
              "let gate = v(va)", "let drain = v(vo) - v(vref)", "let ia = i(vin)", "let ib = i(vip)",
              "let bias = v(vb)", "wrdata sweep.txt gate drain ia ib bias", 'echo "pair length done"', ".endc", ".end"]
    run(folder, "\n".join(lines) + "\n")

    gate, drain, ia, ib, bias = columns(folder / "sweep.txt", ("gate", "drain", "ia", "ib", "bias"))
    points = round((vdd - vref) / VA_STEP) + 1
    low, high = (np.isclose(drain, sign * side.STEP, atol=1e-9) for sign in (-1, 1))
    if low.sum() != points or high.sum() != points or not np.allclose(gate[low], gate[high], atol=1e-9):
        fail(f"{folder / 'sweep.txt'} does not hold the two drain points at every VA")
    if np.ptp(bias) > 1e-9:
        fail(f"VB of the replica moves over the sweep at {corner_name}")
    gate = gate[low]
    conductance = ((ia[high] - ib[high]) - (ia[low] - ib[low])) / (2 * side.STEP)
    crossings = np.flatnonzero(np.diff(np.sign(conductance - 1 / TARGET)) != 0)
    if len(crossings) != 1:
        fail(f"the schematic cell reaches {TARGET} Ohm {len(crossings)} times for VA from VREF to VDD at {corner_name}")
    index = crossings[0]
    fraction = (1 / TARGET - conductance[index]) / (conductance[index + 1] - conductance[index])
    return float(bias[0]), float(gate[index] + fraction * VA_STEP)


def proof(folder, corner_name, corner, schematic, netlist, va, vb, length):
    """R of both cells and NF of the schematic at VA and VB, and the port capacitances of the extracted cell."""
    text = netlist.read_text()
    renamed = f"{CELL}_extracted"
    for line in (f".subckt {CELL} ", f".ends {CELL}\n"):
        if text.count(line) != 1:
            fail(f"{netlist.relative_to(ROOT)} does not hold {line.strip()!r} once")
        text = text.replace(line, line.replace(CELL, renamed))
    folder.mkdir(parents=True)
    (folder / f"{renamed}.spice").write_text(text)

    lines = [f"{CELL} L = {length} um, schematic and extracted at {corner_name}", *side.models(corner),
             f".include {schematic}", f".include {folder / (renamed + '.spice')}", "", *supplies(corner),
             f"vva  va   0  {va!r}", f"vvb  vb   0  {vb!r}", ""]
    copies = [("schematic", CELL, None), ("extracted", renamed, None)]
    copies += [(f"ac_{port.lower()}", renamed, port) for port in ("VO", "IP", "IN")]
    for copy, subcircuit, driven in copies:
        for port in ("VO", "IN", "IP"):
            ac = " ac 1" if port == driven else ""
            lines.append(f"v{port.lower()}_{copy} {port.lower()}_{copy} vref dc 0{ac}")
        lines += [f"x{copy} vo_{copy} in_{copy} ip_{copy} va vb vref vdd 0 {subcircuit}", ""]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for copy in ("schematic", "extracted"):
        lines += [f"dc vvo_{copy} {-side.STEP!r} {side.STEP!r} {2 * side.STEP!r}",
                  f"let vo = v(vo_{copy}) - v(vref)", f"let ia = i(vin_{copy})", f"let ib = i(vip_{copy})",
                  f"wrdata {copy}.txt vo ia ib"]
    lines.append(f"ac lin 1 {FREQUENCY!r} {FREQUENCY!r}")
    names = []
    for port in ("vo", "ip", "in"):
        lines.append(f"let c{port} = -imag(i(v{port}_ac_{port})) / (2 * pi * {FREQUENCY!r})")
        names.append(f"c{port}")
    lines += [f"wrdata capacitance.txt {' '.join(names)}", 'echo "pair length done"', ".endc", ".end"]
    run(folder / "run", "\n".join(lines) + "\n")

    points = {copy: side.drain_points(folder / "run" / f"{copy}.txt") for copy in ("schematic", "extracted")}
    resistance = {copy: side.pair_resistance(points[copy], copy) for copy in points}
    (vo_low, ia_low, ib_low), (vo_high, ia_high, ib_high) = points["schematic"]
    g_a, g_b = (ia_high - ia_low) / (vo_high - vo_low), (ib_high - ib_low) / (vo_high - vo_low)
    nf = (g_a + g_b) / (g_a - g_b)
    capacitance = columns(folder / "run" / "capacitance.txt", names, rows=1)[:, 0]
    if np.any(capacitance <= 0):
        fail(f"a port capacitance at {corner_name} is not positive: {capacitance}")
    return resistance, nf, capacitance


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def main():
    if len(sys.argv) != 1:
        sys.exit("usage: python3 benches/study/pair_length.py")
    if not TAFTILE.is_file():
        fail(f"no {TAFTILE.relative_to(ROOT)}, run cargo build --release --locked")
    parameters, limits = sizing_parameters(), va_limits()
    current = parameters["vb_replica_current_1k"]
    units = tomllib.loads((ROOT / "cells" / f"{CELL}.toml").read_text())["devices"]["B"]["units"]
    if SCRATCH.exists():
        shutil.rmtree(SCRATCH)

    geometry, rows, checks = [], [], []
    for length in LENGTHS:
        folder = SCRATCH / f"L{length}"
        description, width = variant(length, folder)
        schematic, netlist, gds, devices = extract(length, description, folder, units)
        wiring = sum(sum(devices[name][:2]) for name in ("MA", "MB")) / 2
        check_devices(netlist, width, length)
        box = cell_box(gds)
        geometry.append((length, width, units * width * length, box))

        for corner_name in CORNERS:
            corner = side.corner_of(corner_name)
            vb, va = gate_bias(folder / corner_name / "bias", corner_name, corner, schematic, width, length, current)
            # signoff's ngbehavior=hsa lifts the ff_cold replica by 0.5 mV
            # against the sizing's own runs, which go without it, so the
            # check allows 1 mV.
            if length == 1:
                difference = vb - parameters[f"vb_1k_{corner_name}"]
                if abs(difference) > VB_TOLERANCE:
                    fail(f"VB of the L = 1 replica is {difference * 1e3:+.2f} mV off vb_1k_{corner_name}")
                checks.append((corner_name, vb, parameters[f"vb_1k_{corner_name}"], difference))
            resistance, nf, capacitance = proof(folder / corner_name / "proof", corner_name, corner,
                                                schematic, netlist, va, vb, length)
            if abs(resistance["schematic"] - TARGET) > R_TOLERANCE:
                fail(f"the schematic cell gives {resistance['schematic']:.3f} Ohm at VA = {va:.5f} V, "
                     f"L = {length}, {corner_name}")
            rows.append((length, corner_name, vb, va, limits[corner_name] - va, nf, wiring,
                         resistance["schematic"], resistance["extracted"], capacitance))

    print(f"{CELL}, {units} + {units} units of W/L = {geometry[0][1] / geometry[0][0]:g} per unit, "
          f"replica {current * 1e6:.3f} uA, {TARGET:g} Ohm")
    print()
    print(f"  {'L':>4}{'W unit':>9}{'gate/device':>13}{'cell box':>18}{'area':>10}")
    print(f"  {'um':>4}{'um':>9}{'um2':>13}{'um x um':>18}{'um2':>10}")
    for length, width, gate, (across, up) in geometry:
        print(f"  {length:>4}{width:>9.2f}{gate:>13.2f}{f'{across:.2f} x {up:.2f}':>18}{across * up:>10.1f}")
    print()
    header = ("L", "corner", "VB", "VA", "margin", "NF", "r", "R sch", "R ext", "excess", "NF r/R",
              "C(VO)", "C(IP)", "C(IN)")
    dimensions = ("um", "", "V", "V", "mV", "", "Ohm", "Ohm", "Ohm", "%", "%", "fF", "fF", "fF")
    widths = (4, 9, 9, 9, 8, 8, 8, 9, 9, 8, 8, 8, 8, 8)
    for row in (header, dimensions):
        print("  " + "".join(f"{value:>{width}}" for value, width in zip(row, widths)))
    for length, corner_name, vb, va, margin, nf, wiring, schematic, extracted, capacitance in rows:
        values = (length, corner_name, f"{vb:.4f}", f"{va:.4f}", f"{margin * 1e3:.1f}", f"{nf:.3f}", f"{wiring:.2f}",
                  f"{schematic:.2f}", f"{extracted:.2f}", f"{(extracted / schematic - 1) * 100:+.2f}",
                  f"{nf * wiring / schematic * 100:+.2f}", *(f"{value * 1e15:.1f}" for value in capacitance))
        print("  " + "".join(f"{value:>{width}}" for value, width in zip(values, widths)))
    print()
    print(f"  margin is the VA limit less VA (limit {', '.join(f'{limits[name]:.2f} V at {name}' for name in CORNERS)}),"
          f" and the sizing keeps at least {VA_MARGIN * 1e3:.0f} mV")
    print("  NF is the schematic cell's, and r is the mean source and drain wiring of MA and MB")
    print(f"  C is -Im(I)/(2 pi f) at {FREQUENCY / 1e6:g} MHz into one port of the extracted cell, every other node held")
    for corner_name, vb, table, difference in checks:
        print(f"  VB of the L = 1 replica at {corner_name}: {vb:.5f} V, vb_1k_{corner_name} {table:.4f} V, "
              f"{difference * 1e3:+.2f} mV")
    for length, corner_name, _, va, margin, *_ in rows:
        if margin < VA_MARGIN:
            print(f"  VA {va:.4f} V at L = {length}, {corner_name} keeps less than the sizing's margin")


if __name__ == "__main__":
    main()
