#!/usr/bin/env python3
# ============================================================================
# test_star_resistance.py : star resistance report on a synthetic block
# ============================================================================

import importlib.util
import math
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "study" / "star_resistance.py"
CASE = ROOT / "tests" / "cases" / "star_resistance"
TIMEOUT = 60

ROW = re.compile(r"^(\w+)\s+(\S+)\s+(port|star|sense|)\s+(-?\d+\.\d{3})$")
STAR = re.compile(r"^(\w+)\s+\(\S+ \S+\)\s+(\S+)\s+(\d+\.\d{3})$")
OUTLINE = re.compile(r"^(\w+)\s+([A-Za-z]\w*\.\w+)\s+(\d+\.\d{3})\s+(\d+\.\d{3})$")
ERROR = re.compile(r"^(\w+)\s+([A-Za-z]\w*\.\w+)\s+([A-Za-z]\w*\.\w+)\s+(-?\d+\.\d{3})$")
PAIR = re.compile(r"^(port|star|sense|-)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$")
RATIO = re.compile(r"^\s+extracted / hand\s+(\d+\.\d{3})$")
JUNCTION = re.compile(r"^\s+extracted \(res\.ext\)\s+(\S+) to (\S+)\s+(\d+\.\d{3}) Ohm$")

# Table of the synthetic block, by hand: XA.P two 4 Ohm arms in parallel
# behind 1 Ohm, XB.P 3 Ohm and the bridge 1, 2, 2, 1 with 5 across
# (57/39 Ohm), XC.P the 6 Ohm route and arms of 3 and 5 Ohm in parallel,
# XC.R 3 Ohm beside 1 and 4 Ohm in series.
TABLE = {
    ("P", "P"):    ("port", 2.0),
    ("P", "XA.P"): ("star", 1 + 4 * 4 / 8),
    ("P", "XB.P"): ("", 3 + 57 / 39),
    ("P", "XC.P"): ("sense", 6 + 3 * 5 / 8),
    ("Q", "Q"):    ("port", 1.5),
    ("Q", "XA.Q"): ("star", 2.5),
    ("Q", "XB.Q"): ("sense", 1 + 3),
    ("R", "XB.R"): ("sense", 2.0),
    ("R", "XC.R"): ("star", 3 * 5 / 8),
}

# Every node inside an instance's outline shorted: XA.P behind 1 Ohm, XB.P
# behind 3 Ohm and 1 and 2 Ohm in parallel, XC.P behind 6 Ohm and 1 and 3
# Ohm in parallel, XC.R 3 and 1 Ohm in parallel.
OUTLINES = {
    ("P", "XA.P"): 1.0,
    ("P", "XB.P"): 3 + 2 / 3,
    ("P", "XC.P"): 6 + 3 / 4,
    ("Q", "XA.Q"): 2.5,
    ("Q", "XB.Q"): 4.0,
    ("R", "XB.R"): 2.0,
    ("R", "XC.R"): 0.75,
}

ROUTE_OHMS = 6.0
STAR_CUTS = 4
SENSE_CUTS = 2
COLUMN = (1.0, 10.0)
SENSE_X = 28.0


def hand(track_width, track_length=SENSE_X - 5.0):
    return (3.41 / STAR_CUTS + 0.125 * COLUMN[1] / COLUMN[0] + 3.41 / SENSE_CUTS
            + 0.047 * track_length / track_width)


# ----------------------------------------------------------------------------
# Layout of the synthetic block
# ----------------------------------------------------------------------------

