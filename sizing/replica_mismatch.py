#!/usr/bin/env python3
# ============================================================================
# replica_mismatch.py : VB replica against MB over mismatch samples
# ============================================================================
"""Run outside CI from the top of the repository with PDK_ROOT set:

    python3 sizing/replica_mismatch.py

It reads the chosen pairs and the replica current of each of their
settings from sizing/mos_resistor.toml and writes
sizing/replica_mismatch.toml, which `taftile size` quotes in the report.
"""

import os
import re
import statistics
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

SAMPLES = 400
SEED = 1
MODELS = "tt_mm"
TEMPERATURE = 27.0
VREF = 2.5
MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
LENGTH = 1.0
DONE = "taftile run complete"

# Threshold mismatch of the kit's combined models for this device, divided
# by the square root of the gate area of one instance
VTH_MISMATCH_MV_UM = 8.2

TABLE = Path("sizing/mos_resistor.toml")
OUTPUT = Path("sizing/replica_mismatch.toml")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def diode(deck, name, node, width, m=1):
    deck.append(f"x{name} {node} {node} ref ref {MODEL} w={width} l={LENGTH} m={m}")


def replicas(table):
    """One entry for each replica current of each pair, with the pair's
    units and width. Settings that share a current share the entry."""
    found = []
    for pair in table["pair"]:
        for bias in pair.get("bias", []):
            entry = {"cell": pair["cell"], "units": pair["units"], "unit_w": pair["unit_w"]}
            if "replica_ua" in bias and {**entry, "replica_ua": bias["replica_ua"]} not in found:
                found.append({**entry, "replica_ua": bias["replica_ua"]})
    return found


def deck_text(library, pairs):
    """One diode-connected group a node, every group of every sample on its
    own current source, so one operating point gives every sample."""
    deck = [f"VB replica against MB, {SAMPLES} mismatch samples",
            f'.lib "{library}" {MODELS}',
            f".temp {TEMPERATURE}",
            f".option gmin=1e-15 seed={SEED}",
            f"vref ref 0 {VREF}"]
    for number, pair in enumerate(pairs):
        units, width, current = pair["units"], pair["unit_w"], pair["replica_ua"] * 1e-6
        for sample in range(SAMPLES):
            tag = f"{number}_{sample}"

            # MB as its separate units, at the replica current
            deck.append(f"imb{tag} 0 mb{tag} {current:.6e}")
            for unit in range(units):
                diode(deck, f"mb{tag}_{unit}", f"mb{tag}", width)

            # Replica of one unit at the current of one unit
            deck.append(f"ione{tag} 0 one{tag} {current / units:.6e}")
            diode(deck, f"one{tag}", f"one{tag}", width)

            # Replica of separate units at the full current
            deck.append(f"isep{tag} 0 sep{tag} {current:.6e}")
            for unit in range(units):
                diode(deck, f"sep{tag}_{unit}", f"sep{tag}", width)

            # Replica as one instance with m set to the units
            deck.append(f"iwho{tag} 0 who{tag} {current:.6e}")
            diode(deck, f"who{tag}", f"who{tag}", width, units)
    deck += [".control", "op", "print all", f"echo {DONE}", ".endc", ".end"]
    return "\n".join(deck) + "\n"


# ----------------------------------------------------------------------------
# Run and figures
# ----------------------------------------------------------------------------

def run(deck):
    with tempfile.TemporaryDirectory(prefix="replica_mismatch_") as folder:
        place = Path(folder)
        # HSPICE compatibility and no model check are set because without
        # them the expansion of kit instances grows faster than their count
        # (42 s for 1400, against 5 s). With the tt models the node voltages
        # agree within 1 uV with and without them.
        # The kit's agauss draws follow only the deck's .option seed, not
        # rndseed.
        (place / ".spiceinit").write_text(f"set num_threads=1\nset rndseed={SEED}\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        (place / "deck.spice").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=place, capture_output=True, text=True,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    if result.returncode != 0 or DONE not in log.splitlines():
        sys.exit(f"ngspice failed or stopped early:\n{log[-2000:]}")
    for line in log.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "fatal" in lower or "singular matrix" in lower:
            sys.exit(f"ngspice reports `{line.strip()}`")
    voltages = {}
    for line in log.splitlines():
        found = re.fullmatch(r"\s*v?\(?([a-z0-9_]+)\)?\s*=\s*(\S+)\s*", line.lower())
        if found:
            voltages[found.group(1)] = float(found.group(2))
    return voltages


def figures(voltages, number):
    """Mean and sigma in mV of each replica less MB's own gate-source voltage."""
    differences = {"one_unit": [], "separate": [], "whole": []}
    for sample in range(SAMPLES):
        tag = f"{number}_{sample}"
        try:
            mb = voltages[f"mb{tag}"]
            for name, node in (("one_unit", "one"), ("separate", "sep"), ("whole", "who")):
                differences[name].append((voltages[f"{node}{tag}"] - mb) * 1e3)
        except KeyError as missing:
            sys.exit(f"the operating point misses node {missing}")
    return {name: (statistics.fmean(values), statistics.stdev(values)) for name, values in differences.items()}


def main():
    library = Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        sys.exit(f"{library}: no such model library (set PDK_ROOT)")
    pairs = replicas(tomllib.loads(TABLE.read_text()))
    if not pairs:
        sys.exit(f"{TABLE}: no setting takes VB from a replica")

    voltages = run(deck_text(library, pairs))

    lines = [
        "# " + "=" * 76,
        "# replica_mismatch.toml : VB replica against MB over mismatch samples",
        "# " + "=" * 76,
        "# Generated by sizing/replica_mismatch.py outside CI, do not edit.",
        "# Differences are the replica's VB less MB's own gate-source voltage at the",
        "# replica current, in mV.",
        "",
        "[study]",
        f'models      = "{MODELS}"',
        f"temp        = {TEMPERATURE:.0f}",
        f"seed        = {SEED}",
        f"samples     = {SAMPLES}",
    ]
    for number, pair in enumerate(pairs):
        found = figures(voltages, number)
        unit_sigma = VTH_MISMATCH_MV_UM / (pair["unit_w"] * LENGTH) ** 0.5
        lines += [
            "",
            "[[pair]]",
            f'cell              = "{pair["cell"]}"',
            f"units             = {pair['units']}",
            f"unit_w            = {pair['unit_w']:.2f}",
            f"replica_ua        = {pair['replica_ua']:.3f}",
            f"unit_sigma_mv     = {unit_sigma:.3f}  # {VTH_MISMATCH_MV_UM} mV um over the root of one unit's area",
        ]
        for name, (mean, sigma) in found.items():
            lines.append(f"{name + '_mv':<17} = [{mean:.3f}, {sigma:.3f}]  # mean, sigma")
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
