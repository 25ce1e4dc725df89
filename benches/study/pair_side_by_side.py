#!/usr/bin/env python3
# ============================================================================
# pair_side_by_side.py : R of the extracted MA/MB pair beside its schematic
# ============================================================================
# Run by hand, outside CI, from the project's root after make cells and
# signoff extract signoff/taftile.toml mos_resistor mos_resistor_500:
#
#     python3 benches/study/pair_side_by_side.py CELL CORNER
#
# CELL is mos_resistor or mos_resistor_500, CORNER is tt, ss_hot or ff_cold.
# The deck and its log are kept in build/study/pair_side_by_side/CELL.CORNER.

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CELLS = {"mos_resistor":     ("va_1k_{}", "vb_1k_{}", 1000),
         "mos_resistor_500": ("va500_{}", "vb500_{}", 500)}
CORNERS = ("tt", "ss_hot", "ff_cold")
STEP = 0.01
PORTS = ("VO", "IN", "IP", "VA", "VB", "VREF", "VDD", "VSS")
RESCAP = {"nom": "typical", "high": "high", "low": "low"}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def fail(message):
    sys.exit(f"pair_side_by_side: {message}")


# ----------------------------------------------------------------------------
# Corner, sizing table and models
# ----------------------------------------------------------------------------

def corner_of(name):
    config = tomllib.loads((ROOT / "signoff/taftile.toml").read_text())
    corners = list(config.get("corner", []))
    for include in [config["include"]] if isinstance(config.get("include"), str) else config.get("include", []):
        corners += tomllib.loads((ROOT / include).read_text()).get("corner", [])
    found = [corner for corner in corners if corner["name"] == name]
    if len(found) != 1:
        fail(f"signoff/taftile.toml and its includes hold corner {name} {len(found)} times, not once")
    return found[0]


def setting_of(cell, corner):
    ohms = CELLS[cell][2]
    table = tomllib.loads((ROOT / "sizing/mos_resistor.toml").read_text())
    pairs = [pair for pair in table["pair"] if pair["cell"] == cell]
    if len(pairs) != 1:
        fail(f"sizing/mos_resistor.toml holds cell {cell} {len(pairs)} times, not once")
    for row in pairs[0]["corner"]:
        if row["name"] == corner:
            for setting in row["setting"]:
                if setting["ohms"] == ohms:
                    return pairs[0], setting
    fail(f"sizing/mos_resistor.toml holds no {ohms} Ohm setting of {cell} at {corner}")