def draw(path, sense_width=0.5, sense_columns=(28.0, 32.0), sense_left=4.0, label_shift=0.0):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    met2 = layout.layer(69, 20)
    via2 = layout.layer(69, 44)
    met3 = layout.layer(70, 20)
    label = layout.layer(70, 5)

    def box(layer, x0, y0, x1, y1):
        top.shapes(layer).insert(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))

    def cuts(x, y, across, along):
        for column in range(across):
            for row in range(along):
                left = x - 0.2 * across + 0.1 + 0.4 * column
                bottom = y - 0.2 * along + 0.1 + 0.4 * row
                box(via2, left, bottom, left + 0.2, bottom + 0.2)

    # tracks
    box(met3, 0, 14.5, 20, 15.5)
    box(met3, 0, 16.5, 21, 17.5)
    bottom = round((25 - sense_width / 2) * 1000) / 1000
    box(met3, sense_left, bottom, 33, bottom + sense_width)

    # star column of P
    box(met2, 4.5, 9, 5.5, 25.25)
    cuts(5, 15, 2, 2)
    cuts(5, 25, 2, 1)

    # other columns
    box(met2, 16.5, 9, 17.5, 15.5)
    cuts(17, 15, 2, 1)
    box(met2, 8.5, 9, 9.5, 17.5)
    cuts(9, 17, 2, 1)
    for x in sense_columns:
        box(met2, x - 0.5, 9, x + 0.5, 25.25)
        cuts(x, 25, 2, 1)

    # port labels
    top.shapes(label).insert(db.Text("P", db.Trans(db.Point(round((0.5 + label_shift) * 1000), 15000))))
    top.shapes(label).insert(db.Text("Q", db.Trans(db.Point(500, 17000))))
    layout.write(str(path))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Run:
    def __init__(self, done):
        self.code = done.returncode
        self.stdout = done.stdout
        self.stderr = done.stderr
        lines = self.stdout.splitlines()
        self.rows = {(m[1], m[2]): (m[3], float(m[4])) for m in map(ROW.match, lines) if m}
        self.outlines = {(m[1], m[2]): float(m[4]) for m in map(OUTLINE.match, lines) if m}
        self.errors = {(m[1], m[2]): (m[3], float(m[4])) for m in map(ERROR.match, lines) if m}
        self.pairs = [m.groups() for m in map(PAIR.match, lines) if m]
        self.stars = {m[1]: (m[2], float(m[3])) for m in map(STAR.match, lines) if m}
        ratios = [float(m[1]) for m in map(RATIO.match, lines) if m]
        self.ratio = ratios[0] if len(ratios) == 1 else None
        junctions = [m.groups() for m in map(JUNCTION.match, lines) if m]
        self.junction = junctions[0] if len(junctions) == 1 else None


class StarCase(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="star_resistance_"))
        self.addCleanup(shutil.rmtree, self.folder, True)
        for source in CASE.iterdir():
            shutil.copy(source, self.folder / source.name)
        self.netlist = self.folder / "tiny.spice"
        self.res_ext = self.folder / "tiny.res.ext"
        self.placement = self.folder / "tiny.placement"
        self.floorplan = self.folder / "tiny.toml"
        self.gds = self.folder / "tiny.gds"
        draw(self.gds)

    def edit(self, path, old, new):
        text = path.read_text()
        self.assertEqual(text.count(old), 1, f"{old!r} in {path.name}")
        path.write_text(text.replace(old, new))

    def line_of(self, path, line):
        return f"{path.name}:{path.read_text().splitlines().index(line) + 1}"

    def run_script(self, netlist=None, res_ext=None, placement=None, floorplan=None, gds=None, hand="P", more=()):
        command = [sys.executable, str(SCRIPT),
                   str(netlist or self.netlist), str(res_ext or self.res_ext), str(placement or self.placement),
                   "--floorplan", str(floorplan or self.floorplan), "--gds", str(gds or self.gds), "--hand", hand,
                   *more]
        return Run(subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT))

    def assertPasses(self, run):
        self.assertEqual(run.code, 0, run.stderr + run.stdout)
        self.assertEqual(run.stderr, "")

    def assertFails(self, run, *causes):
        self.assertNotEqual(run.code, 0, run.stdout)
        self.assertIn("star_resistance: ", run.stderr)
        for cause in causes:
            self.assertIn(cause, run.stderr)
        self.assertNotIn("Traceback", run.stderr)


# ----------------------------------------------------------------------------
# Effective resistance
# ----------------------------------------------------------------------------

