#!/usr/bin/env python3
# ============================================================================
# test_pair.py : pair resistance and sizing corner scripts
# ============================================================================

import math
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPTS = ROOT / "benches" / "measure"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
ERROR = re.compile(r"^measure error: (.*)$")
TIMEOUT = 60

WINDOWS = {
    "pair_resistance_1k":  (990.0, 1010.0),
    "pair_resistance_500": (495.0, 505.0),
}
STEP = 10e-3

# sizing table of mos_resistor at 1 kOhm, in the order of the sizing
CORNERS     = ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot_4v5", "ss_hot_4v5"]
TEMPERATURE = [27.0, 125.0, -40.0, -40.0, 125.0, 125.0]
SUPPLY      = [5.0, 5.0, 5.0, 5.0, 4.5, 4.5]
VB          = [3.5313, 3.5076, 3.5357, 3.6116, 3.1773, 3.2576]
VA          = [4.0804, 4.4486, 3.8884, 3.9844, 4.0558, 4.1986]
SHARED      = [(2, 3), (4, 5)]

PAIR_FIGURES = {"r_ohm"}
CORNER_FIGURES = {"corner_index", "corner_vb_error_mv", "measure_va", "measure_vb_table"}


# ----------------------------------------------------------------------------
# Vectors and ngspice runs
# ----------------------------------------------------------------------------

def compose(name, values):
    """Lines that make a vector. compose reads neither nan nor inf, so they are planted by let afterwards."""
    numbers = " ".join(f"({value!r})" if math.isfinite(value) else "(0)" for value in values)
    lines = [f"compose {name} values {numbers}"]
    for index, value in enumerate(values):
        if math.isnan(value):
            lines.append(f"let {name}[{index}] = planted_infinity - planted_infinity")
        elif math.isinf(value):
            lines.append(f"let {name}[{index}] = {'-' if value < 0 else ''}planted_infinity")
    return lines


def pair_points(resistance, order=(0, 1)):
    """VO and the currents of MA and MB at VO = -STEP and +STEP. MA takes 60 % of the change and MB
    the rest, so iA - iB rises by exactly 2 STEP / resistance and neither current alone gives R."""
    vo = [-STEP, STEP]
    ia = [3e-6 + 0.6 * value / resistance for value in vo]
    ib = [1e-6 - 0.4 * value / resistance for value in vo]
    return {name: [points[index] for index in order] for name, points in (("pair_vo", vo), ("pair_ia", ia), ("pair_ib", ib))}


class Run:
    def __init__(self, code, output):
        self.code = code
        self.output = output
        lines = output.splitlines()
        self.figures = [(match[1], float(match[2])) for match in map(FIGURE.match, lines) if match]
        self.errors = [match[1] for match in map(ERROR.match, lines) if match]

    def value(self, name):
        found = [value for figure, value in self.figures if figure == name]
        if len(found) != 1:
            raise AssertionError(f"{name} printed {len(found)} times\n{self.output}")
        return found[0]


class ScriptCase(unittest.TestCase):
    script = None
    figures = set()
    after = []

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="pair_"))

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def run_script(self, vectors, settings=()):
        lines = ["*ng_script", ".control", "set num_threads=1", f"set sourcepath = ( {SCRIPTS} )",
                 "let planted_infinity = 1e308*10", *settings]
        for name, values in vectors.items():
            lines += compose(name, values)
        lines += [f"source {self.script}", *self.after, "quit 0", ".endc", ".end"]
        (self.folder / "deck.sp").write_text("\n".join(lines) + "\n")
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=self.folder, capture_output=True, text=True,
                                  timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            self.fail(f"ngspice did not finish {self.script} within {TIMEOUT} s")
        return Run(done.returncode, done.stdout + done.stderr)

    def assertClean(self, run):
        self.assertEqual(run.code, 0, run.output)
        self.assertEqual(run.errors, [], run.output)
        self.assertNotIn("is not available", run.output)

    def assertFails(self, run, cause):
        self.assertNotEqual(run.code, 0, run.output)
        self.assertTrue(any(re.search(cause, error) for error in run.errors), run.output)
        printed = {name for name, _ in run.figures} & self.figures
        self.assertEqual(printed, set(), run.output)


# ----------------------------------------------------------------------------
# Pair resistance
# ----------------------------------------------------------------------------

