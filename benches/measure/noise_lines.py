#!/usr/bin/env python3
# ============================================================================
# noise_lines.py : input-referred noise of otra_rect from device lines
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

BAND = (1e3, 1e6)
SOURCE_NOISE = 10e-6
MODES = (1, 2)

DUT = "xdut"


class Failure(Exception):
    pass


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def nets(text):
    return frozenset(text.split())


def otra(text):
    return frozenset("xotra_" + name for name in text.split())


ANY = None
SAME = "same"

# Devices of the DUT are placed by the nets on their terminals, as otra_rect
# names them (xotra_NAME inside the OTRA). Every node is cut at its double
# underscore, because the extraction splits each net into pieces NET__PIECE.
# The extraction also gives drain and source in either order, so the last
# column holds for them either way round. SAME is the gate's own net. A
# device must fit the rows of exactly one block.
RULES = [
    # block                    gate                          drain, source
    ("sense pairs",            nets("vref ip in"),           (otra("tailp tailn"), ANY)),
    ("sense cascodes",         otra("vcsp vcsn"),            (otra("dap dbp dan dbn"), ANY)),
    ("amplifier loads",        otra("dlp dln dlsp dlsn"),    (ANY, ANY)),
    ("diamonds and followers", otra("gp gn z"),              (otra("ap an a3 bp bn b3"), ANY)),
    ("diamonds and followers", otra("ap an a3 bp bn b3"),    (ANY, ANY)),
    ("core, n mirrors",        ANY,                          (otra("nan nbn nap nbp nmp nai nbi"), ANY)),
    ("core, p mirrors",        ANY,                          (otra("pan pbn pap pbp pmp pai pbi"), ANY)),
    ("bias",                   nets("ibias") | otra("pb"),   (ANY, ANY)),
    ("bias",                   otra("vcp vcn vcsp vcsn"),    (SAME, ANY)),
    ("capacitors",             otra("gp gn z"),              (nets("vss"), nets("vss"))),
    ("MA and MB",              nets("va vb"),                (ANY, ANY)),
    ("diodes M1 to M4",        nets("b c ip in"),            (SAME, nets("b c ip in"))),
    ("mode switch",            ANY,                          (nets("iin"), nets("b c"))),
    ("MODE inverter",          nets("mode"),                 (nets("modeb"), ANY)),
    ("dummies",                ANY,                          (SAME, SAME)),
]

# A wiring resistor of the extraction joins two pieces of one net, and its
# line is counted as wiring noise of that net.
WIRING = re.compile(r"rw\d+$")
WIRING_BLOCK = "wiring"

# The MODE inverter only drives the gates of the transmission gates, so its
# lines are left out of the figure. Its pull-down, fully on with MODE high,
# reads nan there.
EXCLUDED_BLOCK = "MODE inverter"

# Transmission gates are fully on in their mode, where the kit's model gives
# the nfet a negative channel noise.
SWITCH_BLOCK = "mode switch"

# Bench devices by instance path
BENCH = [
    ("servo, disconnected",      r"(xservo_|rservo)"),
    ("VB replica, disconnected", r"xreplica"),
    ("input shunt and clamps",   r"(rshunt|dclamp_)"),
    ("output load",              r"rload"),
]

BLOCK_ORDER = list(dict.fromkeys(
    [label for label, _, _ in RULES if label != EXCLUDED_BLOCK] + [WIRING_BLOCK] + [label for label, _ in BENCH]))

