#!/usr/bin/env python3
# ============================================================================
# star_resistance.py : star point to pin resistance of an extracted block
# ============================================================================
# Run from the project's root with the Python that holds KLayout's module:
#
#     $PYTHON_EXE benches/study/star_resistance.py NETLIST RES_EXT PLACEMENT \
#         --floorplan FLOORPLAN --gds GDS [--hand NET] [--pair NET NET]

import argparse
import math
import os
import re
import sys
import textwrap
import tomllib
from pathlib import Path

# The networks hold about a thousand nodes, and their dense solves ran ten
# times slower on a many-threaded BLAS than on one thread.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np

# Magic writes res.ext coordinates in 5 nm units under this scale line. The
# unit was read off the port nodes, and every run checks it there again.
SCALE = ("1000", "1", "500000")
UNIT  = 0.005

NEAR   = 0.05
AGREE  = 0.01
LIMIT  = 0.25
SLACK  = 1e-9

# sky130A.tech, extract section: metal2 125 and metal3 47 mOhm/sq, m3c 3410
# mOhm for one cut, divided by the number of cuts in an array
MET2_SHEET = 0.125
MET3_SHEET = 0.047
VIA2_CUT   = 3.41

MET2       = (69, 20)
VIA2       = (69, 44)
MET3       = (70, 20)
MET3_LABEL = (70, 5)

# A piece of a labelled node is labelKx.tM or labelKx.nM, and a piece of
# an unlabelled node is named after its lower left corner (a_X_Y, a_nX_Y).
NODE  = re.compile(r"^(label\d+x|[a-z][a-z0-9]*_n?\d+_n?\d+)([nt])(\d+)$")
LABEL = re.compile(r"^label\d+x$")

PORT = "port"


