#!/usr/bin/env python3
# ============================================================================
# otra_offset.py : offset lines of the rectifier schematic
# ============================================================================
"""Mismatch runs behind the offset budget, outside CI.

    python3 benches/study/otra_offset.py pairs CORNER [SAMPLES]
    python3 benches/study/otra_offset.py circuit CORNER [SAMPLES] [NETLIST ...]

pairs draws the sense pair and the amplifier load of one input cell, each
device as its cell's units at the cell's current, diode-connected, and
prints the sigma of the gate-source difference. circuit runs otra_rect at
IIN = 0 in both modes, one ngspice start a sample (seeds 1 to SAMPLES), and
prints the mean and sigma of VO - VREF. The _mm models of the PDK's combined
library draw every instance on its own."""

import os
import re
import statistics
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {"tt": ("tt_mm", 27), "ss_hot": ("ss_mm", 125), "ff_cold": ("ff_mm", -40)}
JOBS = 4
DEVICE = {"nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5", "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5"}


def library():
    return Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/sky130.lib.spice"


def run(text, seed):
    with tempfile.TemporaryDirectory(prefix="otra_offset_") as folder:
        place = Path(folder)
        (place / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
        # rndseed leaves the kit's agauss draws unseeded; .option seed fixes them
        (place / "deck.spice").write_text(text.replace("\n", f"\n.option seed={seed}\n", 1))
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=place, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "offset done" not in log:
        sys.exit(f"ngspice failed (seed {seed}):\n{log[-2000:]}")
    values = {}
    for line in log.splitlines():
        found = re.fullmatch(r"\s*([a-z0-9_]+)\s*=\s*(\S+)\s*", line.lower())
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


# ----------------------------------------------------------------------------
# Sense pair and load of one input cell
# ----------------------------------------------------------------------------

def unit_line(name, drain, gate, source, bulk, cell):
    width = cell["w"] * cell.get("fingers", 1)
    return f"x{name} {drain} {gate} {source} {bulk} {DEVICE[cell['kind']]} W={width:g} L={cell['l']:g} nf={cell.get('fingers', 1)}"


def pairs_deck(corner, samples):
    process, temperature = CORNERS[corner]
    sense = tomllib.loads((ROOT / "cells/otra_sense_pair.toml").read_text())
    load = tomllib.loads((ROOT / "cells/otra_amp_load.toml").read_text())
    tail = 30e-6
    lines = [f"sense pair and load mismatch, {corner}", f'.lib "{library()}" {process}', f".temp {temperature}",
             "vdd vdd 0 5"]
    for sample in range(samples):
        for letter in "AB":
            node = f"s{letter.lower()}{sample}"
            lines.append(f"i{node} {node} 0 {tail}")
            lines += [unit_line(f"{node}_{unit}", node, node, "vdd", "vdd", sense) for unit in range(sense["devices"][letter]["units"])]
            node = f"l{letter.lower()}{sample}"
            lines.append(f"i{node} vdd {node} {tail}")
            lines += [unit_line(f"{node}_{unit}", node, node, "0", "0", load) for unit in range(load["devices"][letter]["units"])]
    lines += [".control", "op"]
    for sample in range(samples):
        lines += [f"let sense{sample} = v(sa{sample}) - v(sb{sample})", f"let load{sample} = v(la{sample}) - v(lb{sample})",
                  f"print sense{sample} load{sample}"]
    lines += ["echo offset done", ".endc", ".end"]
    return "\n".join(lines) + "\n"




# ----------------------------------------------------------------------------
# Whole schematic at zero input
# ----------------------------------------------------------------------------

def circuit_deck(corner, netlists):
    process, temperature = CORNERS[corner]
    lines = [f"otra_rect offset, {corner}", f'.lib "{library()}" {process}', f".temp {temperature}",
             f'.include "{ROOT}/benches/include/sizing.spice"']
    lines += [f'.include "{path}"' for path in netlists]
    lines += ["vdd vdd 0 5", "vref vref 0 2.5", "ib vdd ibias 10u",
              f"vva va 0 {{va_1k_{corner}}}", f"vvb vb 0 {{vb_1k_{corner}}}", "vmode mode 0 5",
              "xdut vdd 0 iin vo vref va vb mode ibias otra_rect",
              "rshunt iin vref 1g", "rl vo vref 100k",
              ".control", "op", "let mode1 = v(vo) - v(vref)", "print mode1", "alter vmode dc = 0", "op",
              "let mode2 = v(vo) - v(vref)", "print mode2", "echo offset done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def summary(label, values):
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    print(f"  {label:<10} mean {mean:8.3f} mV  sigma {sigma:7.3f} mV  mean + 3 sigma {abs(mean) + 3 * sigma:7.3f} mV  worst {max(values, key=abs):8.3f} mV")


def main():
    if len(sys.argv) < 3 or sys.argv[1] not in ("pairs", "circuit") or sys.argv[2] not in CORNERS:
        sys.exit(__doc__)
    kind, corner = sys.argv[1], sys.argv[2]
    samples = int(sys.argv[3]) if len(sys.argv) > 3 else 40
    if samples < 2:
        sys.exit("at least two samples are needed for a sigma")
    if kind == "pairs":
        values = run(pairs_deck(corner, samples), 1)
        sense = [values[key] * 1e3 for key in values if re.fullmatch(r"sense\d+", key)]
        load = [values[key] * 1e3 for key in values if re.fullmatch(r"load\d+", key)]
        if len(sense) != samples or len(load) != samples:
            sys.exit(f"expected {samples} samples, read {len(sense)} and {len(load)}")
        print(f"corner {corner}, {samples} samples, 30 uA a device")
        summary("sense pair", sense)
        summary("load", load)
        return
    netlists = sys.argv[4:] or sorted(str(path) for path in (ROOT / "build/cells").glob("*.spice")) + [str(ROOT / "build/xschem/otra_rect.spice")]
    for path in netlists:
        if not Path(path).is_file():
            sys.exit(f"missing netlist {path}")
    text = circuit_deck(corner, netlists)
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda seed: run(text, seed), range(1, samples + 1)))
    for name in ("mode1", "mode2"):
        if any(name not in result for result in results):
            sys.exit(f"a sample misses {name}")
    print(f"corner {corner}, {samples} samples, seeds 1 to {samples}")
    summary("mode 1", [result["mode1"] * 1e3 for result in results])
    summary("mode 2", [result["mode2"] * 1e3 for result in results])


if __name__ == "__main__":
    main()