GENERATORS = {"rd", "rs", "rg", "id", "1overf", "igs", "igd", "igb", "corl",
              "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "thermal"}

# Kit subcircuits that carry noise lines, and primitives that do
KIT_FET = re.compile(r"sky130_fd_pr__[np]fet_")
NOISY_PRIMITIVES = "rdmq"


# ----------------------------------------------------------------------------
# Log and raw files
# ----------------------------------------------------------------------------

def read_log(path):
    if not path.is_file():
        raise Failure(f"no log {path}")
    tables, transfers, outputs = {}, {}, {}
    for line in path.read_text(errors="replace").splitlines():
        found = re.match(r"noise (table|transfers) written: mode (\d), (\S+)$", line.strip())
        if found:
            kind, mode, name = found.group(1), int(found.group(2)), found.group(3)
            chosen = tables if kind == "table" else transfers
            if mode in chosen:
                raise Failure(f"the log names the noise {kind} of mode {mode} twice")
            chosen[mode] = name
            continue
        found = re.match(r"output_m(\d)_mv = (\S+)$", line.strip())
        if found:
            try:
                outputs[int(found.group(1))] = float(found.group(2))
            except ValueError:
                raise Failure(f"unreadable line in the log: {line.strip()}")
    for mode in MODES:
        for kind, chosen in (("table", tables), ("transfers", transfers)):
            if mode not in chosen:
                raise Failure(f"the log names no noise {kind} for mode {mode}")
        if mode not in outputs or not math.isfinite(outputs[mode]):
            raise Failure(f"the log gives no output_m{mode}_mv")
    return tables, transfers, outputs


def read_raw(path):
    """Vectors of an ASCII raw file, by name without v() or i()."""
    if not path.is_file():
        raise Failure(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        complex_values = any(line.strip() == "Flags: complex" for line in lines)
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise Failure(f"{path.name} is not an ASCII raw file")
    names = []
    for line in lines[start:values_at]:
        fields = line.split()
        if len(fields) < 3:
            raise Failure(f"{path.name}: unreadable variable line '{line}'")
        names.append(re.sub(r"^[vi]\((.*)\)$", r"\1", fields[1]))
    if len(names) != count:
        raise Failure(f"{path.name} declares {count} variables and lists {len(names)}")
    numbers = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            if complex_values:
                real, imaginary = fields[-1].split(",")
                numbers.append(complex(float(real), float(imaginary)))
            else:
                numbers.append(float(fields[-1]))
        except ValueError:
            raise Failure(f"{path.name}: unreadable value '{line.strip()}'")
    if len(numbers) != count * points:
        raise Failure(f"{path.name} holds {len(numbers)} values, not {count} x {points}")
    return {name: numbers[index::count] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Devices of the run's netlist
# ----------------------------------------------------------------------------

class Place:
    def __init__(self, block, net=None):
        self.block = block
        self.net = net


def netlist_lines(path):
    joined, in_control = [], False
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
        if in_control:
            if lowered.startswith(".endc"):
                in_control = False
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.lower() for line in joined]


def read_netlists(folder):
    """Subcircuits by name as (ports, elements), and the top-level elements."""
    files = sorted(list(folder.glob("*.sp")) + list(folder.glob("*.spice")))
    if not files:
        raise Failure(f"no netlist in {folder}")
    subcircuits, top_level = {}, []
    for path in files:
        current = None
        for line in netlist_lines(path):
            fields = line.split()
            if fields[0] == ".subckt":
                if current is not None or len(fields) < 2:
                    raise Failure(f"{path.name}: unreadable line '{line}'")
                if fields[1] in subcircuits:
                    raise Failure(f"{path.name}: subcircuit {fields[1]} is defined twice")
                ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
                current = subcircuits[fields[1]] = (ports, [])
            elif fields[0] == ".ends":
                if current is None:
                    raise Failure(f"{path.name}: .ends outside a subcircuit")
                current = None
            elif not fields[0].startswith("."):
                (top_level if current is None else current[1]).append((path.name, line))
        if current is not None:
            raise Failure(f"{path.name}: a subcircuit has no .ends")
    return subcircuits, top_level


def fits(allowed, net, gate):
    if allowed is ANY:
        return True
    if allowed is SAME:
        return net == gate
    return net in allowed


def device_blocks(drain, gate, source):
    blocks = []
    for label, gates, (first, second) in RULES:
        if gates is not ANY and gate not in gates:
            continue
        if any(fits(first, one, gate) and fits(second, other, gate) for one, other in ((drain, source), (source, drain))):
            blocks.append(label)
    return sorted(set(blocks))


def expected_devices(folder):
    """Every noisy device of the run's netlists by instance path, with its place."""
    subcircuits, top_level = read_netlists(folder)
    placed, unplaced = {}, []

    def unreadable(source, line):
        return Failure(f"{source}: unreadable line '{line}'")

    def split(line):
        fields = line.split()
        nodes = [field for field in fields[1:] if "=" not in field]
        return fields[0], nodes

    # Bench, by instance path
    def bench(elements, prefix, depth):
        if depth > 20:
            raise Failure("the netlist nests deeper than 20 levels")
        for source, line in elements:
            name, nodes = split(line)
            path = prefix + name
            if name == DUT and not prefix:
                if len(nodes) < 2 or nodes[-1] not in subcircuits:
                    raise Failure(f"no netlist of the run defines the subcircuit of {DUT} ('{line}')")
                ports = subcircuits[nodes[-1]][0]
                if len(nodes) - 1 != len(ports):
                    raise unreadable(source, line)
                dut(nodes[-1], {port: port for port in ports}, "", DUT + ".", depth + 1)
                continue
            if name[0] == "x":
                if len(nodes) < 2:
                    raise unreadable(source, line)
                if nodes[-1] in subcircuits:
                    bench(subcircuits[nodes[-1]][1], path + ".", depth + 1)
                    continue
                if not KIT_FET.match(nodes[-1]):
                    raise Failure(f"{source}: {path} is an instance of {nodes[-1]}, which no netlist of the run defines")
            elif name[0] not in NOISY_PRIMITIVES:
                continue
            label = next((label for label, pattern in BENCH if re.match(pattern, path)), None)
            if label is None:
                unplaced.append(f"cannot place {path}, a bench device outside the blocks")
            else:
                placed[path] = Place(label)

    # DUT, by terminal nets
    def dut(model, nets, prefix, path, depth):
        if depth > 20:
            raise Failure("the netlist nests deeper than 20 levels")
        for source, line in subcircuits[model][1]:
            name, nodes = split(line)
            device = path + name

            def net(node):
                cut = node.partition("__")[0]
                if not cut:
                    raise Failure(f"{source}: node {node} of {device} names no net")
                return nets.get(cut, prefix + cut)

            if name[0] == "x":
                if len(nodes) < 2:
                    raise unreadable(source, line)
                terminals, kind = nodes[:-1], nodes[-1]
                if kind in subcircuits:
                    ports = subcircuits[kind][0]
                    if len(terminals) != len(ports):
                        raise unreadable(source, line)
                    dut(kind, dict(zip(ports, map(net, terminals))), prefix + name + "_", device + ".", depth + 1)
                    continue
                if not KIT_FET.match(kind):
                    raise Failure(f"{source}: {device} is an instance of {kind}, which no netlist of the run defines")
                if len(terminals) != 4:
                    raise unreadable(source, line)
                drain, gate, channel_source = (net(node) for node in terminals[:3])
                blocks = device_blocks(drain, gate, channel_source)
                if len(blocks) == 1:
                    placed[device] = Place(blocks[0])
                else:
                    fitted = f"fits {' and '.join(blocks)}" if blocks else "fits no block"
                    unplaced.append(f"cannot place {device}, gate on {gate}, drain and source on {drain} and {channel_source}, {fitted}")
            elif name[0] == "r":
                if len(nodes) < 3:
                    raise unreadable(source, line)
                first, second = net(nodes[0]), net(nodes[1])
                if WIRING.match(name) and first == second:
                    placed[device] = Place(WIRING_BLOCK, first)
                else:
                    unplaced.append(f"cannot place {device}, a resistor from {first} to {second}")
            elif name[0] in NOISY_PRIMITIVES:
                unplaced.append(f"cannot place {device}, a primitive of the DUT outside the blocks")

    bench(top_level, "", 0)
    if unplaced:
        shown = unplaced[:10] + ([f"and {len(unplaced) - 10} more"] if len(unplaced) > 10 else [])
        raise Failure("\n".join(shown))
    if not any(path.startswith(DUT + ".") for path in placed):
        raise Failure(f"no noisy device of {DUT} in the netlists of {folder}")
    return placed


# ----------------------------------------------------------------------------
# Device lines
# ----------------------------------------------------------------------------

def device_path(name):
    """Instance path of a device vector, onoise_total.m.PATH or onoise_total_[r.]PATH."""
    if name.startswith("onoise_total."):
        return name[len("onoise_total."):].partition(".")[2]
    rest = name[len("onoise_total_"):]
    found = re.match(r"[a-z]\.(.+)$", rest)
    return found.group(1) if found else rest


def owner_of(path, expected):
    while path and path not in expected:
        path = path.rpartition(".")[0]
    return path or None


def group_lines(table):
    """Device vector name -> (total, {generator: value})."""
    names = {name for name in table if name.startswith("onoise_total") and name != "onoise_total"}
    devices = {}
    for name in names:
        found = re.match(r"(.*)[._]([^._]+)$", name)
        if found and found.group(2) in GENERATORS and found.group(1) in names:
            devices.setdefault(found.group(1), [None, {}])[1][found.group(2)] = table[name][0]
        else:
            devices.setdefault(name, [None, {}])[0] = table[name][0]
    for name, (total, lines) in devices.items():
        if total is None:
            raise Failure(f"noise lines without a device total: {name}")
        if not lines:
            raise Failure(f"device total without its noise lines: {name}")
    return devices


def listed(paths):
    shown = ", ".join(paths[:10])
    return shown + (f" and {len(paths) - 10} more" if len(paths) > 10 else "")


def judge(table, expected, mode):
    """Counted output noise by block and by wired net (V2), and the notes printed with it."""
    if "onoise_total" not in table:
        raise Failure(f"mode {mode}: the noise table has no onoise_total")
    grand = table["onoise_total"][0]
    devices = group_lines(table)
    paths, seen = {}, set()
    for name in devices:
        owner = owner_of(device_path(name), expected)
        if owner is None:
            raise Failure(f"mode {mode}: {name} is no device of the netlist")
        if owner in seen:
            raise Failure(f"mode {mode}: two sets of noise lines for {owner}")
        paths[name] = owner
        seen.add(owner)
    missing = sorted(set(expected) - seen)
    if missing:
        raise Failure(f"mode {mode}: no noise lines for {listed(missing)}")

    # ngspice prints the square root of each integral, so a negative one
    # reads nan. A NaN anywhere would make onoise_total NaN, so with a finite
    # total every nan line is such a negative integral.
    signable = math.isfinite(grand)
    blocks, wiring, excluded, negative, voided = {}, {}, [], [], []
    for name in sorted(devices):
        total, lines = devices[name]
        path = paths[name]
        place = expected[path]
        if place.block == EXCLUDED_BLOCK:
            excluded.append((path, total))
            continue
        bad = sorted(generator for generator, value in lines.items() if not (math.isfinite(value) and value >= 0))
        counted = sum(value ** 2 for value in lines.values() if math.isfinite(value) and value >= 0)
        if bad:
            finite_negative = all(math.isfinite(lines[generator]) for generator in bad)
            if place.block == SWITCH_BLOCK and (signable or finite_negative):
                size = total ** 2 - counted if math.isfinite(total) else None
                negative.append((path, bad, size))
            else:
                voided.append((path, bad))
                continue
        blocks[place.block] = blocks.get(place.block, 0.0) + counted
        if place.net is not None:
            wiring[place.net] = wiring.get(place.net, 0.0) + counted

    # Device totals against onoise_total
    if signable:
        finite = sum(total ** 2 for total, _ in devices.values() if math.isfinite(total))
        residual = grand ** 2 - finite
        unsigned = any(not math.isfinite(total) for total, _ in devices.values())
        if residual > 1e-9 * grand ** 2 or (not unsigned and residual < -1e-9 * grand ** 2):
            raise Failure(f"mode {mode}: device totals give {math.sqrt(finite):.6g} V against onoise_total {grand:.6g} V")
        if not unsigned:
            residual = 0.0
    else:
        residual = math.nan
    return blocks, wiring, excluded, negative, voided, residual


# ----------------------------------------------------------------------------
# Transfers
# ----------------------------------------------------------------------------

def integrate(frequencies, values):
    return sum((frequencies[k + 1] - frequencies[k]) * (values[k] + values[k + 1]) / 2 for k in range(len(frequencies) - 1))


def transfers(vectors, mode):
    for name in ("frequency", "transfer_iin", "transfer_va", "transfer_vb"):
        if name not in vectors:
            raise Failure(f"mode {mode}: the transfers have no {name}")
    frequencies = [value.real for value in vectors["frequency"]]
    if len(frequencies) < 2 or abs(frequencies[0] / BAND[0] - 1) > 1e-6 or abs(frequencies[-1] / BAND[1] - 1) > 1e-6:
        raise Failure(f"mode {mode}: the transfers do not span {BAND[0]:g} to {BAND[1]:g} Hz")
    gain = [abs(value) for value in vectors["transfer_iin"]]
    if not all(math.isfinite(value) and value > 0 for value in gain):
        raise Failure(f"mode {mode}: the transresistance is not finite and positive")
    width = BAND[1] - BAND[0]

    # The lines are integrals of output noise, so they are referred to the
    # input by the transresistance that white noise sees over the band. It
    # falls by up to 2.5 % towards 1 MHz, and ngspice's own inoise_total,
    # where finite, agrees with this referral within 0.3 %.
    effective = math.sqrt(width / integrate(frequencies, [1 / value ** 2 for value in gain]))
    density = SOURCE_NOISE ** 2 / width
    sources = {}
    for source in ("va", "vb"):
        ratio = [(abs(vector) / value) ** 2 for vector, value in zip(vectors["transfer_" + source], gain)]
        if not all(math.isfinite(value) for value in ratio):
            raise Failure(f"mode {mode}: the transfer from {source.upper()} is not finite")
        sources[source] = math.sqrt(density * integrate(frequencies, ratio))
    return gain[0], effective, sources


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def measure(folder):
    tables, transfer_files, outputs = read_log(folder / "run.log")
    expected = expected_devices(folder)
    results, failures = {}, []
    for mode in MODES:
        sign = 1 if mode == 1 else -1
        if sign * outputs[mode] <= 0:
            raise Failure(f"mode {mode}: VO - VREF is {outputs[mode]} mV at +50 uA, on the wrong side")
        table = read_raw(folder / tables[mode])
        low, effective, sources = transfers(read_raw(folder / transfer_files[mode]), mode)
        blocks, wiring, excluded, negative, voided, residual = judge(table, expected, mode)

        print(f"noise of mode {mode}, VO - VREF {outputs[mode]:.2f} mV, transresistance {low:.1f} Ohm at 1 kHz and {effective:.1f} Ohm over the band")
        for label in BLOCK_ORDER:
            if label in blocks:
                print(f"  {label:<26} {math.sqrt(blocks[label]) / effective * 1e9:8.3f} nA")
            if label == WIRING_BLOCK:
                for net in sorted(wiring):
                    print(f"    {net:<24} {math.sqrt(wiring[net]) / effective * 1e9:8.3f} nA")
        total = math.sqrt(sum(blocks.values())) / effective
        print(f"  {'sum of counted lines':<26} {total * 1e9:8.3f} nA")
        if "inoise_total" in table:
            print(f"  {'inoise_total of ngspice':<26} {table['inoise_total'][0] * 1e9:8.3f} nA")
        for path, value in excluded:
            print(f"  excluded, outside the signal path: {path} ({value:.4g} V)")
        for path, lines, size in negative:
            shown = "" if size is None else f", {size:.4g} V2"
            print(f"  negative, counted as zero: {path} {'/'.join(lines)}{shown}")
        if math.isfinite(residual) and residual < 0:
            print(f"  devices whose total reads nan hold {residual:.4g} V2 together")
        for path, lines in voided:
            print(f"  nan or negative line in the signal path: {path} {'/'.join(lines)}")
        if voided:
            failures.append(f"mode {mode}: figure void, {len(voided)} signal-path devices read nan or negative")
            continue
        results[mode] = (total, sources)
    return results, failures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        print("noise_lines: SIGNOFF_DIR is not set to a run folder", file=sys.stderr)
        return 1
    try:
        results, failures = measure(folder)
    except Failure as failure:
        for line in str(failure).splitlines():
            print(f"noise_lines: {line}", file=sys.stderr)
        return 1
    for mode, (total, sources) in sorted(results.items()):
        print(f"inoise_na = {total * 1e9:.4f}")
        print(f"inoise_m{mode}_na = {total * 1e9:.4f}")
        print(f"va_noise_na = {sources['va'] * 1e9:.4f}")
        print(f"vb_noise_na = {sources['vb'] * 1e9:.4f}")
    for failure in failures:
        print(f"noise_lines: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