class Network(StarCase):
    def test_table_by_hand(self):
        run = self.run_script()
        self.assertPasses(run)
        self.assertEqual(set(run.rows), set(TABLE))
        for key, (role, ohms) in TABLE.items():
            with self.subTest(pin=key):
                self.assertEqual(run.rows[key][0], role)
                self.assertAlmostEqual(run.rows[key][1], ohms, delta=0.0005)
        self.assertEqual(run.stars, {"P": ("P__label0xn0", 0.0), "Q": ("Q__label1xn0", 0.0),
                                     "R": ("r__a_4600_400n0", 0.0)})

    def test_solver(self):
        spec = importlib.util.spec_from_file_location("star_resistance", SCRIPT)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        series = [("a", "b", 1.0), ("b", "c", 2.0)]
        parallel = [("a", "b", 3.0), ("a", "b", 6.0)]
        bridge = [("s", "a", 1.0), ("s", "b", 2.0), ("a", "t", 2.0), ("b", "t", 1.0), ("a", "b", 5.0)]
        island = series + [("x", "y", 7.0)]
        self.assertAlmostEqual(module.effective(series, "a", {"c"}), 3.0)
        self.assertAlmostEqual(module.effective(parallel, "a", {"b"}), 2.0)
        self.assertAlmostEqual(module.effective(bridge, "s", {"t"}), 57 / 39)
        self.assertAlmostEqual(module.effective(bridge, "s", {"a", "b"}), 2 / 3)
        self.assertAlmostEqual(module.effective(island, "a", {"b"}), 1.0)
        self.assertEqual(module.effective(series, "b", {"b", "c"}), 0.0)
        self.assertIsNone(module.effective(island, "a", {"y"}))
        self.assertAlmostEqual(module.effective(bridge, {"a", "b"}, {"t"}), 2 / 3)
        voltages = module.potentials(island, "a", {"c"})
        self.assertEqual(set(voltages), {"a", "b", "c"})
        self.assertAlmostEqual(voltages["a"], 3.0)
        self.assertAlmostEqual(voltages["b"], 2.0)

    def test_outlines_by_hand(self):
        run = self.run_script()
        self.assertPasses(run)
        self.assertEqual(set(run.outlines), set(OUTLINES))
        for key, ohms in OUTLINES.items():
            with self.subTest(pin=key):
                self.assertAlmostEqual(run.outlines[key], ohms, delta=0.0005)


# ----------------------------------------------------------------------------
# Sense error and matching routes
# ----------------------------------------------------------------------------

class SenseError(StarCase):
    def test_through_the_star_point(self):
        run = self.run_script()
        self.assertPasses(run)
        self.assertEqual(run.errors, {("P", "XB.P"): ("XA.P", 0.0)})

    def test_route_past_the_star_point(self):
        # a 10 Ohm link from XB.P to XA.P takes current past the star node
        self.edit(self.res_ext, 'resist "label0x.n0" "label0x.n1" 1\n',
                  'resist "label0x.n0" "label0x.n1" 1\nresist "label0x.t2" "label0x.t0" 10\n')
        self.edit(self.netlist, ".ends tiny", "Rw30 P__label0xt2 P__label0xt0 10\n.ends tiny")
        run = self.run_script()
        self.assertPasses(run)
        route, star, link = 3 + 57 / 39, 3.0, 10.0
        self.assertEqual(run.errors[("P", "XB.P")][0], "XA.P")
        self.assertAlmostEqual(run.errors[("P", "XB.P")][1], -route * star / (route + star + link), delta=0.0005)
        self.assertAlmostEqual(run.rows[("P", "XA.P")][1], star * (route + link) / (route + star + link), delta=0.0005)

    def test_matching_routes(self):
        run = self.run_script(more=["--pair", "P", "Q"])
        self.assertPasses(run)
        self.assertEqual(run.pairs, [
            ("port", "P", "Q", "2.000", "1.500", "0.500"),
            ("star", "XA.P", "XA.Q", "3.000", "2.500", "0.500"),
            ("-", "XB.P", "-", f"{3 + 57 / 39:.3f}", "-", "-"),
            ("sense", "XC.P", "XB.Q", "7.875", "4.000", "3.875"),
        ])

    def test_matching_routes_of_no_star(self):
        self.assertFails(self.run_script(more=["--pair", "P", "S"]), "has no star point of S")



# ----------------------------------------------------------------------------
# Star point
# ----------------------------------------------------------------------------