def gate_voltages(cell, corner, setting):
    text = (ROOT / "benches/include/sizing.spice").read_text()
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            values.update(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
    voltages = []
    for pattern, key in zip(CELLS[cell][:2], ("va", "vb")):
        name = pattern.format(corner)
        if name not in values:
            fail(f"benches/include/sizing.spice holds no {name}")
        value = float(values[name])
        if abs(value - setting[key]) > 1e-4:
            fail(f"{name} = {value} in sizing.spice, {setting[key]} in sizing/mos_resistor.toml")
        voltages.append(value)
    return voltages


def models(corner):
    # The kit's .lib ss and .lib ff sections take nominal res and cap, where signoff takes the
    # corner's own, so the files are listed here as signoff lists them in run.sp.
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    combined = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech/combined"
    process, res, cap = corner["process"], corner.get("res", "nom"), corner.get("cap", "nom")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for name in files:
        if not (combined / name).is_file():
            fail(f"the kit holds no {combined / name}")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    return lines + [f".include {combined / name}" for name in files] + [f".temp {corner['temp']}"]


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

def cards(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def extracted(cell):
    """Wiring resistors, the net (port) of every node, and the devices as (drain, gate, source) nodes."""
    path = ROOT / "build/extracted" / f"{cell}.spice"
    if not path.is_file():
        fail(f"no {path.relative_to(ROOT)}, run signoff extract signoff/taftile.toml {cell}")
    resistors, devices, ports = [], [], None
    for line in cards(path):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            ports = fields[2:]
        elif head.startswith("rw"):
            resistors.append((fields[1], fields[2], float(fields[3])))
        elif head.startswith("x") and "nfet_g5v0d10v5" in line:
            devices.append(fields[1:4])
    if ports is None or sorted(ports) != sorted(PORTS):
        fail(f"{path.relative_to(ROOT)} has ports {ports}, not {list(PORTS)}")

    # nets by connection
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second, _ in resistors:
        parent[root(first)] = root(second)
    owner = {}
    for port in ports:
        if root(port) in owner:
            fail(f"ports {owner[root(port)]} and {port} are joined by wiring resistors")
        owner[root(port)] = port
    net = {}
    for node in list(parent) + [node for device in devices for node in device]:
        if root(node) not in owner:
            fail(f"node {node} reaches no port")
        net[node] = owner[root(node)]
    return resistors, net, devices


def resistance(resistors, net, port, terminals):
    """Ohms from port to the terminals tied together, every other node of the net floating."""
    tied = set(terminals)
    if port in tied:
        return 0.0
    nodes = {None: 0}
    for node in [port] + [node for first, second, _ in resistors for node in (first, second)]:
        if net[node] == net[port] and node not in tied:
            nodes.setdefault(node, len(nodes))
    conductance = np.zeros((len(nodes), len(nodes)))
    for first, second, ohms in resistors:
        if net[first] != net[port]:
            continue
        one, other = (0 if node in tied else nodes[node] for node in (first, second))
        if one != other:
            conductance[one, one] += 1 / ohms
            conductance[other, other] += 1 / ohms
            conductance[one, other] -= 1 / ohms
            conductance[other, one] -= 1 / ohms
    current = np.zeros(len(nodes))
    current[nodes[port]] = 1.0
    voltage = np.linalg.solve(conductance[1:, 1:], current[1:])
    return float(voltage[nodes[port] - 1])


def wiring(cell, units):
    """Source, drain and unit count of MA and MB."""
    resistors, net, devices = extracted(cell)
    result = {}
    for name, gate, port in (("MA", "VA", "IN"), ("MB", "VB", "IP")):
        sources, drains = [], []
        for drain, _, source in (device for device in devices if net[device[1]] == gate):
            pair = {net[drain]: drain, net[source]: source}
            if sorted(pair) != sorted(("VO", port)):
                fail(f"a device with its gate on {gate} joins {net[drain]} and {net[source]}, not VO and {port}")
            sources.append(pair[port])
            drains.append(pair["VO"])
        if len(sources) != units:
            fail(f"{cell} holds {len(sources)} units of {name}, the sizing table {units}")
        result[name] = (resistance(resistors, net, port, sources), resistance(resistors, net, "VO", drains), units)
    return result


# ----------------------------------------------------------------------------
# Side-by-side deck
# ----------------------------------------------------------------------------

def deck(cell, corner_name, corner, va, vb, folder):
    text = (ROOT / "build/extracted" / f"{cell}.spice").read_text()
    renamed = f"{cell}_extracted"
    for line in (f".subckt {cell} ", f".ends {cell}\n"):
        if text.count(line) != 1:
            fail(f"build/extracted/{cell}.spice does not hold {line.strip()!r} once")
        text = text.replace(line, line.replace(cell, renamed))
    (folder / f"{renamed}.spice").write_text(text)
    schematic = ROOT / "build/cells" / f"{cell}.spice"
    if not schematic.is_file():
        fail(f"no {schematic.relative_to(ROOT)}, run make cells")

    lines = [f"{cell} schematic and extracted side by side at {corner_name}", *models(corner),
             f".include {schematic}", f".include {folder / (renamed + '.spice')}", "",
             f"vdd  vdd  0  {corner['vdd']!r}", f"vref vref 0  {corner['vdd'] / 2!r}",
             f"vva  va   0  {va!r}", f"vvb  vb   0  {vb!r}", ""]
    for copy, subcircuit in (("schematic", cell), ("extracted", renamed)):
        lines += [f"vvo_{copy} vo_{copy} vref 0", f"vin_{copy} in_{copy} vref 0", f"vip_{copy} ip_{copy} vref 0",
                  f"x{copy} vo_{copy} in_{copy} ip_{copy} va vb vref vdd 0 {subcircuit}", ""]
    # echo prints six digits whatever numdgt says, so the drain points go out through wrdata
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for copy in ("schematic", "extracted"):
        lines += [f"dc vvo_{copy} {-STEP!r} {STEP!r} {2 * STEP!r}",
                  f"let vo = v(vo_{copy}) - v(vref)", f"let ia = i(vin_{copy})", f"let ib = i(vip_{copy})",
                  f"wrdata {copy}.txt vo ia ib"]
    lines += ['echo "side by side done"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drain_points(path):
    rows = path.read_text().split("\n") if path.is_file() else []
    rows = [row.split() for row in rows if row.strip()]
    if not rows or rows[0][1:] != ["vo", "ia", "ib"] or len(rows) != 3:
        fail(f"{path.name} does not hold vo, ia and ib at two drain points")
    try:
        points = [[float(value) for value in row[1:]] for row in rows[1:]]
    except ValueError:
        fail(f"{path.name} holds a value that is not a number")
    if not all(math.isfinite(value) for point in points for value in point):
        fail(f"{path.name} holds a value that is not finite")
    return points


def pair_resistance(points, copy):
    (vo_low, ia_low, ib_low), (vo_high, ia_high, ib_high) = points
    rise = vo_high - vo_low
    difference = (ia_high - ib_high) - (ia_low - ib_low)
    if rise <= 0:
        fail(f"the {copy} drain points are not in rising order")
    if difference <= 0:
        fail(f"iA - iB of the {copy} cell does not rise with VO")
    return rise / difference


def simulate(cell, corner_name, corner, va, vb):
    folder = ROOT / "build/study/pair_side_by_side" / f"{cell}.{corner_name}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    run_deck(folder, deck(cell, corner_name, corner, va, vb, folder), "side by side done")
    return {copy: pair_resistance(drain_points(folder / f"{copy}.txt"), copy) for copy in ("schematic", "extracted")}


def run_deck(folder, text, done):
    """Run one deck in `folder` on one thread and fail unless its log ends with `done` and holds no error."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                                timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"ngspice did not run: {error}")
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE) or "aborted" in line]
    if result.returncode != 0 or errors or done not in log:
        fail(f"ngspice failed (exit {result.returncode}), see {(folder / 'deck.log').relative_to(ROOT)}\n"
             + "\n".join(errors or log.splitlines()[-20:]))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def main():
    if len(sys.argv) != 3 or sys.argv[1] not in CELLS or sys.argv[2] not in CORNERS:
        sys.exit(f"usage: python3 benches/study/pair_side_by_side.py {{{','.join(CELLS)}}} {{{','.join(CORNERS)}}}")
    cell, corner_name = sys.argv[1:]
    corner = corner_of(corner_name)
    pair, setting = setting_of(cell, corner_name)
    va, vb = gate_voltages(cell, corner_name, setting)
    devices = wiring(cell, pair["units"])
    simulated = simulate(cell, corner_name, corner, va, vb)

    # hand figures
    schematic, layout = simulated["schematic"], simulated["extracted"]
    nf, ga_over_g, gb_over_g = setting["nf"], setting["ga_over_g"], setting["gb_over_g"]
    r_a, r_b = (sum(devices[name][:2]) for name in ("MA", "MB"))
    r_mean = (r_a + r_b) / 2
    r_nf = schematic * (1 + nf * r_mean / schematic)
    g_a, g_b = ga_over_g / schematic, gb_over_g / schematic
    r_exact = 1 / (g_a / (1 + g_a * r_a) - g_b / (1 + g_b * r_b))

    print(f"{cell} at {corner_name} ({corner['process']}, {corner['temp']} C, {corner['vdd']} V), "
          f"{CELLS[cell][2]} Ohm setting")
    print(f"  VA {va:.4f} V, VB {vb:.4f} V, NF {nf:.4f}, gA/g {ga_over_g:.4f}, gB/g {gb_over_g:.4f}")
    print()
    print("  wiring of the extracted cell (Ohm)")
    print(f"    {'device':<8}{'units':>6}{'source':>10}{'drain':>10}{'total':>10}")
    for name in ("MA", "MB"):
        source, drain, units = devices[name]
        print(f"    {name:<8}{units:>6}{source:>10.3f}{drain:>10.3f}{source + drain:>10.3f}")
    print()
    print(f"    {'R of the pair':<44}{'Ohm':>10}{'ratio':>10}{'rise':>8}")
    rows = (("schematic, simulated", schematic), ("extracted, simulated", layout),
            (f"hand, R (1 + NF r / R), mean r {r_mean:.2f}", r_nf), ("hand, 1/(gA/(1+gA rA) - gB/(1+gB rB))", r_exact))
    for label, ohms in rows:
        rise = (ohms - schematic) / (layout - schematic) if layout != schematic else float("nan")
        print(f"    {label:<44}{ohms:>10.2f}{ohms / schematic:>10.5f}{rise:>8.3f}")
    print()
    print("  ratio is R over the schematic's R, and rise is R less the schematic's R over the extracted cell's")


if __name__ == "__main__":
    main()
