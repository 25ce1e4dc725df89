#!/usr/bin/env python3
# ============================================================================
# step_loop.py : loop phase margin against the step overshoot
# ============================================================================
"""Breaks the rectifier loop at the OTRA output, finds its loop gain from
two .ac runs (voltage and current injection, Middlebrook's double-injection
formula) at 10 uA and 60 uA DC in each mode, and turns the phase margin into
the overshoot of a second-order loop. Then it runs benches/step.spice on the
same netlist and prints what benches/measure/overshoot.ctl makes of it.
Outside CI.

    python3 benches/study/step_loop.py CORNER [Z_CAPS [STOP_US]]

CORNER is tt, ss_hot, ff_cold or one of the crossings ss_cold (-40 C) and
ff_hot_4v5 (125 C, 4.5 V). Z_CAPS keeps only that many of the thirteen
mos_cap cells on Z, to compare at a loop that overshoots. STOP_US runs the
step longer than the bench's 1.4 us, for a loop that rings longer, with the
level windows kept at 200 ns. The schematic netlist
build/xschem/otra_rect.spice and build/cells/*.spice are read."""

import cmath
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {"tt": ("tt", 27, 5.0), "ss_hot": ("ss", 125, 5.0), "ff_cold": ("ff", -40, 5.0),
           "ss_cold": ("ss", -40, 5.0), "ff_hot_4v5": ("ff", 125, 4.5)}
CURRENTS = (10e-6, 60e-6)
Z_CAPS = 13
BENCH_SUPPLY = ".param vdd=5.0"
BENCH_PERIOD = "set measure_period = 1.4u"
BENCH_TRAN = "tran 1n 1.4u 0 1n"
BUFFER = "xotra IP IN VO VREF VDD VSS IBIAS otra"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"


# ----------------------------------------------------------------------------
# Netlists and decks
# ----------------------------------------------------------------------------

def netlist(z_caps, injection=None):
    """otra_rect with z_caps cells on Z, and for injection "voltage" or "current" the loop broken
    between the OTRA's output (VOB) and VO."""
    text = (ROOT / "build/xschem/otra_rect.spice").read_text()
    for index in range(1, Z_CAPS + 1):
        line = f"xcz{index} Z VSS mos_cap\n"
        if text.count(line) != 1:
            sys.exit(f"otra_rect.spice holds {line.strip()!r} {text.count(line)} times, not once")
        if index > z_caps:
            text = text.replace(line, "")
    if injection:
        if text.count(BUFFER + "\n") != 1:
            sys.exit(f"otra_rect.spice does not hold {BUFFER!r} once")
        voltage, current = (1, 0) if injection == "voltage" else (0, 1)
        text = text.replace(BUFFER + "\n", BUFFER.replace(" VO ", " VOB ") + "\n"
                            f"vloop VO VOB dc 0 ac {voltage}\niloop 0 VOB dc 0 ac {current}\n")
    return text


def header(corner, folder, netlist_text):
    process, temperature, _ = CORNERS[corner]
    library = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/sky130.lib.spice"
    (folder / "otra_rect.spice").write_text(netlist_text)
    cells = sorted((ROOT / "build/cells").glob("*.spice"))
    if not cells:
        sys.exit("no cell netlists in build/cells, run make")
    lines = [f'.lib "{library}" {process}', f".temp {temperature}"]
    lines += [f'.include "{path}"' for path in cells] + [f'.include "{folder / "otra_rect.spice"}"']
    return lines