class StarPoint(StarCase):
    def test_star_point_away(self):
        for shift, passes in ((0.04, True), (0.06, False)):
            with self.subTest(shift=shift):
                self.setUp()
                self.edit(self.placement, "star P XA.P XC.P 5 15", f"star P XA.P XC.P {5 + shift:.2f} 15")
                run = self.run_script()
                if passes:
                    self.assertPasses(run)
                    self.assertEqual(run.stars["P"], ("P__label0xn0", 0.04))
                else:
                    self.assertFails(run, "star point of P", "is not a node", "0.060 um")

    def test_nearest_node_in_both_orders(self):
        # n0 comes before n1 in both files, and each is the nearer once
        for n0, n1, chosen in ((1002, 1004, "P__label0xn0"), (1004, 1002, "P__label0xn1")):
            with self.subTest(chosen=chosen):
                self.setUp()
                self.edit(self.res_ext, 'rnode "label0x.n0" 0 40.1 1000 3000 0', f'rnode "label0x.n0" 0 40.1 {n0} 3000 0')
                self.edit(self.res_ext, 'rnode "label0x.n1" 0 8.2 1000 2000 0', f'rnode "label0x.n1" 0 8.2 {n1} 3000 0')
                run = self.run_script()
                self.assertPasses(run)
                self.assertEqual(run.stars["P"], (chosen, 0.01))

    def test_nodes_equally_near(self):
        self.edit(self.res_ext, 'rnode "label0x.n1" 0 8.2 1000 2000 0', 'rnode "label0x.n1" 0 8.2 1000 3000 0')
        self.assertFails(self.run_script(), "equally near")

    def split_star_point(self, array, first):
        """n11 of the star column beside n0 of the main track, joined by array Ohm."""
        column = 'rnode "label0x.n11" 0 3.0 1000 3000 0\n'
        track = 'rnode "label0x.n0" 0 40.1 1000 3000 0\n'
        self.edit(self.res_ext, track, column + track if first else track + column)
        self.edit(self.res_ext, 'resist "label0x.n0" "label0x.n5" 6\n',
                  f'resist "label0x.n0" "label0x.n11" {array}\nresist "label0x.n11" "label0x.n5" 6\n')

        # the netlist reduces n11 and n5 away
        arm = array + 6
        total = 1 / arm + 1 + 1 / 2
        for old, new in (("Rw11 P__label0xn0 P__label0xn7 10", f"Rw11 P__label0xn0 P__label0xn7 {arm * total:.9g}"),
                         ("Rw12 P__label0xn0 P__label0xn6 20", f"Rw12 P__label0xn0 P__label0xn6 {2 * arm * total:.9g}"),
                         ("Rw13 P__label0xn7 P__label0xn6 3.33333333", f"Rw13 P__label0xn7 P__label0xn6 {2 * total:.9g}")):
            self.edit(self.netlist, old, new)

    def test_via_array_at_star_point(self):
        # four cuts under the star point of P, so 3.41 / 4 Ohm
        for first in (True, False):
            with self.subTest(first=first):
                self.setUp()
                self.split_star_point(3.41 / STAR_CUTS, first)
                run = self.run_script()
                self.assertPasses(run)
                self.assertEqual(run.stars["P"], ("P__label0xn0", 0.0))
                self.assertAlmostEqual(run.rows[("P", "XC.P")][1], 3.41 / STAR_CUTS + 6 + 15 / 8, delta=0.0006)
                self.assertAlmostEqual(run.rows[("P", "XA.P")][1], 3.0, delta=0.0005)
                self.assertIn("the via2 array under it joins two nodes", " ".join(run.stdout.split()))

    def test_split_star_point_without_via_array(self):
        self.split_star_point(1.0, True)
        self.assertFails(self.run_script(), "equally near")


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

class Pins(StarCase):
    def test_pin_without_terminal(self):
        self.edit(self.placement, "instance XC cell_c 24 0 34 10 upright",
                  "instance XC cell_c 24 0 34 10 upright\ninstance XD cell_d 35 0 39 10 upright")
        self.edit(self.floorplan, "[classes]", '[nets.XD]\nP = "P"\n\n[classes]')
        self.assertFails(self.run_script(), "pin XD.P of P has no device terminal")

    def test_terminal_outside_every_pin(self):
        self.edit(self.res_ext, 'rnode "label0x.t2" 0 3.1 3400 600 0', 'rnode "label0x.t2" 0 3.1 4600 600 0')
        self.assertFails(self.run_script(), "P__label0xt2", "inside no pin")

    def test_two_ports_of_one_instance(self):
        self.edit(self.floorplan, 'P   = "P"\nQ   = "Q"\nVSS = "VSS"\n\n[nets.XB]', 'P   = "P"\nQ   = "Q"\nR   = "P"\nVSS = "VSS"\n\n[nets.XB]')
        self.assertFails(self.run_script(), "ports P, R of XA are all on P")

    def test_star_pin_not_on_net(self):
        self.edit(self.placement, "star Q XA.Q XB.Q 9 17", "star Q XA.Q XC.Q 9 17")
        self.assertFails(self.run_script(), "star pin XC.Q of Q is not a pin of Q")


