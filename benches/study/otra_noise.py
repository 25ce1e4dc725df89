#!/usr/bin/env python3
# ============================================================================
# otra_noise.py : noise lines of the rectifier schematic by block
# ============================================================================
"""Runs .noise of otra_rect at +50 uA DC from 1 kHz to 1 MHz at one corner
and mode, integrates each device's contribution (ngspice's noise2 plot) and
prints them input-referred, summed by block. Outside CI.

    python3 benches/study/otra_noise.py CORNER MODE [NETLIST ...]

CORNER is tt, ss_hot or ff_cold, MODE 1 or 2. Without NETLIST the schematic
netlist build/xschem/otra_rect.spice and build/cells/*.spice are read."""

import math
import os
import re
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {"tt": ("tt", 27), "ss_hot": ("ss", 125), "ff_cold": ("ff", -40)}

# Blocks by instance path below xdut
BLOCKS = [
    ("sense pairs",            r"xotra\.xsense[pn]\."),
    ("sense cascodes",         r"xotra\.xcasc[pn]\."),
    ("amplifier loads",        r"xotra\.xload[pn]\."),
    ("diamonds and followers", r"xotra\.x(diam|follow)[np]\."),
    ("core, n mirrors",        r"xotra\.xcoren\."),
    ("core, p mirrors",        r"xotra\.xcorep\."),
    ("bias",                   r"xotra\.x(nbias|pbias|vcs|pdiodes|ndiode)\."),
    ("MA and MB",              r"xpair\."),
    ("diodes M1 to M4",        r"xquad\."),
    ("mode switch",            r"xsw[np]\."),
]
# Outside the signal path, excluded by name
EXCLUDED = r"xsw[np]\.xc\d"


def deck(corner, mode, netlists):
    process, temperature = CORNERS[corner]
    library = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/sky130.lib.spice"
    lines = [f"otra_rect noise at +50 uA, {corner}, mode {mode}",
             f'.lib "{library}" {process}', f".temp {temperature}",
             f'.include "{ROOT}/benches/include/sizing.spice"']
    lines += [f'.include "{path}"' for path in netlists]
    lines += ["vdd vdd 0 5", "vref vref 0 2.5", "ib vdd ibias 10u",
              f"vva va 0 {{va_1k_{corner}}}", f"vvb vb 0 {{vb_1k_{corner}}}",
              f"vmode mode 0 {5 if mode == 1 else 0}",
              "xdut vdd 0 iin vo vref va vb mode ibias otra_rect",
              "iin vref iin dc 50u ac 1", "rshunt iin vref 1g",
              "cl vo vref 2p", "rl vo vref 100k",
              ".control", "noise v(vo,vref) iin dec 20 1k 1meg 1", "setplot noise2", "print all",
              "echo noise done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, marker="noise done"):
    with tempfile.TemporaryDirectory(prefix="otra_noise_") as folder:
        place = Path(folder)
        (place / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
        (place / "deck.spice").write_text(text)
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=place, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or marker not in log:
        sys.exit(f"ngspice failed:\n{log[-2000:]}")
    return log


def parse(log):
    values = {}
    for line in log.splitlines():
        found = re.match(r"\s*(inoise_total|onoise_total(?:[._]\S+)?)\s*=\s*(\S+)", line)
        if found:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                values[found.group(1)] = math.nan
    if "inoise_total" not in values or "onoise_total" not in values:
        sys.exit("the noise2 plot misses inoise_total or onoise_total")
    return values


def main():
    if len(sys.argv) < 3 or sys.argv[1] not in CORNERS or sys.argv[2] not in ("1", "2"):
        sys.exit(__doc__)
    corner, mode = sys.argv[1], int(sys.argv[2])
    netlists = sys.argv[3:] or sorted(str(path) for path in (ROOT / "build/cells").glob("*.spice")) + [str(ROOT / "build/xschem/otra_rect.spice")]
    for path in netlists:
        if not Path(path).is_file():
            sys.exit(f"missing netlist {path}")
    values = parse(run(deck(corner, mode, netlists)))
    gain = values["onoise_total"] / values["inoise_total"]

    # Thermal and flicker lines of every device, summed by block
    blocks = defaultdict(float)
    excluded, negative, voided = [], [], []
    for name, value in values.items():
        found = re.fullmatch(r"onoise_total\.m\.xdut\.(\S+?)\.(id|1overf)", name)
        if not found:
            continue
        path = found.group(1)
        if re.match(EXCLUDED, path):
            excluded.append((path, value))
            continue
        if math.isnan(value):
            voided.append(path)
            continue
        block = next((label for label, pattern in BLOCKS if re.match(pattern, path)), "other")
        if value < 0:
            negative.append((path, value))
            continue
        blocks[block] += (value / gain) ** 2
    shunt = values.get("onoise_total_rshunt", math.nan) / gain
    load = values.get("onoise_total_rl", math.nan) / gain

    print(f"corner {corner}, mode {mode}, transresistance {gain:.1f} Ohm")
    for label, _ in BLOCKS + [("other", "")]:
        if label in blocks:
            print(f"  {label:<24} {math.sqrt(blocks[label]) * 1e9:7.2f} nA")
    print(f"  {'bench shunt, 1 GOhm':<24} {shunt * 1e9:7.2f} nA")
    print(f"  {'bench load, 100 kOhm':<24} {load * 1e9:7.2f} nA")
    total = math.sqrt(sum(blocks.values()) + shunt ** 2 + load ** 2)
    print(f"  {'sum of lines':<24} {total * 1e9:7.2f} nA")
    print(f"  {'inoise_total':<24} {values['inoise_total'] * 1e9:7.2f} nA")
    for path, value in excluded:
        print(f"  excluded, outside the signal path: {path} ({value:.3g} V)")
    for path, value in negative:
        print(f"  negative, counted as zero: {path} ({value:.3g} V)")
    if voided:
        print(f"  nan in the signal path, figure void: {', '.join(sorted(set(voided)))}")
        sys.exit(1)


if __name__ == "__main__":
    main()
