#!/usr/bin/env python3
# ============================================================================
# offset_lines.py : offset budget of otra_rect by device
# ============================================================================
"""Offset lines of the rectifier schematic at IIN = 0, outside CI.

    python3 benches/study/offset_lines.py CORNER [SAMPLES]

Every device of otra_rect (all units of one letter of one cell instance)
gets a current source from drain to source in a copy of the netlists. The
nominal operating point gives each device's current and terminal voltages,
and a step of that source gives the sensitivity of VO to the device's
current. A second deck draws SAMPLES mismatch copies of one unit of every
device at those voltages with the kit's _mm models, which gives the unit's
current sigma. A device's line at VO is its sensitivity times its current
times the unit sigma over the square root of its units, and the lines are
summed by block in quadrature. VA and VB come from the sizing table."""

import math
import os
import re
import statistics
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from otra_noise import BLOCKS, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {"tt": ("tt", 27), "ss_hot": ("ss", 125), "ff_cold": ("ff", -40)}
STEP = 100e-9
KIT = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}
TOP = "xdut vdd 0 iin vo vref va vb mode ibias otra_rect"


def library():
    return Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/sky130.lib.spice"


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = {"ports": [word.lower() for word in words[2:]], "lines": []}
                subcircuits[words[1].lower()] = current
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                current["lines"].append(words)
    return subcircuits


def flatten(subcircuits, name, path, nets, devices):
    """Leaf kit devices below instance path, with nets as full ngspice names."""
    cell = subcircuits[name]
    local = dict(zip(cell["ports"], nets))

    def net(node):
        node = node.lower()
        if node in local:
            return local[node]
        if node in ("0", "gnd"):
            return "0"
        return f"{path}.{node}"

    for words in cell["lines"]:
        instance = words[0].lower()
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower()
        terminals = [net(node) for node in positional[:-1]]
        if model in KIT:
            letter = re.fullmatch(r"x([a-z]+?)(\d+)", instance)
            if not letter or letter.group(1) == "dummy":
                continue
            parameters = dict(word.lower().split("=") for word in words[1:] if "=" in word)
            devices.append({"path": f"{path}.{instance}", "group": (path, letter.group(1)), "model": model,
                            "nets": terminals, "local": [node.lower() for node in positional[:4]],
                            "w": float(parameters["w"]), "l": float(parameters["l"]), "nf": int(parameters.get("nf", 1))})
        elif model in subcircuits:
            flatten(subcircuits, model, f"{path}.{instance}", terminals, devices)
    return devices


def groups_of(devices):
    groups = defaultdict(list)
    for device in devices:
        groups[device["group"]].append(device)
    for key, units in groups.items():
        if len({tuple(unit["nets"]) for unit in units}) != 1:
            sys.exit(f"units of {key} do not share their nets")
    return dict(groups)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def source_name(group):
    path, letter = group
    return f"i.{path}.iinject_{letter}"


def patched_netlists(paths, groups):
    """Copies of the netlists with the injection sources added to each cell body."""
    sources = defaultdict(dict)
    for (path, letter), units in groups.items():
        cell = units[0]["cell"]
        drain, _, source, _ = units[0]["local"]
        sources[cell][letter] = f"iinject_{letter} {drain} {source} dc 0"
    text = []
    for path in paths:
        current = None
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                current = words[1].lower()
            if words and words[0].lower() == ".ends" and current in sources:
                text += list(sources[current].values())
            text.append(line)
    return "\n".join(text)