# ----------------------------------------------------------------------------
# Nets that are no port, and ports that sense their star
# ----------------------------------------------------------------------------

class Nets(StarCase):
    def test_net_without_label(self):
        run = self.run_script()
        self.assertPasses(run)
        self.assertIn("The netlist does not keep the star node of R.", " ".join(run.stdout.split()))
        self.assertNotIn(("R", "R"), run.rows)

    def test_netlist_of_another_extraction(self):
        # R's star node is reduced away, so only the route from the star pin can be compared
        self.edit(self.netlist, "Rw24 r__a_4600_400t0 r__a_4600_400t1 6.2", "Rw24 r__a_4600_400t0 r__a_4600_400t1 7")
        self.assertFails(self.run_script(), "R XC.R to XB.R", "not of one extraction")

    def test_piece_named_after_the_net(self):
        self.edit(self.res_ext, 'rnode "a_4600_400.t2" 0 3.1 6000 800 0\n',
                  'rnode "a_4600_400.t2" 0 3.1 6000 800 0\nrnode "a_4600_400.t3" 0 3.1 6200 800 0\n')
        self.edit(self.res_ext, 'resist "a_4600_400.n1" "a_4600_400.t2" 4\n',
                  'resist "a_4600_400.n1" "a_4600_400.t2" 4\nresist "a_4600_400.n1" "a_4600_400.t3" 4\n')
        self.assertFails(self.run_script(), "net r lacks 2 of the device terminals of a_4600_400")

    def test_net_spelled_twice(self):
        self.edit(self.netlist, ".ends tiny", "Rw30 R R__a_4600_400n9 1\n.ends tiny")
        self.assertFails(self.run_script(), "spells net R as R and r")

    def test_net_not_in_netlist(self):
        self.edit(self.placement, "star R XC.R XB.R 23 19", "star S XC.R XB.R 23 19")
        self.assertFails(self.run_script(), "tiny.spice has no net S")

    def test_pieces_without_killnode(self):
        self.edit(self.res_ext, 'killnode "a_4600_400#"\n', "")
        self.assertFails(self.run_script(), "has no killnode a_4600_400#")

    def test_port_senses_its_star(self):
        self.edit(self.placement, "star Q XA.Q XB.Q 9 17", "star Q XA.Q port 9 17")
        self.edit(self.floorplan, 'point = "XA.Q"\nsense = "XB.Q"', 'point = "XA.Q"\nsense = "port"')
        run = self.run_script()
        self.assertPasses(run)
        self.assertEqual(run.rows[("Q", "Q")], ("sense", 1.5))
        self.assertEqual(run.rows[("Q", "XB.Q")], ("", 4.0))
        self.assertEqual(run.errors[("Q", "XB.Q")], ("XA.Q", 0.0))

    def test_port_sense_of_no_port(self):
        self.edit(self.placement, "star R XC.R XB.R 23 19", "star R XC.R port 23 19")
        self.assertFails(self.run_script(), "R senses its star point at the block port, but R is no port")

    def test_port_sense_without_label(self):
        self.edit(self.placement, "star R XC.R XB.R 23 19", "star R XC.R port 23 19")
        self.edit(self.floorplan, 'ports = ["P", "Q", "VSS"]', 'ports = ["P", "Q", "R", "VSS"]')
        self.assertFails(self.run_script(), "net r has no port label, only pieces of a_4600_400")

    def test_no_star_net_is_a_port(self):
        # the res.ext units are checked on port labels only
        self.edit(self.placement, "star P XA.P XC.P 5 15\nstar Q XA.Q XB.Q 9 17\n", "")
        self.assertFails(self.run_script(hand="R"), "no star net of", "is a block port")


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

