#!/usr/bin/env python3
# ============================================================================
# column_extraction.py : extracted resistance of one unit's strapped columns
# ============================================================================
# Run by hand, outside CI, from the project's root after make cells:
#
#     python3 benches/study/column_extraction.py [CONTACTS ...]
#
# Each case is one nfet_g5v0d10v5 unit of w/1 um in a substrate ring, built
# by the tiler in a scratch copy of the project under build/study and
# extracted there by signoff extract. It prints the resistance from the
# drain port to the device's drain terminal, by nodal analysis of the
# extracted wiring.

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
SCRATCH = ROOT / "build/study/column_extraction"
WIDTHS = (3.75, 4.0, 4.25, 5.0, 7.5, 15.0)

DESCRIPTION = """kind     = "nfet_g5v0d10v5"
w        = {w}
l        = 1.0
fingers  = 1
contacts = {contacts}
bulk     = "VSS"
ports    = ["D", "G", "S", "VSS"]
pattern  = ["A"]

[devices.A]
d     = "D"
g     = "G"
s     = "S"
units = 1

[guard_ring]
type  = "substrate"
width = 0.34
"""

CONFIG = """kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 5.0
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 5.0
temp    = 125
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 5.0
temp    = -40
res     = "low"
cap     = "low"

[library]
cells      = ["unit"]
layout     = "build/{cell}.gds"
schematic  = "build/{cell}.spice"
parasitics = "rc"
"""


def fail(message):
    sys.exit(f"column_extraction: {message}")


def run(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        fail(f"{' '.join(command)} in {folder} exits {done.returncode}: {done.stdout[-400:]}{done.stderr[-400:]}")


# ----------------------------------------------------------------------------
# Port to terminal resistance
# ----------------------------------------------------------------------------

def port_to_terminal(netlist, net):
    edges = []
    for line in netlist.read_text().splitlines():
        parts = line.split()
        if parts and parts[0].startswith("Rw") and parts[1].split("__")[0] == net:
            edges.append((parts[1], parts[2], float(parts[3])))
    terminals = sorted({node for a, b, _ in edges for node in (a, b) if "xt" in node.split("__")[-1]})
    if len(terminals) != 1:
        fail(f"{netlist}: net {net} has {len(terminals)} device terminals, not one")
    nodes = sorted({node for a, b, _ in edges for node in (a, b)} | {net})
    index = {node: place for place, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in edges:
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms
    kept = [place for place in range(len(nodes)) if place != index[net]]
    impedance = np.linalg.inv(conductance[np.ix_(kept, kept)])
    terminal = kept.index(index[terminals[0]])
    return impedance[terminal, terminal]


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def main(arguments):
    counts = [int(argument) for argument in arguments] or [1, 2, 3]
    taftile = ROOT / "target/release/taftile"
    if not taftile.is_file():
        fail(f"{taftile} is missing, run make cells first")
    print(f"{'contacts':>8} {'w (um)':>7} {'D to terminal (Ohm)':>20}")
    for contacts in counts:
        for width in WIDTHS:
            folder = SCRATCH / f"c{contacts}_w{width}"
            (folder / "signoff").mkdir(parents=True, exist_ok=True)
            (folder / "build").mkdir(exist_ok=True)
            (folder / "unit.toml").write_text(DESCRIPTION.format(w=width, contacts=contacts))
            (folder / "signoff/unit.toml").write_text(CONFIG)
            run([str(taftile), "build", "--out", "build", "unit.toml"], folder)
            run(["signoff", "extract", "signoff/unit.toml", "unit"], folder)
            ohms = port_to_terminal(folder / "build/extracted/unit.spice", "D")
            print(f"{contacts:>8} {width:>7.2f} {ohms:>20.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