def nominal_deck(corner, netlist, groups):
    process, temperature = CORNERS[corner]
    lines = [f"otra_rect offset sensitivity, {corner}", f'.lib "{library()}" {process}', f".temp {temperature}",
             ".option reltol=1e-7 vntol=1e-10 abstol=1e-15",
             f'.include "{ROOT}/benches/include/sizing.spice"', netlist,
             "vdd vdd 0 5", "vref vref 0 2.5", "ib vdd ibias 10u",
             f"vva va 0 {{va_1k_{corner}}}", f"vvb vb 0 {{vb_1k_{corner}}}", "vmode mode 0 5",
             TOP, "rshunt iin vref 1g", "rl vo vref 100k", ".control", "op",
             "let base = v(vo) - v(vref)", "echo offset_base = $&base"]
    for index, (group, units) in enumerate(groups.items()):
        unit = units[0]
        device = f"@m.{unit['path']}.m{unit['model']}"
        for terminal, node in zip("dgsb", unit["nets"]):
            lines.append(f"let node = {'0' if node == '0' else f'v({node})'}")
            lines.append(f"echo group{index}_v{terminal} = $&node")
        lines.append(f"let current = {device}[id]")
        lines.append(f"echo group{index}_id = $&current")
    for index, group in enumerate(groups):
        lines += [f"alter {source_name(group)} dc = {STEP}", "op", "let moved = v(vo) - v(vref)",
                  f"echo group{index}_vo = $&moved", f"alter {source_name(group)} dc = 0"]
    lines += ["echo sensitivity done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_deck(corner, groups, bias, samples):
    process, temperature = CORNERS[corner]
    # rndseed leaves the kit's agauss draws unseeded; .option seed fixes them
    lines = [f"unit mismatch at the otra_rect bias, {corner}", f'.lib "{library()}" {process}_mm', f".temp {temperature}",
             ".option seed=1"]
    for index, units in enumerate(groups.values()):
        unit = units[0]
        for terminal in "dgsb":
            lines.append(f"v{terminal}{index} {terminal}{index} 0 {bias[index]['v' + terminal]}")
        for sample in range(samples):
            lines.append(f"xs{index}_{sample} d{index} g{index} s{index} b{index} {unit['model']} "
                         f"W={unit['w']:g} L={unit['l']:g} nf={unit['nf']}")
    lines += [".control", "op"]
    for index, units in enumerate(groups.values()):
        for sample in range(samples):
            lines += [f"let current = @m.xs{index}_{sample}.m{units[0]['model']}[id]", f"echo unit{index}_{sample} = $&current"]
    lines += ["echo sensitivity done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def values_of(log):
    values = {}
    for line in log.splitlines():
        found = re.fullmatch(r"\s*([a-z0-9_]+) = (\S+)\s*", line.lower())
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


# ----------------------------------------------------------------------------
# Lines
# ----------------------------------------------------------------------------

def main():
    if len(sys.argv) < 2 or sys.argv[1] not in CORNERS:
        sys.exit(__doc__)
    corner = sys.argv[1]
    samples = int(sys.argv[2]) if len(sys.argv) > 2 else 100
    paths = sorted(str(path) for path in (ROOT / "build/cells").glob("*.spice")) + [str(ROOT / "build/xschem/otra_rect.spice")]
    subcircuits = read_subcircuits(paths)
    devices = flatten(subcircuits, "otra_rect", "xdut", ["vdd", "0", "iin", "vo", "vref", "va", "vb", "mode", "ibias"], [])
    for device in devices:
        device["cell"] = cell_of(subcircuits, device["path"])
    groups = groups_of(devices)

    nominal = values_of(run(nominal_deck(corner, patched_netlists(paths, groups), groups), "sensitivity done"))
    bias = []
    for index in range(len(groups)):
        bias.append({key: nominal[f"group{index}_{key}"] for key in ("vd", "vg", "vs", "vb", "id", "vo")})
    spread = values_of(run(mismatch_deck(corner, groups, bias, samples), "sensitivity done"))

    lines = defaultdict(float)
    table = []
    for index, (group, units) in enumerate(groups.items()):
        currents = [spread[f"unit{index}_{sample}"] for sample in range(samples)]
        mean = statistics.fmean(currents)
        relative = statistics.stdev(currents) / abs(mean) if mean else 0.0
        sensitivity = (bias[index]["vo"] - nominal["offset_base"]) / STEP
        current = bias[index]["id"] * len(units)
        line = abs(sensitivity * current) * relative / math.sqrt(len(units))
        path = ".".join(group[0].split(".")[1:]) + "."
        block = next((label for label, pattern in BLOCKS if re.match(pattern, path)), "other")
        lines[block] += line ** 2
        table.append((line, group, len(units), current, relative, sensitivity))

    print(f"corner {corner}, {samples} mismatch samples a unit, VO - VREF nominal {nominal['offset_base'] * 1e3:.3f} mV")
    for line, group, count, current, relative, sensitivity in sorted(table, reverse=True)[:12]:
        print(f"  {group[0]}.{group[1]:<3} {count:2d} units {current * 1e6:8.2f} uA  unit sigma {relative * 100:6.2f} %"
              f"  dVO/dI {sensitivity:9.1f} V/A  line {line * 1e3:6.3f} mV")
    for label, _ in BLOCKS + [("other", "")]:
        if label in lines:
            print(f"  {label:<24} {math.sqrt(lines[label]) * 1e3:7.3f} mV")
    print(f"  {'sum of lines, sigma':<24} {math.sqrt(sum(lines.values())) * 1e3:7.3f} mV")


def cell_of(subcircuits, path):
    """Name of the subcircuit that holds the instance at path."""
    name = "otra_rect"
    for instance in path.split(".")[1:-1]:
        for words in subcircuits[name]["lines"]:
            if words[0].lower() == instance:
                name = [word for word in words[1:] if "=" not in word][-1].lower()
                break
        else:
            sys.exit(f"no instance {instance} in {name}")
    return name


if __name__ == "__main__":
    main()