class PairResistance(ScriptCase):
    script = "pair_resistance.ctl"
    figures = PAIR_FIGURES

    def test_either_side_of_each_window_edge(self):
        for row, (low, high) in WINDOWS.items():
            for resistance, inside in ((low - 0.1, False), (low + 0.1, True), (high - 0.1, True), (high + 0.1, False)):
                with self.subTest(row=row, resistance=resistance):
                    run = self.run_script(pair_points(resistance))
                    self.assertClean(run)
                    figure = run.value("r_ohm")
                    self.assertLess(abs(figure / resistance - 1), 1e-6, run.output)
                    self.assertEqual(low <= figure <= high, inside, figure)

    def test_each_device_alone(self):
        # all of the change in MA, then all of it in MB
        vo = [-STEP, STEP]
        for name, ia, ib in (("MA", [1e-6 + value / 1000 for value in vo], [2e-6, 2e-6]),
                             ("MB", [2e-6, 2e-6], [1e-6 - value / 1000 for value in vo])):
            with self.subTest(device=name):
                run = self.run_script({"pair_vo": vo, "pair_ia": ia, "pair_ib": ib})
                self.assertClean(run)
                self.assertLess(abs(run.value("r_ohm") / 1000 - 1), 1e-6, run.output)

    def test_swapped_currents(self):
        for resistance in (1000.0, 500.0):
            with self.subTest(resistance=resistance):
                points = pair_points(resistance)
                points["pair_ia"], points["pair_ib"] = points["pair_ib"], points["pair_ia"]
                self.assertFails(self.run_script(points), "iA - iB does not rise")

    def test_points_in_falling_order(self):
        for resistance in (1000.0, 500.0):
            with self.subTest(resistance=resistance):
                self.assertFails(self.run_script(pair_points(resistance, order=(1, 0))), "not in rising order")

    def test_missing_vector(self):
        for name in ("pair_vo", "pair_ia", "pair_ib"):
            with self.subTest(name=name):
                points = pair_points(1000.0)
                del points[name]
                self.assertFails(self.run_script(points), f"vector {name} is missing")

    def test_one_or_three_points(self):
        for name in ("pair_vo", "pair_ia", "pair_ib"):
            for count in (1, 3):
                with self.subTest(name=name, count=count):
                    points = pair_points(1000.0)
                    points[name] = (points[name] * 2)[:count]
                    self.assertFails(self.run_script(points), f"vector {name} holds {count} values, not two")

    def test_current_not_finite(self):
        # an inf in iA at the upper point gives R = 0, elsewhere iA - iB falls or is nan
        for name in ("pair_ia", "pair_ib"):
            for index in (0, 1):
                for planted in (math.nan, math.inf, -math.inf):
                    with self.subTest(name=name, index=index, planted=planted):
                        points = pair_points(1000.0)
                        points[name][index] = planted
                        self.assertFails(self.run_script(points), "not a finite resistance|does not rise")

    def test_drain_voltage_not_finite(self):
        for index in (0, 1):
            with self.subTest(index=index):
                points = pair_points(1000.0)
                points["pair_vo"][index] = math.nan
                self.assertFails(self.run_script(points), "not a finite resistance")

    def test_equal_currents(self):
        # the same current in both, then a fixed offset between them
        vo = [-STEP, STEP]
        rising = [1e-6 + value / 1000 for value in vo]
        for name, ib in (("equal", rising), ("offset", [value - 1e-6 for value in rising])):
            with self.subTest(case=name):
                run = self.run_script({"pair_vo": vo, "pair_ia": rising, "pair_ib": ib})
                self.assertFails(run, "iA - iB does not rise")


# ----------------------------------------------------------------------------
# Sizing table corner
# ----------------------------------------------------------------------------

def table(vb=None):
    return {"corner_temp": list(TEMPERATURE), "corner_vdd": list(SUPPLY), "corner_vb": list(vb or VB),
            "corner_va": list(VA)}


def running(temperature, supply, replica):
    return {"measure_temp": [temperature], "measure_vdd": [supply], "measure_vb": [replica]}


