#!/usr/bin/env python3
# ============================================================================
# test_offset_table.py : offset table on synthetic signoff runs
# ============================================================================

import math
import shutil
import statistics
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "mc" / "offset_table.py"
CORNERS = ("tt", "ss_hot", "ff_cold")


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def spread(mean, sigma, count):
    """count values (count even) of exactly this mean and sample sigma."""
    scale = sigma * math.sqrt((count - 1) / count)
    return [mean + (scale if index % 2 else -scale) for index in range(count)]


def log_text(values, extra=()):
    lines = ["Circuit: * run", "", "No. of Data Rows : 1"]
    for mode, value in zip((1, 2), values):
        lines += [f"offset_m{mode}_mv = {value:.10g}", f"va_m{mode}_applied = 4.08008",
                  f"vb_m{mode}_applied = 3.52861", f"supply_m{mode}_ua = 268.052"]
    return "\n".join(lines + list(extra)) + "\n"


def write_corner(folder, corner, first, second=None, nominal=(0.1, 0.1), recorded=None):
    """Sample runs, values.csv and the run without mismatch of one corner, laid out as signoff sim leaves them."""
    second = first if second is None else second
    runs = folder / corner / "samples" / "spec" / "zero"
    for number, values in enumerate(zip(first, second), 1):
        (runs / f"{corner}_sample_{number}").mkdir(parents=True)
        (runs / f"{corner}_sample_{number}" / "run.log").write_text(log_text(values))
    count = len(first) if recorded is None else recorded
    rows = ["row,where,value,unit,netlist"]
    for mode, values in ((1, first), (2, second)):
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        rows += [f'offset_mode{mode},"{corner}, 3sigma of {count} samples",{mean - 3 * sigma!r},mV,schematic',
                 f'offset_mode{mode},"{corner}, 3sigma of {count} samples",{mean + 3 * sigma!r},mV,schematic']
    (folder / corner / "samples" / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    (folder / corner / "nominal" / "spec" / "zero" / corner).mkdir(parents=True)
    (folder / corner / "nominal" / "spec" / "zero" / corner / "run.log").write_text(log_text(nominal))


def table(text, number):
    """Rows of table NUMBER as lists of cells."""
    section = text.split(f"## {number}.")[1].split("\n## ")[0]
    rows = [line.strip("|").split("|") for line in section.splitlines() if line.startswith("|")]
    return [[cell.strip() for cell in row] for row in rows[2:]]


class Result:
    def __init__(self, done, out):
        self.code = done.returncode
        self.stdout = done.stdout
        self.stderr = done.stderr
        self.written = out.read_text() if out.exists() else None

    def row(self, number, corner, mode):
        found = [row for row in table(self.stdout, number) if row[0] == corner and row[1] == str(mode)]
        assert len(found) == 1, self.stdout
        return found[0]


class TableCase(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="offset_table_"))
        self.out = self.folder / "offset.md"
        self.addCleanup(shutil.rmtree, self.folder, True)

    def corners(self, first, second=None, corners=CORNERS):
        for corner in corners:
            write_corner(self.folder, corner, first, second)

    def run_table(self, samples, corners=CORNERS):
        done = subprocess.run([sys.executable, str(SCRIPT), str(self.folder), "--samples", str(samples),
                               "--corners", *corners, "--out", str(self.out)],
                              capture_output=True, text=True, timeout=60)
        return Result(done, self.out)

    def assertMet(self, result):
        self.assertEqual(result.code, 0, result.stderr + result.stdout)
        self.assertEqual(result.written, result.stdout)

    def assertRefused(self, result, cause):
        self.assertEqual(result.code, 2, result.stdout)
        self.assertIn(cause, result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertIsNone(result.written)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

class Limits(TableCase):
    def test_high_side(self):
        # mean + 3 sigma at 4.99 mV and 5.01 mV
        for high, code, status in ((4.99, 0, "met"), (5.01, 1, "missed")):
            with self.subTest(high=high):
                self.setUp()
                self.corners(spread(1.0, (high - 1.0) / 3, 8))
                result = self.run_table(8)
                self.assertEqual(result.code, code, result.stderr)
                self.assertEqual(result.written, result.stdout)
                row = result.row(1, "ss_hot", 2)
                self.assertAlmostEqual(float(row[8]), high, places=6)
                self.assertAlmostEqual(float(row[9]), 5.0 - high, places=6)
                self.assertEqual(row[10], status)

    def test_low_side(self):
        # mean - 3 sigma at -4.99 mV and -5.01 mV
        for low, code, status in ((-4.99, 0, "met"), (-5.01, 1, "missed")):
            with self.subTest(low=low):
                self.setUp()
                self.corners(spread(-1.0, (-1.0 - low) / 3, 8))
                result = self.run_table(8)
                self.assertEqual(result.code, code, result.stderr)
                row = result.row(1, "ff_cold", 1)
                self.assertAlmostEqual(float(row[7]), low, places=6)
                self.assertAlmostEqual(float(row[9]), low + 5.0, places=6)
                self.assertEqual(row[10], status)

    def test_one_mode_past_the_limit_fails_the_table(self):
        self.corners(spread(0.0, 1.0, 8), spread(0.0, 1.67, 8))
        result = self.run_table(8)
        self.assertEqual(result.code, 1)
        self.assertEqual(result.row(1, "tt", 1)[10], "met")
        self.assertEqual(result.row(1, "tt", 2)[10], "missed")
        self.assertIn("rows are missed", result.written)


# ----------------------------------------------------------------------------
# Worst sample and worst mode
# ----------------------------------------------------------------------------

class Worst(TableCase):
    def test_worst_sample_in_both_orders(self):
        base = [0.2, -0.1, 0.9, 0.05, -1.2, 0.1]
        for values, worst, sample in ((base, -1.2, 5), (base[::-1], -1.2, 2),
                                      ([-value for value in base], 1.2, 5)):
            with self.subTest(values=values):
                self.setUp()
                self.corners(values)
                result = self.run_table(6)
                self.assertMet(result)
                row = result.row(1, "tt", 1)
                self.assertAlmostEqual(float(row[5]), worst, places=6)
                self.assertEqual(row[6], str(sample))

    def test_worst_mode_in_both_orders(self):
        narrow, wide = spread(0.2, 0.5, 8), spread(0.2, 0.6, 8)
        for first, second, mode in ((narrow, wide, 2), (wide, narrow, 1)):
            with self.subTest(mode=mode):
                self.setUp()
                self.corners(first, second)
                result = self.run_table(8)
                self.assertMet(result)
                self.assertIn(f"at tt in mode {mode},", result.stdout)
                self.assertAlmostEqual(float(result.row(1, "tt", mode)[9]), 5.0 - 0.2 - 1.8, places=6)

    def test_worst_corner_in_both_orders(self):
        narrow, wide = spread(-0.3, 0.5, 8), spread(-0.3, 0.7, 8)
        for worst in ("ss_hot", "ff_cold"):
            with self.subTest(worst=worst):
                self.setUp()
                for corner in CORNERS:
                    write_corner(self.folder, corner, wide if corner == worst else narrow)
                result = self.run_table(8)
                self.assertMet(result)
                self.assertIn(f"at {worst} in mode 1,", result.stdout)


# ----------------------------------------------------------------------------
# Systematic part and the first samples
# ----------------------------------------------------------------------------

class Parts(TableCase):
    def test_run_without_mismatch_beside_the_mean(self):
        write_corner(self.folder, "tt", spread(0.4, 0.2, 8), nominal=(0.15, 0.16))
        result = self.run_table(8, corners=["tt"])
        self.assertMet(result)
        row = result.row(2, "tt", 2)
        self.assertEqual([float(cell) for cell in row[2:]], [0.16, 0.4, 0.24, 0.2, 0.6])

    def test_figures_of_the_first_forty(self):
        first = spread(0.5, 0.4, 40) + spread(-1.0, 1.2, 10)
        write_corner(self.folder, "tt", first)
        result = self.run_table(50, corners=["tt"])
        self.assertMet(result)
        row = result.row(3, "tt", 1)
        self.assertAlmostEqual(float(row[3]), 0.5, places=6)
        self.assertAlmostEqual(float(row[4]), 0.4, places=3)
        self.assertAlmostEqual(float(row[7]), 5.0 - 0.5 - 1.2, places=6)
        whole = statistics.fmean(first) + 3 * statistics.stdev(first)
        self.assertAlmostEqual(float(row[2]), 5.0 - whole, delta=0.001)

    def test_fewer_than_forty_samples_give_no_forty_figures(self):
        self.corners(spread(0.5, 0.4, 8))
        result = self.run_table(8)
        self.assertMet(result)
        self.assertEqual(table(result.stdout, 3), [])
        self.assertIn("are not given", result.stdout)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

class Refused(TableCase):
    def setUp(self):
        super().setUp()
        self.corners(spread(0.5, 0.4, 6))
        self.out.write_text("stale table\n")

    def log(self, corner="tt", sample=3):
        return self.folder / corner / "samples" / "spec" / "zero" / f"{corner}_sample_{sample}" / "run.log"

    def set_figure(self, name, text, corner="tt", sample=3):
        path = self.log(corner, sample)
        lines = path.read_text().splitlines()
        index = next(number for number, line in enumerate(lines) if line.startswith(name + " "))
        lines[index] = text
        path.write_text("\n".join(lines) + "\n")

    def test_complete_runs_are_read(self):
        self.assertMet(self.run_table(6))

    def test_missing_sample(self):
        shutil.rmtree(self.log("ss_hot", 4).parent)
        self.assertRefused(self.run_table(6), "missing [4]")

    def test_fewer_samples_than_asked(self):
        self.assertRefused(self.run_table(8), "6 sample runs for 8 asked")

    def test_more_samples_than_asked(self):
        self.assertRefused(self.run_table(4), "6 sample runs for 4 asked")

    def test_missing_figure(self):
        text = self.log("ff_cold", 2).read_text()
        self.log("ff_cold", 2).write_text("\n".join(line for line in text.splitlines() if not line.startswith("offset_m2")))
        self.assertRefused(self.run_table(6), "no offset_m2_mv")

    def test_garbled_values(self):
        for bad in ("nan", "-nan", "inf", "1e999", "-0.2.1", "0.2mV", "", "= 0.1"):
            with self.subTest(bad=bad):
                self.setUp()
                self.set_figure("offset_m1_mv", f"offset_m1_mv = {bad}")
                self.assertRefused(self.run_table(6), "offset_m1_mv")

    def test_figure_printed_twice(self):
        path = self.log()
        path.write_text(path.read_text() + "offset_m2_mv = 0.1\n")
        self.assertRefused(self.run_table(6), "printed twice")

    def test_error_in_log(self):
        path = self.log()
        path.write_text(path.read_text() + "Error: no such vector vo\n")
        self.assertRefused(self.run_table(6), "Error: no such vector")

    def test_missing_log(self):
        self.log().unlink()
        self.assertRefused(self.run_table(6), "run.log")

    def test_missing_run_without_mismatch(self):
        (self.folder / "ss_hot" / "nominal" / "spec" / "zero" / "ss_hot" / "run.log").unlink()
        self.assertRefused(self.run_table(6), "nominal")

    def test_missing_corner(self):
        shutil.rmtree(self.folder / "ff_cold" / "samples")
        self.assertRefused(self.run_table(6), "no such folder")

    def test_missing_values_csv(self):
        (self.folder / "tt" / "samples" / "spec" / "values.csv").unlink()
        self.assertRefused(self.run_table(6), "values.csv")

    def test_values_csv_of_another_sample_count(self):
        shutil.rmtree(self.folder / "tt")
        write_corner(self.folder, "tt", spread(0.5, 0.4, 6), recorded=40)
        self.assertRefused(self.run_table(6), "3sigma of 6 samples")

    def test_values_csv_against_the_runs(self):
        self.set_figure("offset_m1_mv", "offset_m1_mv = 1.5", sample=1)
        self.assertRefused(self.run_table(6), "the runs give")

    def test_one_sample_gives_no_sigma(self):
        self.assertRefused(self.run_table(1), "at least 2")


if __name__ == "__main__":
    unittest.main(verbosity=2)
