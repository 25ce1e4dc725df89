#!/usr/bin/env python3
# ============================================================================
# test_passive_crossing.py : wiring scaled for the passive crossings
# ============================================================================

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "study"))

import passive_crossing  # noqa: E402

NETLIST = """.subckt blk A B
X0 A__p1 B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
Rw0 A A__p1 10
Cw0 A__p1 VSS 2e-15
R1 A B 100
.ends blk
"""


class PassiveCrossing(unittest.TestCase):
    def test_wiring_alone_is_scaled_both_ways(self):
        for corner, factor in (("low", 0.85), ("high", 1.15)):
            text, counts = passive_crossing.scale_netlist(NETLIST, passive_crossing.SCALE[corner])
            lines = {line.split()[0]: line.split() for line in text.splitlines() if line and line[0] in "XRC"}
            self.assertAlmostEqual(float(lines["Rw0"][3]), 10 * factor)
            self.assertAlmostEqual(float(lines["Cw0"][3]), 2e-15 * factor)
            self.assertEqual(lines["R1"][3], "100", "a resistor of the bench is no wiring")
            self.assertEqual(counts, {"R": 1, "C": 1})

    def test_deck_takes_the_passive_corner(self):
        deck = ".include /kit/rescap/res_high__cap_high.spice\n.include /kit/rescap/res_high__cap_high__lin.spice\n"
        text = passive_crossing.retarget_deck(deck, "low")
        self.assertIn("rescap/res_low__cap_low.spice", text)
        self.assertIn("rescap/res_low__cap_low__lin.spice", text)
        self.assertNotIn("high", text)
        with self.assertRaises(passive_crossing.Failure):
            passive_crossing.retarget_deck(".include models.spice\n", "low")

    def test_garbled_or_missing_input_fails(self):
        for text in (NETLIST.replace("Rw0 A A__p1 10", "Rw0 A A__p1"), NETLIST.replace(" 10\n", " ten\n"),
                     NETLIST.replace("Cw0 A__p1 VSS 2e-15\n", "")):
            with self.subTest(text=text), self.assertRaises(passive_crossing.Failure):
                passive_crossing.scale_netlist(text, 0.85)
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(passive_crossing.main([folder, str(Path(folder) / "out"), "low"]), 1)
            self.assertEqual(passive_crossing.main([folder, str(Path(folder) / "out"), "nominal"]), 2)

    def test_run_folder_without_the_spiceinit_of_its_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "spec" / "tran100k" / "tt"
            run.mkdir(parents=True)
            (run / "run.sp").write_text(".include /kit/rescap/res_high__cap_high.spice\n")
            (run / "cells.spice").write_text(NETLIST)
            self.assertEqual(passive_crossing.main([str(run), str(Path(folder) / "out"), "low"]), 1)
            (Path(folder) / "spice").mkdir()
            (Path(folder) / "spice" / ".spiceinit").write_text("set ng_nomodcheck\n")
            self.assertEqual(passive_crossing.main([str(run), str(Path(folder) / "out"), "low"]), 1)
            self.assertFalse((Path(folder) / "out").exists())


if __name__ == "__main__":
    unittest.main()