class SizingCorner(ScriptCase):
    script = "sizing_corner.ctl"
    figures = CORNER_FIGURES
    after = ['echo "measure_va = $&measure_va"', 'echo "measure_vb_table = $&measure_vb_table"']

    def corner(self, temperature, supply, replica, vb=None, settings=()):
        return self.run_script({**table(vb), **running(temperature, supply, replica)}, settings)

    def assertCorner(self, run, index, replica, vb=None):
        vb = vb or VB
        self.assertClean(run)
        self.assertEqual(run.value("corner_index"), index, run.output)
        self.assertAlmostEqual(run.value("measure_va"), VA[index], places=6, msg=run.output)
        self.assertAlmostEqual(run.value("measure_vb_table"), vb[index], places=6, msg=run.output)
        self.assertAlmostEqual(run.value("corner_vb_error_mv"), 1000 * (replica - vb[index]), places=4, msg=run.output)

    def test_each_corner_at_its_own_vb(self):
        for index, name in enumerate(CORNERS):
            with self.subTest(corner=name):
                self.assertCorner(self.corner(TEMPERATURE[index], SUPPLY[index], VB[index]), index, VB[index])

    def test_shared_corners_follow_the_replica(self):
        # the replica 3 mV towards the other corner, with the two VBs as sized and exchanged
        for pair in SHARED:
            for exchanged in (False, True):
                vb = list(VB)
                if exchanged:
                    vb[pair[0]], vb[pair[1]] = vb[pair[1]], vb[pair[0]]
                for target in pair:
                    other = pair[0] + pair[1] - target
                    replica = vb[target] + math.copysign(3e-3, vb[other] - vb[target])
                    with self.subTest(corner=CORNERS[target], exchanged=exchanged):
                        run = self.corner(TEMPERATURE[target], SUPPLY[target], replica, vb)
                        self.assertCorner(run, target, replica, vb)

    def test_nearest_of_two_within_tolerance(self):
        # ss_cold moved to 6 mV above ff_cold, so both lie within 5 mV of a replica between them
        vb = list(VB)
        vb[3] = vb[2] + 6e-3
        for replica, index in ((vb[2] + 2e-3, 2), (vb[2] + 4e-3, 3)):
            with self.subTest(corner=CORNERS[index]):
                self.assertCorner(self.corner(-40.0, 5.0, replica, vb), index, replica, vb)

    def test_either_side_of_the_tolerance(self):
        for index in (0, 2, 5):
            for offset in (4.9e-3, -4.9e-3, 5.1e-3, -5.1e-3):
                replica = VB[index] + offset
                with self.subTest(corner=CORNERS[index], offset=offset):
                    run = self.corner(TEMPERATURE[index], SUPPLY[index], replica)
                    if abs(offset) < 5e-3:
                        self.assertCorner(run, index, replica)
                    else:
                        self.assertFails(run, r"the replica gives VB = .* mV from the nearest corner")

    def test_tolerance_setting(self):
        for offset, inside in ((9.9e-3, True), (10.1e-3, False)):
            with self.subTest(offset=offset):
                replica = VB[0] + offset
                run = self.corner(27.0, 5.0, replica, settings=["set measure_vb_tolerance = 10m"])
                if inside:
                    self.assertCorner(run, 0, replica)
                else:
                    self.assertFails(run, "the replica gives VB")

    def test_either_side_of_the_match(self):
        for temperature, supply, matched in ((27.4, 5.0, True), (26.6, 5.0, True), (27.6, 5.0, False),
                                             (26.4, 5.0, False), (27.0, 5.0009, True), (27.0, 4.9991, True),
                                             (27.0, 5.0011, False), (27.0, 4.9989, False)):
            with self.subTest(temperature=temperature, supply=supply):
                run = self.corner(temperature, supply, VB[0])
                if matched:
                    self.assertCorner(run, 0, VB[0])
                else:
                    self.assertFails(run, "the sizing table holds no corner")

    def test_temperature_or_supply_without_a_corner(self):
        # every value but 85 C and 4.8 V is in the table, but not in these pairs
        for temperature, supply in ((85.0, 5.0), (0.0, 5.0), (27.0, 4.5), (-40.0, 4.5), (125.0, 4.8)):
            with self.subTest(temperature=temperature, supply=supply):
                run = self.corner(temperature, supply, VB[0])
                self.assertFails(run, "the sizing table holds no corner")

    def test_missing_vector(self):
        for name in (*table(), *running(27.0, 5.0, VB[0])):
            with self.subTest(name=name):
                vectors = {**table(), **running(27.0, 5.0, VB[0])}
                del vectors[name]
                self.assertFails(self.run_script(vectors), f"vector {name} is missing")

    def test_vectors_of_unequal_length(self):
        for name in ("corner_vdd", "corner_vb", "corner_va"):
            for count in (5, 7):
                with self.subTest(name=name, count=count):
                    vectors = {**table(), **running(27.0, 5.0, VB[0])}
                    vectors[name] = (vectors[name] * 2)[:count]
                    self.assertFails(self.run_script(vectors), f"vector {name} holds {count} values, corner_temp 6")
        for name in ("measure_temp", "measure_vdd", "measure_vb"):
            with self.subTest(name=name, count=2):
                vectors = {**table(), **running(27.0, 5.0, VB[0])}
                vectors[name] = vectors[name] * 2
                self.assertFails(self.run_script(vectors), f"vector {name} holds 2 values, not one")

    def test_replica_vb_not_a_number(self):
        for index in (0, 2, 4):
            with self.subTest(corner=CORNERS[index]):
                run = self.corner(TEMPERATURE[index], SUPPLY[index], math.nan)
                self.assertFails(run, "")

    def test_replica_vb_not_a_number_is_named(self):
        self.assertFails(self.corner(-40.0, 5.0, math.nan), "replica|VB")


if __name__ == "__main__":
    unittest.main()
