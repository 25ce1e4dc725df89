#!/usr/bin/env python3
# ============================================================================
# test_layout_check.py : layout check against planted layouts
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "layout_check.py"
CASES = ROOT / "tests" / "cases" / "layout" / "cases.toml"
BLOCKS = ROOT / "tests" / "cases" / "layout" / "blocks.toml"
OUT = ROOT / "build" / "layout_cases"
STATUS = {"pass": 0, "fail": 1, "cannot run": 2}
INSTANCE_FAILS = re.compile(r"(?m)^(.+ at \([-0-9.]+, [-0-9.]+\)(?: mirrored)?) layout check: FAIL \(([^)]*)\)$")


def run_check(description, gds, environment=None):
    result = subprocess.run([sys.executable, str(CHECK), str(description), str(gds)],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    return result.returncode, result.stdout + result.stderr


def run_block(gds):
    result = subprocess.run([sys.executable, str(CHECK), "--block", str(gds), "cells"],
                            cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def run_make(*arguments):
    return subprocess.run(["make", "-s", "check-layout", f"PYTHON={sys.executable}", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def failed_properties(output):
    match = re.search(r"layout check: FAIL \(([^)]*)\)", output)
    return sorted(match.group(1).split(", ")) if match else []


def failed_instances(output):
    return {label: sorted(properties.split(", ")) for label, properties in INSTANCE_FAILS.findall(output)}


def problems_of(case, status, output):
    """What a report lacks against its case, empty when it meets it."""
    expect = case["expect"]
    problems = []
    if isinstance(expect, list):
        if status != 1:
            problems.append(f"exit status {status}, 1 expected")
        if failed_properties(output) != sorted(expect):
            problems.append(f"failed {failed_properties(output)}, {sorted(expect)} expected")
    elif status != STATUS[expect]:
        problems.append(f"exit status {status}, {STATUS[expect]} expected")

    # A block names each failing instance and counts every one it checked
    if "instances" in case and expect != "cannot run":
        fails = {label: sorted(properties) for label, properties in case.get("fails", {}).items()}
        if failed_instances(output) != fails:
            problems.append(f"failed {failed_instances(output)}, {fails} expected")
        count = len(case["instances"])
        summary = f"{case['name']} layout check: " + (f"FAIL ({len(fails)} of {count} instances)" if fails
                                                       else f"{count} instances pass")
        if summary not in output.splitlines():
            problems.append(f"no line `{summary}`")

    for pattern in case.get("shows", []):
        if not re.search(pattern, output, re.MULTILINE):
            problems.append(f"no line matches `{pattern}`")
    return problems


def check_table(test, cases, results):
    """Assert every case of a table, printing the listed misses."""
    misses = []
    for case in cases:
        with test.subTest(case=case["name"]):
            status, output = results[case["name"]]
            problems = problems_of(case, status, output)
            if problems and "miss" in case:
                misses.append(f"{case['name']}: {'; '.join(problems)} (listed miss: {case['miss']})")
                continue
            test.assertFalse(problems, f"{case['name']}: {'; '.join(problems)}\n{output}")
    for miss in misses:
        print(miss)


class LayoutCases(unittest.TestCase):
    """Every case of the case table, made fresh from the built cells."""

    @classmethod
    def setUpClass(cls):
        shutil.rmtree(OUT, ignore_errors=True)
        subprocess.run([sys.executable, str(ROOT / "checks" / "tests" / "make_layout_cases.py"), str(CASES), str(OUT)],
                       cwd=ROOT, check=True)
        cls.cases = tomllib.loads(CASES.read_text())["case"]
        cls.results = {}
        for case in cls.cases:
            description = case.get("description", f"cells/{case['cell']}.toml")
            cls.results[case["name"]] = run_check(description, OUT / case["name"] / f"{case['cell']}.gds")

    def test_cases(self):
        check_table(self, self.cases, self.results)

    def test_centroid_spread_from_unit_pitch(self):
        """AABB puts A on units 1 and 2 and B on units 3 and 4 of a row, so
        the centroids lie two unit pitches apart. The unit of mos_resistor
        is one finger of L = 1 um with a contacted strip of 0.055 + 0.51
        (two licons and their space) + 0.06 = 0.625 um each side, so its
        diffusion is 2.25 um wide, and units sit 0.30 um apart (difftap.2
        for 5 V diffusion): a pitch of 2.55 um and a spread of 5.10 um. A
        lies left of B."""
        description = tomllib.loads((ROOT / "cells" / "mos_resistor.toml").read_text())
        self.assertEqual(description["l"], 1.0)
        self.assertEqual(description.get("fingers", 1), 1)
        self.assertEqual(description.get("contacts", 2), 2)
        pitch_nm = (2 * (55 + 2 * 170 + 170 + 60) + 1000) + 300
        _, output = self.results["ma_mb_aabb"]
        for row in (1, 2):
            match = re.search(rf"centroid: row {row} A \(([0-9.]+), [0-9.]+\) B \(([0-9.]+), [0-9.]+\) spread ([0-9.]+) nm", output)
            self.assertIsNotNone(match, output)
            a_x, b_x, spread = (float(value) for value in match.groups())
            self.assertAlmostEqual(spread, 2 * pitch_nm, delta=0.5)
            self.assertAlmostEqual((b_x - a_x) * 1000, 2 * pitch_nm, delta=0.5)


class CannotRun(unittest.TestCase):
    """Inputs and tools the check needs, missing."""

    def test_missing_klayout_module(self):
        with tempfile.TemporaryDirectory() as folder:
            package = Path(folder) / "klayout"
            package.mkdir()
            (package / "__init__.py").write_text("raise ImportError('planted: no klayout here')\n")
            environment = dict(os.environ, PYTHONPATH=folder)
            status, output = run_check(ROOT / "cells" / "nmirror_abba.toml", ROOT / "build" / "cells" / "nmirror_abba.gds",
                                       environment)
        self.assertEqual(status, 2, output)
        self.assertIn("the klayout module is missing", output)

    def test_wrong_arguments(self):
        for arguments in (["cells/nmirror_abba.toml"], ["--block", "build/cases/star_row.gds"], ["--block"]):
            with self.subTest(arguments=arguments):
                result = subprocess.run([sys.executable, str(CHECK), *arguments],
                                        cwd=ROOT, capture_output=True, text=True)
                self.assertEqual(result.returncode, 2)

    def test_make_target_fails_on_a_missing_cell(self):
        with tempfile.TemporaryDirectory() as folder:
            for gds in (ROOT / "build" / "cells").glob("*.gds"):
                if gds.stem != "ring_nwell":
                    shutil.copy(gds, folder)
            result = run_make(f"BUILD={folder}", f"REPORTS={folder}/reports")
        self.assertNotEqual(result.returncode, 0, result.stdout)
        cells = len(list((ROOT / "cells").glob("*.toml"))) + len(list((ROOT / "tests" / "cases" / "descriptions").glob("lu_*.toml")))
        blocks = len(list((ROOT / "tests" / "cases" / "floorplans").glob("*.toml"))) + len(list((ROOT / "floorplans").glob("*.toml")))
        self.assertIn("ring_nwell.gds: no such GDS", result.stdout)
        self.assertIn(f"layout check: 1 of {cells} cells fail", result.stdout)
        self.assertRegex(result.stdout, rf"layout check: [0-9]+ of {blocks} blocks fail")


class BlockCases(unittest.TestCase):
    """Every case of the block table, placed in a temporary folder."""

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="block_cases_"))
        subprocess.run([sys.executable, str(ROOT / "checks" / "tests" / "make_block_cases.py"), str(BLOCKS), str(cls.folder)],
                       cwd=ROOT, check=True)
        cls.cases = tomllib.loads(BLOCKS.read_text())["case"]
        cls.results = {}
        for case in cls.cases:
            gds = cls.folder / case["name"] / f"{case['name']}.gds"
            cls.results[case["name"]] = run_block(gds)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def test_cases(self):
        check_table(self, self.cases, self.results)

    def test_make_target_checks_every_block(self):
        """A failing block and a block without GDS fail the target, and only
        their lines are printed."""
        floorplans = self.folder / "floorplans"
        built = self.folder / "built"
        floorplans.mkdir()
        built.mkdir()
        for name in ("pair_row", "ring_cut_in_first", "absent_row"):
            (floorplans / f"{name}.toml").write_text("")
            if name != "absent_row":
                shutil.copy(self.folder / name / f"{name}.gds", built / f"{name}.gds")
        listed = " ".join(str(floorplans / f"{name}.toml") for name in ("pair_row", "ring_cut_in_first", "absent_row"))
        result = run_make("CELLS=", "CASES=", "PLANS=", f"BLOCKS={listed}", f"CASEOUT={built}", f"REPORTS={self.folder}/reports")
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("absent_row.gds: no such GDS", result.stdout)
        self.assertRegex(result.stdout, r"mode_switch_n at \(0\.000, 0\.000\) ring: .* FAIL")
        self.assertNotRegex(result.stdout, r"(?m) pass$")
        self.assertIn("layout check: 0 of 0 cells fail", result.stdout)
        self.assertIn("layout check: 2 of 3 blocks fail", result.stdout)

        result = run_make("CELLS=", "CASES=", "PLANS=", f"BLOCKS={floorplans / 'pair_row.toml'}", f"CASEOUT={built}",
                          f"REPORTS={self.folder}/reports")
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("layout check: 0 of 1 blocks fail", result.stdout)

    def test_make_target_without_floorplans(self):
        result = run_make("CELLS=", "CASES=", "BLOCKS=", "PLANS=", f"REPORTS={self.folder}/reports")
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("layout check: 0 of 0 blocks fail", result.stdout)


if __name__ == "__main__":
    unittest.main(verbosity=2)