def loop_deck(corner, folder, mode, current, injection, z_caps):
    lines = [f"otra_rect loop gain, {corner}, mode {mode}, {current * 1e6:g} uA, {injection} injection",
             *header(corner, folder, netlist(z_caps, injection)),
             f".param vdd={CORNERS[corner][2]!r}",
             f'.include "{ROOT}/benches/include/sizing.spice"',
             f'.include "{ROOT}/benches/include/rectifier_bench.spice"',
             f"iin vref iin dc {current!r}",
             "xdut vdd_dut 0 iin vo vref va vb mode ibias otra_rect",
             ".control"]
    if mode == 2:
        lines.append("alter vmode dc=0")
    lines += ["ac dec 50 1 2g", "wrdata loop.txt v(xdut.vob) v(vo) i(v.xdut.vloop)", "echo loop done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck(corner, folder, z_caps, stop):
    """benches/step.spice with the kit, the temperature, the supply and the netlists put in, run to stop (s)."""
    text = (ROOT / "benches/step.spice").read_text()
    for line, changed in ((BENCH_SUPPLY, f".param vdd={CORNERS[corner][2]!r}"),
                          (BENCH_PERIOD, f"set measure_period = {stop!r}"), (BENCH_TRAN, f"tran 1n {stop!r} 0 1n")):
        if text.count(line) != 1:
            sys.exit(f"benches/step.spice does not hold {line!r} once")
        text = text.replace(line, changed)
    bench = text.splitlines()
    body = [line.replace(".include include/", f".include {ROOT}/benches/include/").replace("$ROOT", str(ROOT))
            for line in bench[1:]]
    return "\n".join([bench[0], *header(corner, folder, netlist(z_caps)), *body]) + "\n"


def ngspice(make_deck, done):
    with tempfile.TemporaryDirectory(prefix="step_loop_") as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.spice").write_text(make_deck(folder))
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        errors = re.findall(r"^measure error: .*$", log, re.MULTILINE)
        if errors:
            sys.exit("\n".join(errors))
        if result.returncode != 0 or done not in log:
            sys.exit(f"ngspice failed:\n{log[-3000:]}")
        data = (folder / "loop.txt").read_text() if (folder / "loop.txt").exists() else ""
    return log, data


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def columns(data, least=400):
    """wrdata of three complex vectors: frequency, then real and imaginary part of each."""
    rows = []
    for line in data.splitlines():
        values = [float(value) for value in line.split()]
        if len(values) != 9:
            sys.exit(f"loop.txt line of {len(values)} columns, not 9")
        rows.append((values[0], complex(values[1], values[2]), complex(values[4], values[5]), complex(values[7], values[8])))
    if len(rows) < least:
        sys.exit(f"loop.txt holds {len(rows)} frequencies, fewer than {least}")
    return rows


def double_injection(voltage_run, current_run):
    """Frequencies and T from the rows of both runs. With the voltage source in series from the
    driver to the load and the current source into the driver side: Tv = -v(driver)/v(load),
    Ti = -i(out of the driver)/i(into the load), and T = (Tv Ti - 1)/(Tv + Ti + 2)."""
    frequencies, gains = [], []
    for (frequency, driver, load, _), (_, _, _, branch) in zip(voltage_run, current_run):
        voltage_gain = -driver / load
        into_load = -branch
        current_gain = -(into_load - 1) / into_load
        frequencies.append(frequency)
        gains.append((voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2))
    return frequencies, gains


def loop_gain(corner, mode, current, z_caps):
    runs = {}
    for injection in ("voltage", "current"):
        _, data = ngspice(lambda folder: loop_deck(corner, folder, mode, current, injection, z_caps), "loop done")
        runs[injection] = columns(data)
    return double_injection(runs["voltage"], runs["current"])


def check_double_injection():
    """An inverting gain of 1000 with 1 kOhm output resistance into 1 kOhm and 1 kOhm || 1 nF, whose
    return ratio is 1000 Zp/(2 kOhm + Zp) with Zp = 1 kOhm || 1 nF. The driver's output resistance
    loads the break, so the voltage injection alone would read it 1.5 times too high."""
    runs = {}
    for injection, (voltage, current) in (("voltage", (1, 0)), ("current", (0, 1))):
        deck = ["double injection check", "e1 x 0 0 fb 1000", "rout x driver 1k",
                f"vloop load driver dc 0 ac {voltage}", f"iloop 0 driver dc 0 ac {current}",
                "rseries load fb 1k", "rshunt fb 0 1k", "cshunt fb 0 1n",
                ".control", "ac dec 20 1k 100meg", "wrdata loop.txt v(driver) v(load) i(vloop)",
                "echo loop done", ".endc", ".end"]
        _, data = ngspice(lambda folder: "\n".join(deck) + "\n", "loop done")
        runs[injection] = columns(data, least=100)
    for frequency, gain in zip(*double_injection(runs["voltage"], runs["current"])):
        shunt = 1 / (1e-3 + 2j * math.pi * frequency * 1e-9)
        expected = 1000 * shunt / (2e3 + shunt)
        if abs(gain - expected) > 1e-6 * abs(expected):
            sys.exit(f"double injection reads {gain:.6g} at {frequency:g} Hz on the check loop, not {expected:.6g}")


def margin(frequencies, gains):
    """DC gain, unity-gain frequency, phase margin (degrees) at the first crossing of |T| = 1, and
    whether |T| reaches 1 again above it."""
    phases, previous = [], 0.0
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        while phase - previous > 180:
            phase -= 360
        while phase - previous < -180:
            phase += 360
        phases.append(phase)
        previous = phase
    if abs(phases[0]) > 10:
        sys.exit(f"loop gain at {frequencies[0]:g} Hz has a phase of {phases[0]:.1f} degrees, not near 0")
    for index in range(1, len(gains)):
        if abs(gains[index]) < 1 <= abs(gains[index - 1]):
            low, high = math.log10(abs(gains[index - 1])), math.log10(abs(gains[index]))
            share = low / (low - high)
            crossover = 10 ** (math.log10(frequencies[index - 1]) + share * math.log10(frequencies[index] / frequencies[index - 1]))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            again = any(abs(gain) >= 1 for gain in gains[index:])
            return abs(gains[0]), crossover, 180 + phase, again
    sys.exit("the loop gain does not cross 1 in the swept band")


def second_order(phase_margin):
    """Damping ratio and overshoot (%) of the unity-feedback two-pole loop with this phase margin."""
    def margin_of(ratio):
        return math.degrees(math.atan(2 * ratio / math.sqrt(math.sqrt(1 + 4 * ratio ** 4) - 2 * ratio ** 2)))
    low, high = 1e-3, 5.0
    if phase_margin <= margin_of(low):
        return low, 100.0
    if phase_margin >= margin_of(high):
        return high, 0.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if margin_of(middle) < phase_margin else (low, middle)
    ratio = (low + high) / 2
    overshoot = 100 * math.exp(-math.pi * ratio / math.sqrt(1 - ratio ** 2)) if ratio < 1 else 0.0
    return ratio, overshoot


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def main():
    if len(sys.argv) not in (2, 3, 4) or sys.argv[1] not in CORNERS:
        sys.exit(__doc__)
    corner = sys.argv[1]
    z_caps = int(sys.argv[2]) if len(sys.argv) > 2 else Z_CAPS
    stop = float(sys.argv[3]) * 1e-6 if len(sys.argv) > 3 else 1.4e-6
    if not 1 <= z_caps <= Z_CAPS:
        sys.exit(f"Z_CAPS must lie from 1 to {Z_CAPS}")
    if stop < 1.4e-6:
        sys.exit("STOP_US must be at least 1.4")

    check_double_injection()
    print(f"corner {corner}, {z_caps} mos_cap cells on Z, step run to {stop * 1e6:g} us")
    print(f"  {'mode':>4} {'IIN (uA)':>9} {'T at DC':>9} {'fc (MHz)':>9} {'PM (deg)':>9} {'zeta':>6} {'2nd-order overshoot (%)':>24}")
    for mode in (1, 2):
        for current in CURRENTS:
            frequencies, gains = loop_gain(corner, mode, current, z_caps)
            dc_gain, crossover, phase_margin, again = margin(frequencies, gains)
            ratio, overshoot = second_order(phase_margin)
            print(f"  {mode:>4} {current * 1e6:>9.0f} {dc_gain:>9.1f} {crossover / 1e6:>9.2f} {phase_margin:>9.1f} {ratio:>6.3f} {overshoot:>24.2f}")
            if again:
                print("       note: |T| reaches 1 again above this crossover, so the margin understates the risk")

    log, _ = ngspice(lambda folder: step_deck(corner, folder, z_caps, stop), "overshoot_pct")
    print("  benches/step.spice on the same netlist:")
    for name in ("level_before", "level_after", "level_spread", "undershoot", "overshoot"):
        for mode in (1, 2):
            unit = "mv" if name.startswith("level_") and name != "level_spread" else "pct"
            found = re.search(rf"^{name}_m{mode}_{unit} = (\S+)$", log, re.MULTILINE)
            if not found:
                sys.exit(f"the step run printed no {name}_m{mode}_{unit}")
            print(f"    {name}_m{mode}_{unit} = {found.group(1)}")


if __name__ == "__main__":
    main()