class Inputs(StarCase):
    def test_missing_files(self):
        for argument, what in (("netlist", "netlist"), ("res_ext", "res.ext"), ("placement", "placement"),
                               ("floorplan", "floorplan"), ("gds", "layout")):
            with self.subTest(argument=argument):
                run = self.run_script(**{argument: self.folder / "missing"})
                self.assertFails(run, f"cannot read the {what}")

    def test_garbled_resistor_line(self):
        for line in ("Rw5 P__label0xn0 P__label0xn2 3.O", "Rw5 P__label0xn0 P__label0xn2", "Rw5 P__label0xn0 P__label0xn2 -3"):
            with self.subTest(line=line):
                self.setUp()
                where = self.line_of(self.netlist, "Rw5 P__label0xn0 P__label0xn2 3")
                self.edit(self.netlist, "Rw5 P__label0xn0 P__label0xn2 3\n", line + "\n")
                self.assertFails(self.run_script(), where)

    def test_unparsed_netlist_line(self):
        self.edit(self.netlist, ".ends tiny", "L0 P__label0xn0 P__label0xn2 1n\n.ends tiny")
        self.assertFails(self.run_script(), "unparsed line")

    def test_garbled_node_name(self):
        self.edit(self.netlist, "Rw15 P__label0xn6 P__label0xn8 1", "Rw15 P__label0xn6 P__label0xq8 1")
        self.assertFails(self.run_script(), "P__label0xq8")

    def test_missing_res_ext_node(self):
        self.edit(self.res_ext, 'rnode "label0x.t2" 0 3.1 3400 600 0\n', "")
        self.assertFails(self.run_script(), "no rnode label0x.t2")

    def test_garbled_res_ext_line(self):
        where = self.line_of(self.res_ext, 'rnode "label0x.t2" 0 3.1 3400 600 0')
        self.edit(self.res_ext, 'rnode "label0x.t2" 0 3.1 3400 600 0', 'rnode "label0x.t2" 0 3.1 3400.5 600 0')
        self.assertFails(self.run_script(), where)

    def test_garbled_killnode_line(self):
        for line, cause in (("killnode a_4600_400#", "is not a quoted node name"),
                            ('killnode "a_4600_400#" "a_4600_400.t0"', "unparsed killnode line"),
                            ("killnode", "unparsed killnode line"),
                            ('killnode "a_4600_400"', "is not an extracted node NAME#"),
                            ('killnode "a_4600_400.t0#"', "is not an extracted node NAME#")):
            with self.subTest(line=line):
                self.setUp()
                where = self.line_of(self.res_ext, 'killnode "a_4600_400#"')
                self.edit(self.res_ext, 'killnode "a_4600_400#"\n', line + "\n")
                self.assertFails(self.run_script(), where, cause)

    def test_killnode_twice(self):
        self.edit(self.res_ext, 'killnode "a_4600_400#"\n', 'killnode "a_4600_400#"\nkillnode "a_4600_400#"\n')
        self.assertFails(self.run_script(), "killnode a_4600_400# given twice")

    def test_killnode_without_pieces(self):
        self.edit(self.res_ext, 'killnode "a_4600_400#"\n', 'killnode "a_4600_400#"\nkillnode "a_900_900#"\n')
        where = self.line_of(self.res_ext, 'killnode "a_900_900#"')
        self.assertFails(self.run_script(), where, "killnode a_900_900# has no rnode")

    def test_resist_across_two_nodes(self):
        self.edit(self.res_ext, 'resist "label0x.n0" "label0x.n1" 1\n',
                  'resist "label0x.n0" "label0x.n1" 1\nresist "label0x.n0" "label1x.n0" 1\n')
        where = self.line_of(self.res_ext, 'resist "label0x.n0" "label1x.n0" 1')
        self.assertFails(self.run_script(), where, "joins pieces of two nodes")

    def test_resist_without_rnode(self):
        self.edit(self.res_ext, 'resist "label0x.n0" "label0x.n1" 1\n',
                  'resist "label0x.n0" "label0x.n1" 1\nresist "label0x.n0" "label0x.n12" 1\n')
        where = self.line_of(self.res_ext, 'resist "label0x.n0" "label0x.n12" 1')
        self.assertFails(self.run_script(), where, "has no rnode label0x.n12")

    def test_scale_line(self):
        for scale in ("scale 1000 1 250000", None):
            with self.subTest(scale=scale):
                self.setUp()
                self.edit(self.res_ext, "scale 1000 1 500000\n", "" if scale is None else scale + "\n")
                self.assertFails(self.run_script(), "no scale line" if scale is None else scale)

    def test_port_label(self):
        for shift, passes in ((0.04, True), (0.06, False)):
            with self.subTest(shift=shift):
                draw(self.gds, label_shift=shift)
                run = self.run_script()
                if passes:
                    self.assertPasses(run)
                else:
                    self.assertFails(run, "port node P", "0.060 um from the port label")

    def test_res_ext_of_another_extraction(self):
        for ohms, passes in ((2.018, True), (2.022, False)):
            with self.subTest(ohms=ohms):
                self.setUp()
                self.edit(self.res_ext, 'resist "label0x" "label0x.n0" 2\n', f'resist "label0x" "label0x.n0" {ohms}\n')
                run = self.run_script()
                if passes:
                    self.assertPasses(run)
                else:
                    self.assertFails(run, "P P: 2.0000 Ohm", "not of one extraction")


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