class Failure(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise Failure(f"cannot read the {what} {path}: {error.strerror}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Failure(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise Failure(f"{where}: {text!r} is not finite")
    return value


def um(value):
    return f"{value:.3f}"


def ohm(value):
    return f"{0.0 if abs(value) < 5e-4 else value:.3f}"


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

def net_of(node):
    return node.split("__")[0]


def read_netlist(path):
    resistors = []
    terminals = set()
    for line_number, line in enumerate(read_text(path, "netlist").splitlines(), 1):
        where = f"{path}:{line_number}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0]
        if head.lower() in (".subckt", ".ends"):
            continue
        if head[0] in "Cc":
            continue
        if head.startswith("Rw"):
            if len(fields) != 4:
                raise Failure(f"{where}: unparsed resistor line {line.strip()!r}")
            ohms = number(fields[3], where)
            if ohms <= 0:
                raise Failure(f"{where}: resistor {head} of {ohms} Ohm")
            if net_of(fields[1]) != net_of(fields[2]):
                raise Failure(f"{where}: resistor {head} joins nets {net_of(fields[1])} and {net_of(fields[2])}")
            resistors.append((fields[1], fields[2], ohms))
            continue
        if head[0] in "Xx":
            nodes = []
            for field in fields[1:]:
                if "=" in field:
                    break
                nodes.append(field)
            if len(nodes) < 2:
                raise Failure(f"{where}: unparsed device line {line.strip()!r}")
            terminals.update(nodes[:-1])
            continue
        raise Failure(f"{where}: unparsed line {line.strip()!r}")
    if not resistors:
        raise Failure(f"{path} holds no wiring resistors (Rw lines)")
    return resistors, terminals


def netlist_net(net, resistors, path):
    """Netlist name of a floorplan net: signoff keeps a port's spelling and writes other nets in lower case."""
    names = {net_of(node) for a, b, _ in resistors for node in (a, b)}
    found = sorted(name for name in names if name.lower() == net.lower())
    if not found:
        raise Failure(f"{path} has no net {net}")
    if len(found) > 1:
        raise Failure(f"{path} spells net {net} as {' and '.join(found)}, which SPICE takes as one node")
    return found[0]


def net_network(resistors, terminals, net, path):
    """Resistors, node base and device terminals of one net, by netlist node name."""
    edges = [edge for edge in resistors if net_of(edge[0]) == net]
    if not edges:
        raise Failure(f"{path}: net {net} has no wiring resistors")
    nodes = {node for a, b, _ in edges for node in (a, b)}
    if net not in nodes:
        raise Failure(f"{path}: net {net} has no node {net}")
    bases = set()
    pieces = set()
    for node in nodes - {net}:
        match = NODE.match(node[len(net) + 2:]) if node.startswith(net + "__") else None
        if not match:
            raise Failure(f"{path}: node {node} of net {net} is not named NET__BASE[nt]M")
        bases.add(match[1])
        if match[2] == "t":
            pieces.add(node)
    if len(bases) != 1:
        raise Failure(f"{path}: net {net} has nodes of {len(bases)} Magic nodes ({', '.join(sorted(bases))})")
    devices = {node for node in terminals if net_of(node) == net}
    loose = sorted(devices - nodes)
    if loose:
        raise Failure(f"{path}: device terminals {', '.join(loose)} of net {net} are in no wiring resistor")
    return edges, bases.pop(), pieces | (devices & {net})


def named_piece(net, base, nodes, places, netlist_path, res_ext_path):
    """res.ext piece that signoff renamed after a net that is no port."""
    # signoff gives one piece of such a net the net's own name and keeps every
    # device terminal, so the terminal that the netlist lacks is that piece.
    missing = sorted(rnode for rnode in places
                     if rnode.startswith(base + ".t") and f"{net}__{base}{rnode[len(base) + 1:]}" not in nodes)
    if len(missing) != 1:
        raise Failure(f"{netlist_path}: net {net} lacks {len(missing)} of the device terminals of {base} in "
                      f"{res_ext_path}, where the one piece named {net} is expected")
    return missing[0]


def rnode_name(node, net, base, bare):
    return bare if node == net else base + "." + node[len(net) + 2 + len(base):]


def spice_name(rnode, net, base, bare):
    return net if rnode == bare else f"{net}__{base}{rnode[len(base) + 1:]}"


# ----------------------------------------------------------------------------
# Magic's res.ext
# ----------------------------------------------------------------------------

def quoted(text, where):
    if len(text) < 3 or text[0] != '"' or text[-1] != '"':
        raise Failure(f"{where}: {text!r} is not a quoted node name")
    return text[1:-1]


def read_res_ext(path):
    scale = None
    places = {}
    resistors = []
    ends = []
    killed = {}
    for line_number, line in enumerate(read_text(path, "res.ext").splitlines(), 1):
        where = f"{path}:{line_number}"
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        if kind == "scale":
            scale = tuple(fields[1:])
        elif kind == "killnode":
            if len(fields) != 2:
                raise Failure(f"{where}: unparsed killnode line {line.strip()!r}")
            name = quoted(fields[1], where)
            if not name.endswith("#") or "." in name:
                raise Failure(f"{where}: killnode {name} is not an extracted node NAME#")
            if name[:-1] in killed:
                raise Failure(f"{where}: killnode {name} given twice")
            killed[name[:-1]] = where
        elif kind == "rnode":
            if len(fields) != 7:
                raise Failure(f"{where}: unparsed rnode line {line.strip()!r}")
            name = quoted(fields[1], where)
            if name in places:
                raise Failure(f"{where}: rnode {name} given twice")
            try:
                places[name] = (int(fields[4]) * UNIT, int(fields[5]) * UNIT)
            except ValueError:
                raise Failure(f"{where}: unparsed rnode line {line.strip()!r}")
        elif kind == "resist":
            if len(fields) != 4:
                raise Failure(f"{where}: unparsed resist line {line.strip()!r}")
            ohms = number(fields[3], where)
            if ohms <= 0:
                raise Failure(f"{where}: resist of {ohms} Ohm")
            a, b = quoted(fields[1], where), quoted(fields[2], where)
            if a.split(".")[0] != b.split(".")[0]:
                raise Failure(f"{where}: resist joins pieces of two nodes, {a} and {b}")
            resistors.append((a, b, ohms))
            ends.append((a, b, where))
        elif kind != "device":
            raise Failure(f"{where}: unparsed line {line.strip()!r}")
    if scale != SCALE:
        found = "no scale line" if scale is None else "scale " + " ".join(scale)
        raise Failure(f"{path}: {found}, where scale {' '.join(SCALE)} (5 nm units) is read")

    # pieces of every resist and killed node
    for a, b, where in ends:
        for name in (a, b):
            if name not in places:
                raise Failure(f"{where}: resist names {name}, but the res.ext has no rnode {name}")
    bases = {name.split(".")[0] for name in places}
    for base, where in killed.items():
        if base not in bases:
            raise Failure(f"{where}: killnode {base}# has no rnode {base}.tM or {base}.nM")
    return places, resistors, set(killed)


# ----------------------------------------------------------------------------
# Placement and floorplan
# ----------------------------------------------------------------------------

def read_placement(path):
    block = None
    outlines = {}
    stars = {}
    for line_number, line in enumerate(read_text(path, "placement").splitlines(), 1):
        where = f"{path}:{line_number}"
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        kind = fields[0]
        if kind == "block" and len(fields) == 4:
            block = fields[1]
        elif kind == "instance" and len(fields) == 8:
            x0, y0, x1, y1 = (number(field, where) for field in fields[3:7])
            if x1 <= x0 or y1 <= y0:
                raise Failure(f"{where}: instance {fields[1]} has an empty outline")
            outlines[fields[1]] = (x0, y0, x1, y1)
        elif kind == "star" and len(fields) == 6:
            stars[fields[1]] = (fields[2], fields[3], number(fields[4], where), number(fields[5], where))
        else:
            raise Failure(f"{where}: unparsed line {line.strip()!r}")
    if block is None:
        raise Failure(f"{path} has no block line")
    if not stars:
        raise Failure(f"{path} has no star line")
    return block, outlines, stars


def read_floorplan(path, outlines):
    try:
        floorplan = tomllib.loads(read_text(path, "floorplan"))
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{path}: {error}")
    nets = floorplan.get("nets")
    if not isinstance(nets, dict) or not nets:
        raise Failure(f"{path} has no [nets] tables")
    missing = sorted(set(nets) - set(outlines))
    if missing:
        raise Failure(f"{path}: instances {', '.join(missing)} are not in the placement")
    ports = floorplan.get("ports")
    if not isinstance(ports, list) or not all(isinstance(port, str) for port in ports):
        raise Failure(f"{path} has no ports list")
    return nets, ports


def pins_of(nets, outlines, net, path):
    """Instance pins of a net in placement order, as INST.PORT."""
    pins = []
    for instance in outlines:
        ports = [port for port, name in nets.get(instance, {}).items() if name == net]
        if len(ports) > 1:
            raise Failure(f"{path}: ports {', '.join(ports)} of {instance} are all on {net}, "
                          "so its terminals cannot be told apart")
        pins += [f"{instance}.{port}" for port in ports]
    return pins


def inside(outline, point):
    x0, y0, x1, y1 = outline
    return x0 - SLACK <= point[0] <= x1 + SLACK and y0 - SLACK <= point[1] <= y1 + SLACK


# ----------------------------------------------------------------------------
# Resistor networks
# ----------------------------------------------------------------------------

def potentials(edges, source, targets):
    """Node voltages for 1 A from source into the targets shorted together at 0 V, other nodes floating.

    source is one node or a set of nodes shorted together. Nodes without a path to the targets are left out,
    and no path from source gives None.
    """
    sources = {source} if isinstance(source, str) else set(source)
    if sources & set(targets):
        raise ValueError("source and targets overlap")
    ground = object()
    joined = object()
    links = {}
    for a, b, ohms in edges:
        a = ground if a in targets else joined if a in sources else a
        b = ground if b in targets else joined if b in sources else b
        if a != b:
            links.setdefault(a, []).append((b, 1 / ohms))
            links.setdefault(b, []).append((a, 1 / ohms))
    reached = {ground}
    queue = [ground]
    while queue:
        for other, _ in links.get(queue.pop(), []):
            if other not in reached:
                reached.add(other)
                queue.append(other)
    if joined not in reached:
        return None
    nodes = [node for node in reached if node is not ground]
    index = {node: place for place, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for node in nodes:
        for other, siemens in links[node]:
            conductance[index[node], index[node]] += siemens
            if other is not ground:
                conductance[index[node], index[other]] -= siemens
    current = np.zeros(len(nodes))
    current[index[joined]] = 1.0
    solved = np.linalg.solve(conductance, current)
    voltages = {node: float(solved[index[node]]) for node in nodes if node is not joined}
    voltages.update({node: float(solved[index[joined]]) for node in sources})
    voltages.update({node: 0.0 for node in targets})
    return voltages


def effective(edges, source, targets):
    """Resistance from source to the targets shorted together, other nodes floating."""
    sources = {source} if isinstance(source, str) else set(source)
    if sources & set(targets):
        return 0.0
    voltages = potentials(edges, sources, targets)
    return None if voltages is None else voltages[next(iter(sources))]


def star_node_of(net, edges, places, point, sense_group, via_ohms):
    """Node at the star point, its distance from the placement's point and whether a via2 array was split."""
    what = f"star point of {net}"
    ranked = sorted((math.dist(places[name], point), name) for name in places)
    tied = [name for distance, name in ranked[:3] if distance - ranked[0][0] <= SLACK]
    if len(tied) != 2 or ranked[0][0] > NEAR + SLACK:
        return *nearest(places, places, point, what), False

    # Magic gives the via2 array under the star point a node of the main
    # track and one of the star column at the same place. The track's node is
    # taken, the one farther from the sense end, so that the array stays in
    # the routes to the star pin and the sense end as the hand figure counts it.
    joining = [ohms for a, b, ohms in edges if {a, b} == set(tied)]
    array = via_ohms(net, point)
    if len(joining) != 1 or abs(joining[0] - array) > AGREE * array:
        return *nearest(places, places, point, what), False
    farther = max(tied, key=lambda node: effective(edges, node, sense_group) or 0.0)
    return farther, ranked[0][0], True


def nearest(places, candidates, point, what):
    """Candidate nearest to point within NEAR, and its distance."""
    ranked = sorted((math.dist(places[name], point), name) for name in candidates)
    if not ranked or ranked[0][0] > NEAR + SLACK:
        distance = f"{um(ranked[0][0])} um from node {ranked[0][1]}" if ranked else "with no node at all"
        raise Failure(f"{what} at ({um(point[0])}, {um(point[1])}) um is not a node: it lies {distance}, "
                      f"more than {NEAR} um")
    if len(ranked) > 1 and ranked[1][0] - ranked[0][0] <= SLACK:
        raise Failure(f"{what}: nodes {ranked[0][1]} and {ranked[1][1]} are equally near "
                      f"({um(ranked[0][0])} um)")
    return ranked[0][1], ranked[0][0]


# ----------------------------------------------------------------------------
# Star nets
# ----------------------------------------------------------------------------

def star_net(net, star, netlist, res_ext, floorplan, outlines, labels, via_ohms):
    resistors, terminals, netlist_path = netlist
    places, magic_resistors, killed, res_ext_path = res_ext
    nets, ports, floorplan_path = floorplan
    point_pin, sense_pin, x, y = star

    # nodes and their places
    name = netlist_net(net, resistors, netlist_path)
    edges, base, devices = net_network(resistors, terminals, name, netlist_path)
    nodes = {node for a, b, _ in edges for node in (a, b)}
    port = bool(LABEL.match(base))
    if not port and base not in killed:
        raise Failure(f"{res_ext_path} has no killnode {base}#, so its pieces of {base} are not the "
                      f"network of net {name}")
    bare = base if port else named_piece(name, base, nodes, places, netlist_path, res_ext_path)
    where = {}
    for node in sorted(nodes):
        rnode = rnode_name(node, name, base, bare)
        if rnode not in places:
            raise Failure(f"{res_ext_path} has no rnode {rnode} for node {node} of {netlist_path}")
        where[node] = places[rnode]

    # unit check on the port node
    if port:
        label_place = labels.get(net)
        if label_place is None:
            raise Failure(f"the layout has no met3 port label {net}")
        offset = math.dist(where[name], label_place)
        if offset > NEAR + SLACK:
            raise Failure(f"port node {name} lies at ({um(where[name][0])}, {um(where[name][1])}) um, "
                          f"{um(offset)} um from the port label of {net} at ({um(label_place[0])}, "
                          f"{um(label_place[1])}) um, so the res.ext coordinates are not in {UNIT} um units")

    # terminals of each pin
    pins = pins_of(nets, outlines, net, floorplan_path)
    if point_pin not in pins:
        raise Failure(f"{floorplan_path}: star pin {point_pin} of {net} is not a pin of {net}")
    if sense_pin == PORT:
        if net not in ports:
            raise Failure(f"{floorplan_path}: {net} senses its star point at the block port, but {net} is no port")
        if not port:
            raise Failure(f"{netlist_path}: {net} senses its star point at the block port, but net {name} "
                          f"has no port label, only pieces of {base}")
    elif sense_pin not in pins:
        raise Failure(f"{floorplan_path}: star pin {sense_pin} of {net} is not a pin of {net}")
    groups = {pin: set() for pin in pins}
    for node in sorted(devices):
        owners = [pin for pin in pins if inside(outlines[pin.split(".")[0]], where[node])]
        if len(owners) != 1:
            px, py = where[node]
            raise Failure(f"device terminal {node} of {net} at ({um(px)}, {um(py)}) um lies inside "
                          f"{', '.join(owners) if owners else 'no pin'}")
        groups[owners[0]].add(node)
    for pin, group in groups.items():
        if not group:
            raise Failure(f"pin {pin} of {net} has no device terminal inside the outline of "
                          f"{pin.split('.')[0]}")

    # star node on Magic's network
    magic_edges = [(spice_name(a, name, base, bare), spice_name(b, name, base, bare), ohms)
                   for a, b, ohms in magic_resistors if a.split(".")[0] == base]
    magic_nodes = {node for a, b, _ in magic_edges for node in (a, b)}
    if not nodes <= magic_nodes:
        raise Failure(f"{res_ext_path}: nodes {', '.join(sorted(nodes - magic_nodes)[:3])} of {netlist_path} "
                      f"are in no resist line of {base}")
    magic_where = {node: places[rnode_name(node, name, base, bare)] for node in magic_nodes}
    sense_group = {name} if sense_pin == PORT else groups[sense_pin]
    star_node, distance, split = star_node_of(net, magic_edges, magic_where, (x, y), sense_group, via_ohms)

    # resistances
    ends = ([(net, {name})] if port else []) + list(groups.items())
    rows = []
    for pin, group in ends:
        if pin == net:
            role = "sense" if sense_pin == PORT else "port"
        else:
            role = "star" if pin == point_pin else "sense" if pin == sense_pin else ""
        ohms = effective(magic_edges, star_node, group)
        if ohms is None:
            raise Failure(f"{res_ext_path}: no path in {base} from {star_node} to {pin}")
        rows.append((pin, role, ohms))

    # routes to each instance's outline
    to_outlines = []
    for pin, group in groups.items():
        outline = outlines[pin.split(".")[0]]
        inner = {node for node, place in magic_where.items() if inside(outline, place)} | group
        ohms = effective(magic_edges, star_node, inner)
        if ohms is None:
            raise Failure(f"{res_ext_path}: no path in {base} from {star_node} to the outline of {pin}")
        to_outlines.append((pin, ohms))

    # netlist against res.ext, from the star node where the netlist keeps it
    # and from the star pin always
    checks = []
    if star_node in nodes:
        checks += [(star_node, pin, group, row[2]) for (pin, group), row in zip(ends, rows)]
    checks += [(point_pin, pin, group, effective(magic_edges, groups[point_pin], group))
               for pin, group in ends if pin != point_pin]
    spread = 0.0
    for source, pin, group, magic in checks:
        ohms = effective(edges, groups[point_pin] if source == point_pin else source, group)
        if ohms is None:
            raise Failure(f"{netlist_path}: no path in {name} from {source} to {pin}")
        if abs(magic - ohms) > AGREE * ohms:
            label = f"{net} {pin}" if source == star_node else f"{net} {source} to {pin}"
            raise Failure(f"{label}: {ohms:.4f} Ohm in {netlist_path} but {magic:.4f} Ohm in the "
                          f"network of {res_ext_path}, more than {AGREE:.0%} apart, so the two files are "
                          "not of one extraction")
        spread = max(spread, abs(magic - ohms) / ohms if ohms > 0 else 0.0)

    # sense error of the other routes
    star_route = next(ohms for pin, _, ohms in rows if pin == point_pin)
    errors = []
    for pin, group in groups.items():
        if pin in (point_pin, sense_pin):
            continue
        voltages = potentials(magic_edges, group, groups[point_pin])
        seen = [voltages[node] for node in sense_group if node in voltages] if voltages else []
        if len(seen) != len(sense_group):
            raise Failure(f"{res_ext_path}: no path in {base} from {pin} to {point_pin} and the sense end")
        errors.append((pin, sum(seen) / len(seen) - star_route))
    return {"net": net, "name": name, "base": base, "bare": bare, "port": port, "star": star_node,
            "kept": star_node in nodes, "split": split, "distance": distance, "rows": rows,
            "outlines": to_outlines, "errors": errors, "spread": spread, "magic_edges": magic_edges,
            "nodes": nodes, "point": (x, y)}


# ----------------------------------------------------------------------------
# Hand calculation from the layout
# ----------------------------------------------------------------------------

def load_layout(path, block):
    try:
        import klayout.db as db
    except ImportError:
        raise Failure("klayout.db cannot be imported, run with $PYTHON_EXE")
    if not Path(path).is_file():
        raise Failure(f"cannot read the layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Failure(f"cannot read the layout {path}: {error}")
    top = layout.cell(block)
    if top is None:
        raise Failure(f"{path} has no cell {block}")
    return db, layout, top


def port_labels(db, layout, top):
    index = layout.find_layer(db.LayerInfo(*MET3_LABEL))
    labels = {}
    if index is None:
        return labels
    for shape in top.shapes(index).each():
        if shape.is_text():
            labels[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return labels


class Metal:
    """Merged met2, met3 and via2 of the block's own routing."""

    def __init__(self, db, layout, top, gds):
        self.db = db
        self.dbu = layout.dbu
        self.gds = gds

        def region(layer):
            index = layout.find_layer(db.LayerInfo(*layer))
            if index is None:
                raise Failure(f"{gds} has no layer {layer[0]}/{layer[1]} in {top.name}")
            return db.Region(top.shapes(index))

        self.met2 = region(MET2).merged()
        self.met3 = region(MET3).merged()
        self.cuts = region(VIA2)
        self.cuts.merged_semantics = False

    def holding(self, area, x, y):
        db, dbu = self.db, self.dbu
        probe = db.Region(db.Box(round(x / dbu) - 1, round(y / dbu) - 1, round(x / dbu) + 1, round(y / dbu) + 1))
        found = list(area.interacting(probe).each())
        return found[0] if len(found) == 1 else None

    def cut_count(self, first, second):
        return self.cuts.inside(self.db.Region(first) & self.db.Region(second)).count()

    def star(self, net, point):
        """Star column, main track and via2 cuts between them at a star point."""
        column = self.holding(self.met2, *point)
        main = self.holding(self.met3, *point)
        if column is None or main is None:
            raise Failure(f"{self.gds}: no single met2 column and met3 track meet at the star point of {net}")
        cuts = self.cut_count(column, main)
        if cuts == 0:
            raise Failure(f"{self.gds}: no via2 under the star point of {net}")
        return column, main, cuts


def hand_route(metal, net, star, places):
    db, dbu, gds = metal.db, metal.dbu, metal.gds
    met2, met3, cut_count = metal.met2, metal.met3, metal.cut_count

    def box_of(polygon, what):
        if not polygon.is_box():
            raise Failure(f"{gds}: the {what} of {net} is not a rectangle")
        return polygon.bbox()

    # star column and main track
    column, main, star_cuts = metal.star(net, star["point"])
    main_box = box_of(main, "main track")

    # sense track
    landed = [track for track in met3.each() if track != main and cut_count(column, track) > 0]
    if len(landed) != 1:
        raise Failure(f"{gds}: the star column of {net} lands on {len(landed)} met3 tracks besides its main track")
    sense_box = box_of(landed[0], "sense track")
    sense_cuts = cut_count(column, landed[0])

    main_y = (main_box.bottom + main_box.top) / 2
    sense_y = (sense_box.bottom + sense_box.top) / 2
    span = db.Region(db.Box(column.bbox().left, math.floor(min(main_y, sense_y)), column.bbox().right,
                            math.ceil(max(main_y, sense_y))))
    pieces = list((db.Region(column) & span).each())
    if len(pieces) != 1 or not pieces[0].is_box():
        raise Failure(f"{gds}: the star column of {net} is not one rectangle from its main track to its sense track")
    segment = pieces[0].bbox()
    column_x = (segment.left + segment.right) / 2

    # first sense column
    columns = []
    for other in met2.each():
        if other != column and cut_count(other, landed[0]) > 0:
            landing = (db.Region(other) & db.Region(landed[0])).bbox()
            centre = (landing.left + landing.right) / 2
            columns.append((abs(centre - column_x), centre))
    columns.sort()
    if not columns:
        raise Failure(f"{gds}: no sense column lands on the sense track of {net}")
    if len(columns) > 1 and columns[1][0] == columns[0][0]:
        raise Failure(f"{gds}: two sense columns of {net} are equally near the star column")
    sense_x = columns[0][1]

    # junction node and extracted figure
    name, base, bare = star["name"], star["base"], star["bare"]
    junction_point = (sense_x * dbu, sense_y * dbu)
    candidates = [rnode for rnode in places if rnode.split(".")[0] == base]
    junction, junction_distance = nearest(places, candidates, junction_point,
                                          f"junction of the sense track of {net} and its first sense column")
    star_rnode = rnode_name(star["star"], name, base, bare)
    junction_node = spice_name(junction, name, base, bare)
    extracted = effective(star["magic_edges"], star["star"], {junction_node})
    if extracted is None:
        raise Failure(f"no path in {base} from {star_rnode} to {junction}")

    # hand figure
    column_width = segment.width() * dbu
    column_length = abs(sense_y - main_y) * dbu
    track_width = sense_box.height() * dbu
    track_length = abs(sense_x - column_x) * dbu
    parts = [
        ("via2 under the star point", f"{star_cuts} cuts", VIA2_CUT / star_cuts),
        ("met2 star column", f"{um(column_width)} um wide, {um(column_length)} um long",
         MET2_SHEET * column_length / column_width),
        ("via2 at the sense track", f"{sense_cuts} cuts", VIA2_CUT / sense_cuts),
        ("met3 sense track", f"{um(track_width)} um wide, {um(track_length)} um long",
         MET3_SHEET * track_length / track_width),
    ]
    hand = sum(part[2] for part in parts)
    return {"parts": parts, "hand": hand, "extracted": extracted, "star_rnode": star_rnode,
            "junction": junction, "junction_point": junction_point, "junction_distance": junction_distance,
            "kept": junction_node in star["nodes"]}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def matched(first, second):
    """Rows of two star nets paired by role, or by instance where a row has none."""
    def key(row):
        return row[1] or row[0].split(".")[0]

    others = {key(row): row for row in second["rows"]}
    pairs = [(row, others.pop(key(row), None)) for row in first["rows"]]
    return pairs + [(None, row) for row in others.values()]


def report(block, stars, hand, net, arguments):
    print(f"star_resistance: {block}, netlist {arguments.netlist}")
    print(f"res.ext {arguments.res_ext}, placement {arguments.placement}")
    print()
    print("Star points, each the extracted node nearest the placement's point")
    print()
    print(f"{'net':<5} {'placement (um)':<18} {'node':<24} {'away (um)':>9}")
    for star in stars:
        x, y = star["point"]
        print(f"{star['net']:<5} {'(' + um(x) + ', ' + um(y) + ')':<18} {star['star']:<24} {um(star['distance']):>9}")
    split = [star["net"] for star in stars if star["split"]]
    lost = [star["net"] for star in stars if not star["kept"]]
    notes = []
    if split:
        notes.append(f"At the star point of {', '.join(split)} the via2 array under it joins two nodes at the "
                     "same place, and the node of the main track is taken, so that the array lies in the routes "
                     "to the star pin and the sense end.")
    if lost:
        notes.append(f"The netlist does not keep the star node of {', '.join(lost)}.")
    for note in notes:
        print()
        print(textwrap.fill(note, 88))
    print()
    print("Resistance from the star point to each pin, a pin's device terminals shorted")
    print()
    print(f"{'net':<5} {'pin':<12} {'role':<6} {'R (Ohm)':>10}")
    for star in stars:
        for pin, role, ohms in star["rows"]:
            print(f"{star['net']:<5} {pin:<12} {role:<6} {ohms:>10.3f}")
    print()
    spread = max(star["spread"] for star in stars)
    print(textwrap.fill(
        "Each figure is solved on Magic's network in the res.ext. The netlist gives the same figures within "
        f"{spread:.2%} (limit {AGREE:.0%}) from the star pin to every other pin and, where it keeps the star "
        "node, from the star point to every pin.", 88))
    print()

    # routes to the outlines
    print("Resistance from the star point to each pin's instance, a pin's device terminals shorted")
    print("and every node of the net inside the instance's outline shorted")
    print()
    print(f"{'net':<5} {'pin':<12} {'terminals (Ohm)':>15} {'outline (Ohm)':>13}")
    for star in stars:
        terminals = {pin: ohms for pin, _, ohms in star["rows"]}
        for pin, ohms in star["outlines"]:
            print(f"{star['net']:<5} {pin:<12} {terminals[pin]:>15.3f} {ohms:>13.3f}")
    print()

    # sense error
    print("Sense error of each other route: the sense end against the star pin for 1 A from the pin")
    print("into the star pin, less the star pin's own route")
    print()
    print(f"{'net':<5} {'pin':<12} {'into':<12} {'error (Ohm)':>11}")
    for star in stars:
        point = next(pin for pin, role, _ in star["rows"] if role == "star")
        for pin, ohms in star["errors"]:
            print(f"{star['net']:<5} {pin:<12} {point:<12} {ohm(ohms):>11}")
    print()

    # matching routes of two nets
    if arguments.pair:
        first, second = (next(star for star in stars if star["net"] == name) for name in arguments.pair)
        print(f"Matching routes of {first['net']} and {second['net']}")
        print()
        print(f"{'role':<6} {first['net'] + ' pin':<12} {second['net'] + ' pin':<12} "
              f"{'R ' + first['net'] + ' (Ohm)':>12} {'R ' + second['net'] + ' (Ohm)':>12} {'difference':>10}")
        for one, other in matched(first, second):
            role = (one or other)[1]
            names = [row[0] if row else "-" for row in (one, other)]
            values = [ohm(row[2]) if row else "-" for row in (one, other)]
            difference = ohm(one[2] - other[2]) if one and other else "-"
            print(f"{role or '-':<6} {names[0]:<12} {names[1]:<12} {values[0]:>12} {values[1]:>12} {difference:>10}")
        print()

    print(f"Hand calculation of {net}, star point to the first sense column")
    print()
    for name, size, ohms in hand["parts"]:
        print(f"  {name:<28} {size:<30} {ohms:>8.3f} Ohm")
    print(f"  {'hand total':<28} {'':<30} {hand['hand']:>8.3f} Ohm")
    junction = f"{hand['star_rnode']} to {hand['junction']}"
    print(f"  {'extracted (res.ext)':<28} {junction:<30} {hand['extracted']:>8.3f} Ohm")
    ratio = hand["extracted"] / hand["hand"]
    print(f"  {'extracted / hand':<28} {'':<30} {ratio:>8.3f}")
    jx, jy = hand["junction_point"]
    kept = ("The netlist keeps this node too, and the figure is solved on Magic's network in the res.ext."
            if hand["kept"] else
            "The netlist does not keep this node, so the figure is solved on Magic's network in the res.ext.")
    notes = [
        f"The extracted figure runs to node {hand['junction']}, {um(hand['junction_distance'])} um from the "
        f"crossing of the sense track and the first sense column at ({um(jx)}, {um(jy)}) um. {kept}",
        f"The hand figure takes each via2 array as {VIA2_CUT} Ohm over its cuts and each wire as its sheet "
        f"resistance ({MET2_SHEET} Ohm/sq on met2, {MET3_SHEET} Ohm/sq on met3) times length over width, with "
        "lengths from track centre to column centre. It leaves out current spreading in the landing pads and "
        "at the junction, the dead end of the sense track past the star column, and every parallel path "
        "through the rest of the net, all of which the extracted figure includes.",
    ]
    for note in notes:
        print()
        print(textwrap.fill(note, 88))
    return ratio


def main(argv):
    parser = argparse.ArgumentParser(description="star point to pin resistance of an extracted block")
    parser.add_argument("netlist", help="extracted netlist, build/extracted/BLOCK.spice")
    parser.add_argument("res_ext", help="Magic's flat.res.ext of the same extraction")
    parser.add_argument("placement", help="BLOCK.placement from taftile assemble")
    parser.add_argument("--floorplan", required=True, help="floorplan that the block was assembled from")
    parser.add_argument("--gds", required=True, help="the block's layout")
    parser.add_argument("--hand", default="IP", help="star net of the hand calculation (default IP)")
    parser.add_argument("--pair", nargs=2, metavar="NET", help="two star nets whose matching routes are compared")
    arguments = parser.parse_args(argv)

    try:
        resistors, terminals = read_netlist(arguments.netlist)
        places, magic_resistors, killed = read_res_ext(arguments.res_ext)
        block, outlines, stars = read_placement(arguments.placement)
        for name in [arguments.hand] + (arguments.pair or []):
            if name not in stars:
                raise Failure(f"{arguments.placement} has no star point of {name}")
        nets, ports = read_floorplan(arguments.floorplan, outlines)
        db, layout, top = load_layout(arguments.gds, block)
        labels = port_labels(db, layout, top)
        metal = Metal(db, layout, top, arguments.gds)
        results = [star_net(net, stars[net], (resistors, terminals, arguments.netlist),
                            (places, magic_resistors, killed, arguments.res_ext),
                            (nets, ports, arguments.floorplan), outlines, labels,
                            lambda net, point: VIA2_CUT / metal.star(net, point)[2])
                   for net in stars]
        if not any(result["port"] for result in results):
            raise Failure(f"no star net of {arguments.placement} is a block port, so the res.ext units "
                          "cannot be checked on a port label")
        chosen = next(result for result in results if result["net"] == arguments.hand)
        hand = hand_route(metal, arguments.hand, chosen, places)
    except Failure as failure:
        sys.exit(f"star_resistance: {failure}")

    ratio = report(block, results, hand, arguments.hand, arguments)
    if abs(ratio - 1) > LIMIT:
        sys.exit(f"star_resistance: the extracted route of {arguments.hand} is {ratio:.4f} times the hand "
                 f"figure, outside {1 - LIMIT:.2f} to {1 + LIMIT:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
