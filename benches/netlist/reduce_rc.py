#!/usr/bin/env python3
# ============================================================================
# reduce_rc.py : extracted rc netlist reduced to its current-carrying wiring
# ============================================================================
# Reads the flat rc netlist that signoff extracts (nodes NET or NET__PIECE,
# wiring resistors Rw, wiring capacitors Cw, kit devices X) and writes it
# again for simulation:
#
#     python3 benches/netlist/reduce_rc.py NETLIST OUT --keep NET ...
#
# The nets named by --keep keep every piece and wiring resistor. Every other
# net becomes one node, so its wiring resistors are dropped and each wiring
# capacitor moves to that node; a capacitor inside one such net is dropped.
# A device with all four terminals on one joined net (a dummy) is dropped. A
# device with a terminal on a kept net is written as it was. The devices on
# joined nets only are merged where model, w, l and terminal nets agree, into
# one instance with m and mult set to their count (mult scales the kit's
# mismatch, m the current), with the mean of their junction sizes.
#
# Merging keeps the mismatch sigma of the group's current but not its mean:
# a unit in weak inversion carries more current on average under mismatch
# than without, and one merged instance draws a threshold spread sqrt(n)
# times smaller, so it loses most of that shift. A group therefore stays
# device by device where a device written as it was, of the same model, w
# and l, shares a gate, drain or source net with it that is no port of the
# subcircuit (the other half of a pair, a mirror or a stack), so that the two
# halves of a matched pair are drawn alike. This is repeated until no more
# groups are split. A device with drain and source on one net is a
# capacitor, carries no current and is merged whatever its neighbours.

import argparse
import sys
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")


class Failure(Exception):
    pass


def net_of(node):
    net = node.partition("__")[0]
    if not net:
        raise Failure(f"node {node} names no net")
    return net


def partnered(key, single, ports):
    """Whether a device written as it was matches the group and shares a net with it."""
    model, width, length, gate, _bulk, ends = key
    if ends[0] == ends[1]:
        return False
    nets = {net_of(gate), *(net_of(end) for end in ends)} - ports
    return any((other[0], other[1], other[2]) == (model, width, length) and other[3] & nets for other in single)


def reduce(text, keep, source):
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise Failure(f"{source}: {len(heads)} subcircuits, one is expected")
    head = heads[0]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1 or ends[0] < head:
        raise Failure(f"{source}: the subcircuit has no single .ends after its .subckt line")

    def node(token):
        return token if net_of(token) in keep else net_of(token)

    body, seen, merged, single = [], set(), {}, []
    counts = {"resistors": 0, "capacitors": 0, "dummies": 0, "merged": 0, "split": 0}
    for number, line in enumerate(lines[head + 1:ends[0]], start=head + 2):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].upper()
        where = f"{source}, line {number}"
        if kind in "RC":
            if len(fields) != 4:
                raise Failure(f"{where}: unreadable element '{line}'")
            try:
                float(fields[3])
            except ValueError:
                raise Failure(f"{where}: unreadable value in '{line}'")
            first, second = net_of(fields[1]), net_of(fields[2])
            seen.update((first, second))
            if kind == "R":
                if first != second:
                    raise Failure(f"{where}: a resistor joins net {first} to net {second}")
                if first in keep:
                    body.append(line)
                else:
                    counts["resistors"] += 1
                continue
            ends_at = (node(fields[1]), node(fields[2]))
            if ends_at[0] == ends_at[1]:
                counts["capacitors"] += 1
                continue
            body.append(f"{fields[0]} {ends_at[0]} {ends_at[1]} {fields[3]}")
        elif kind == "X":
            nodes = [field for field in fields[1:] if "=" not in field]
            parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            if len(nodes) != 5 or any(name not in parameters for name in ("w", "l") + JUNCTIONS):
                raise Failure(f"{where}: unreadable device '{line}'")
            terminals, model = [node(terminal) for terminal in nodes[:4]], nodes[4]
            seen.update(net_of(terminal) for terminal in nodes[:4])
            if len(set(terminals)) == 1 and net_of(nodes[0]) not in keep:
                counts["dummies"] += 1
                continue
            written = " ".join([fields[0], *terminals, model] + [f"{name}={value}" for name, value in parameters.items()])
            if any(net_of(terminal) in keep for terminal in nodes[:4]):
                body.append(written)
                if net_of(nodes[0]) != net_of(nodes[2]):
                    single.append((model, parameters["w"], parameters["l"], {net_of(terminal) for terminal in nodes[:3]}))
                continue
            drain, gate, channel_source, bulk = terminals
            key = (model, parameters["w"], parameters["l"], gate, bulk, tuple(sorted((drain, channel_source))))
            group = merged.setdefault(key, {"name": fields[0], "terminals": terminals, "sizes": [], "lines": []})
            group["lines"].append(written)
            try:
                group["sizes"].append([float(parameters[name]) for name in JUNCTIONS])
            except ValueError:
                raise Failure(f"{where}: unreadable junction size in '{line}'")
        else:
            raise Failure(f"{where}: element '{fields[0]}' is neither a kit device, a resistor nor a capacitor")

    missing = sorted(set(keep) - seen)
    if missing:
        raise Failure(f"{source}: no piece of {' '.join(missing)}, which is to be kept")
    ports = set(lines[head].split()[2:])
    while True:
        split = [key for key in merged if partnered(key, single, ports)]
        if not split:
            break
        for key in split:
            group = merged.pop(key)
            body.extend(group["lines"])
            counts["split"] += len(group["lines"])
            single.extend((key[0], key[1], key[2], {net_of(terminal) for terminal in group["terminals"][:3]}) for _ in group["lines"])
    for (model, width, length, *_), group in merged.items():
        count = len(group["sizes"])
        means = [sum(sizes[index] for sizes in group["sizes"]) / count for index in range(len(JUNCTIONS))]
        junctions = [f"{name}={value:.6g}" for name, value in zip(JUNCTIONS, means)]
        body.append(" ".join([group["name"], *group["terminals"], model, *junctions, f"w={width}", f"l={length}", f"m={count}", f"mult={count}"]))
        counts["merged"] += count
    return lines[head], body, lines[ends[0]], counts, len(merged)


def main(argv=None):
    parser = argparse.ArgumentParser(description="reduce an extracted rc netlist to the wiring of chosen nets")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--keep", action="append", default=[], help="a net whose pieces and wiring resistors stay, once each")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.netlist.is_file():
            raise Failure(f"no netlist {arguments.netlist}")
        if len(set(arguments.keep)) != len(arguments.keep):
            raise Failure("a net to keep is named twice")
        head, body, tail, counts, instances = reduce(arguments.netlist.read_text(errors="replace"), set(arguments.keep), arguments.netlist)
    except Failure as failure:
        print(f"reduce_rc: {failure}", file=sys.stderr)
        return 1

    text = [
        f"* {head.split()[1]}: generated by benches/netlist/reduce_rc.py from {arguments.netlist}, do not edit",
        f"* wiring resistance kept on {' '.join(sorted(arguments.keep)) or 'no net'}",
        head,
        *body,
        tail,
        "",
    ]
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("\n".join(text))
    print(f"reduce_rc: {counts['resistors']} resistors, {counts['capacitors']} capacitors and {counts['dummies']} dummies dropped, "
          f"{counts['merged']} devices merged into {instances}, {counts['split']} kept device by device beside a partner")
    print(f"reduce_rc: wrote {arguments.out}, {len(body)} elements")
    return 0


if __name__ == "__main__":
    sys.exit(main())