class Hand(StarCase):
    def test_route(self):
        run = self.run_script()
        self.assertPasses(run)
        self.assertEqual(run.junction, ("label0x.n0", "label0x.n5", f"{ROUTE_OHMS:.3f}"))
        self.assertEqual(run.ratio, round(ROUTE_OHMS / hand(0.5), 3))
        self.assertIn("The netlist does not keep this node", " ".join(run.stdout.split()))

    def test_limit_in_both_directions(self):
        # the sense track's width sets the hand figure, the network stays
        for width, passes in ((1.068, True), (1.111, False), (0.261, True), (0.255, False)):
            ratio = ROUTE_OHMS / hand(width)
            with self.subTest(width=width, ratio=ratio):
                self.assertLess(abs(abs(ratio - 1) - 0.25), 0.006)
                self.assertEqual(abs(ratio - 1) <= 0.25, passes)
                draw(self.gds, sense_width=width)
                run = self.run_script()
                self.assertAlmostEqual(run.ratio, ratio, delta=0.0006, msg=run.stdout)
                if passes:
                    self.assertPasses(run)
                else:
                    self.assertFails(run, "times the hand figure, outside 0.75 to 1.25")
                    printed = float(re.search(r"is (\d\.\d{4}) times", run.stderr)[1])
                    self.assertAlmostEqual(printed, ratio, delta=0.0002)

    def test_first_sense_column_in_both_orders(self):
        # 28 is nearer than 32 and left of it, 7 is nearer than 1 and right of it
        self.assertPasses(self.run_script())
        for line in ('rnode "label0x.n9" 0 2.0 1400 5000 0', 'rnode "label0x.n10" 0 2.0 200 5000 0',
                     'resist "label0x.n0" "label0x.n9" 4', 'resist "label0x.n0" "label0x.n10" 8'):
            self.edit(self.res_ext, 'resist "label0x" "label0x.n0" 2\n', f'{line}\nresist "label0x" "label0x.n0" 2\n')
        self.edit(self.netlist, ".ends tiny", "Rw30 P__label0xn0 P__label0xn9 4\nRw31 P__label0xn0 P__label0xn10 8\n.ends tiny")
        for columns in ((28.0, 32.0, 1.0, 7.0), (7.0, 1.0, 32.0, 28.0)):
            with self.subTest(columns=columns):
                draw(self.gds, sense_columns=columns, sense_left=0.4)
                run = self.run_script()
                self.assertPasses(run)
                self.assertEqual(run.junction, ("label0x.n0", "label0x.n9", "4.000"))
                self.assertEqual(run.ratio, round(4.0 / hand(0.5, 2.0), 3))

    def test_no_junction_node(self):
        self.edit(self.res_ext, 'rnode "label0x.n5" 0 20.4 5600 5000 0', 'rnode "label0x.n5" 0 20.4 5600 5012 0')
        self.assertFails(self.run_script(), "junction of the sense track of P", "0.060 um")

    def test_track_without_vias(self):
        draw(self.gds, sense_columns=())
        self.assertFails(self.run_script(), "no sense column lands on the sense track of P")


if __name__ == "__main__":
    unittest.main()
