#!/usr/bin/env python3
# ============================================================================
# test_step.py : step overshoot script on synthetic waveforms
# ============================================================================

import math
import re
import unittest

from test_measure import MeasureCase, settings

SCRIPT = "overshoot.ctl"
FIGURES = {"level_before_m1_mv", "level_after_m1_mv", "level_spread_m1_pct", "undershoot_m1_pct", "overshoot_m1_pct",
           "level_before_m2_mv", "level_after_m2_mv", "level_spread_m2_pct", "undershoot_m2_pct", "overshoot_m2_pct",
           "overshoot_pct"}

STEP = 200e-9
STOP = 1.4e-6
SAMPLE = 1e-9
RING = 60e-9


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def damping(overshoot):
    """Damping ratio of the second-order step response with this overshoot (fraction)."""
    logarithm = math.log(overshoot)
    return -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)


def response(before, after, overshoot=0.0, stop=STOP, sample=SAMPLE):
    """vout of an ideal step at STEP from before to after (V). A positive overshoot (fraction) gives a
    second-order response that rings at period RING and peaks on a sample, none a first-order one."""
    times = [index * sample for index in range(round(stop / sample) + 1)]
    values = []
    for time in times:
        elapsed = time - STEP
        if elapsed <= 0:
            settled = 0.0
        elif overshoot > 0:
            ratio = damping(overshoot)
            ringing = 2 * math.pi / RING
            decay = ratio * ringing / math.sqrt(1 - ratio ** 2)
            settled = 1 - math.exp(-decay * elapsed) * (math.cos(ringing * elapsed) + decay / ringing * math.sin(ringing * elapsed))
        else:
            settled = 1 - math.exp(-elapsed / 20e-9)
        values.append(before + (after - before) * settled)
    return times, values


def lift(times, vout, begin, end, amount, hold):
    """Adds a ramp from 0 at begin to amount (V) at end, held up to hold, so a level window holding
    all of it spans exactly amount whichever samples fall on its edges."""
    for index, time in enumerate(times):
        if begin < time < end:
            vout[index] += amount * (time - begin) / (end - begin)
        elif end <= time <= hold:
            vout[index] += amount


def chosen(mode=1, **more):
    return settings(mode, **{"start": 0.0, "period": STOP, "step": STEP, **more})


class StepCase(MeasureCase):
    def overshoot(self, times, vout, mode=1, **more):
        raw = self.wave(times, vout)
        return self.run_deck(self.step(raw, SCRIPT, chosen(mode, **more)))

    def assertFails(self, run, cause):
        self.assertNotEqual(run.code, 0, run.output)
        self.assertTrue(any(re.search(cause, error) for error in run.errors), run.output)
        self.assertEqual({name for name, _ in run.figures} & FIGURES, set(), run.output)

    def assertFigures(self, run, mode, before, after, overshoot, undershoot=0.0):
        """Levels in V, excursions in %."""
        self.assertClean(run)
        self.assertAlmostEqual(run.values(f"level_before_m{mode}_mv")[0], 1000 * before, places=4)
        self.assertAlmostEqual(run.values(f"level_after_m{mode}_mv")[0], 1000 * after, places=4)
        self.assertAlmostEqual(run.values(f"overshoot_m{mode}_pct")[0], overshoot, places=4)
        self.assertEqual(run.values("overshoot_pct"), run.values(f"overshoot_m{mode}_pct"))
        self.assertAlmostEqual(run.values(f"undershoot_m{mode}_pct")[0], undershoot, places=4)


# ----------------------------------------------------------------------------
# Overshoot
# ----------------------------------------------------------------------------

class Overshoot(StepCase):
    def test_either_side_of_the_limit(self):
        for mode, sign in ((1, 1), (2, -1)):
            for overshoot, inside in ((0.199, True), (0.201, False)):
                with self.subTest(mode=mode, overshoot=overshoot):
                    times, vout = response(sign * 0.01, sign * 0.06, overshoot)
                    run = self.overshoot(times, vout, mode)
                    self.assertFigures(run, mode, sign * 0.01, sign * 0.06, 100 * overshoot)
                    self.assertEqual(run.values("overshoot_pct")[0] < 20, inside)

    def test_mode_2_counts_the_negative_excursion(self):
        # mode 2 steps down, so its overshoot lies below the level after the step
        times, vout = response(-0.01, -0.06, 0.12)
        run = self.overshoot(times, vout, 2)
        self.assertFigures(run, 2, -0.01, -0.06, 12.0)
        self.assertAlmostEqual(run.values("level_spread_m2_pct")[0], 0, places=6)

    def test_response_without_overshoot(self):
        for mode, sign in ((1, 1), (2, -1)):
            with self.subTest(mode=mode):
                times, vout = response(sign * 0.01, sign * 0.06)
                run = self.overshoot(times, vout, mode)
                self.assertFigures(run, mode, sign * 0.01, sign * 0.06, 0.0)
                self.assertGreaterEqual(run.values("overshoot_pct")[0], 0)

    def test_greatest_of_two_peaks_in_both_orders(self):
        # a 15 % and a 7 % spike on a response without overshoot
        for mode, sign in ((1, 1), (2, -1)):
            for first, second in ((0.15, 0.07), (0.07, 0.15)):
                with self.subTest(mode=mode, first=first):
                    times, vout = response(sign * 0.01, sign * 0.06)
                    vout[round(400e-9 / SAMPLE)] = sign * (0.06 + 0.05 * first)
                    vout[round(700e-9 / SAMPLE)] = sign * (0.06 + 0.05 * second)
                    run = self.overshoot(times, vout, mode)
                    self.assertFigures(run, mode, sign * 0.01, sign * 0.06, 15.0)

    def test_kick_against_the_step_is_undershoot(self):
        # mode 2: VO first kicks 30 mV up, as the schematic does, and overshoots by 5 %
        times, vout = response(-0.01, -0.06, 0.05)
        for index in range(round(STEP / SAMPLE) + 1, round(STEP / SAMPLE) + 8):
            vout[index] = 0.02
        run = self.overshoot(times, vout, 2)
        self.assertFigures(run, 2, -0.01, -0.06, 5.0, undershoot=60.0)

    def test_larger_spread_of_the_two_level_windows_in_both_orders(self):
        # 0.2 % of the change before the step and 0.4 % after it, and the other way round
        for before, after in ((0.002, 0.004), (0.004, 0.002)):
            with self.subTest(before=before):
                times, vout = response(0.01, 0.06)
                lift(times, vout, 50e-9, 150e-9, 0.05 * before, STEP)
                lift(times, vout, 1.25e-6, 1.35e-6, 0.05 * after, STOP)
                run = self.overshoot(times, vout)
                self.assertClean(run)
                change = 1 + (after - before) / 2
                self.assertAlmostEqual(run.values("level_spread_m1_pct")[0], 0.4 / change, places=3)


# ----------------------------------------------------------------------------
# Responses that cannot be measured
# ----------------------------------------------------------------------------

class Refused(StepCase):
    def test_step_against_the_direction_of_the_mode(self):
        for mode, sign in ((1, 1), (2, -1)):
            with self.subTest(mode=mode):
                times, vout = response(sign * 0.06, sign * 0.01)
                self.assertFails(self.overshoot(times, vout, mode), f"against the direction of mode {mode}")

    def test_level_of_the_other_sign(self):
        for mode, sign in ((1, -1), (2, 1)):
            with self.subTest(mode=mode):
                times, vout = response(sign * 0.06, sign * 0.01)
                self.assertFails(self.overshoot(times, vout, mode), f"not of the sign of mode {mode}")

    def test_either_side_of_the_settling_limit(self):
        # a ramp inside the level window after the step spans 0.489 % and 0.509 % of the change
        for span, settled in ((0.0049, True), (0.0051, False)):
            for mode, sign in ((1, 1), (2, -1)):
                with self.subTest(span=span, mode=mode):
                    times, vout = response(sign * 0.01, sign * 0.06)
                    lift(times, vout, 1.25e-6, 1.35e-6, sign * 0.05 * span, STOP)
                    run = self.overshoot(times, vout, mode)
                    if settled:
                        self.assertClean(run)
                        figure = run.values(f"level_spread_m{mode}_pct")[0]
                        self.assertAlmostEqual(figure, 100 * span / (1 + span / 2), places=3)
                    else:
                        self.assertFails(run, "not settled after the step")

    def test_ringing_that_has_not_died_out(self):
        times, vout = response(0.01, 0.06, 0.5, stop=0.5e-6)
        run = self.overshoot(times, vout, period=0.5e-6)
        self.assertFails(run, "not settled after the step")

    def test_drift_before_the_step(self):
        times, vout = response(0.01, 0.06)
        lift(times, vout, 50e-9, 150e-9, 0.05 * 0.006, STEP)
        self.assertFails(self.overshoot(times, vout), "not settled before the step")

    def test_missing_vector(self):
        times, _ = response(0.01, 0.06)
        raw = self.wave(times, isupply=[300e-6] * len(times))
        self.assertFails(self.run_deck(self.step(raw, SCRIPT, chosen())), "no vector vout")

    def test_missing_file(self):
        self.assertFails(self.run_deck(self.step("absent.raw", SCRIPT, chosen())), "no vector time in plot const")

    def test_file_cut_short(self):
        times, vout = response(0.01, 0.06)
        count = round(1.0e-6 / SAMPLE)
        raw = self.wave(times[:count], vout[:count], declared=len(times))
        self.assertFails(self.run_deck(self.step(raw, SCRIPT, chosen())), "the run ends at")

    def test_garbled_file(self):
        times, vout = response(0.01, 0.06)
        vout[300] = "0.0x7q"
        raw = self.wave(times, vout)
        self.assertFails(self.run_deck(self.step(raw, SCRIPT, chosen())), "no vector time in plot const")

    def test_value_that_is_not_finite(self):
        for value in ("nan", "inf"):
            with self.subTest(value=value):
                times, vout = response(0.01, 0.06)
                vout[300] = value
                self.assertFails(self.overshoot(times, vout), "not finite")

    def test_step_time_that_cannot_serve(self):
        times, vout = response(0.01, 0.06)
        for step, cause in ((None, "measure_step is not set"), ("soon", "measure_step is not a number"),
                            (0.0, "not after the window start"), (0.8e-6, "too early to hold a level window")):
            with self.subTest(step=step):
                self.assertFails(self.overshoot(times, vout, step=step), cause)

    def test_too_few_samples(self):
        times, vout = response(0.01, 0.06, sample=4e-9)
        self.assertFails(self.overshoot(times, vout), r"the before window holds \d+ samples, fewer than 100")

    def test_mode_unset_or_unknown(self):
        times, vout = response(0.01, 0.06)
        for mode, cause in ((None, "measure_mode is not set"), (3, "not 1 or 2"), ("high", "not 1 or 2")):
            with self.subTest(mode=mode):
                self.assertFails(self.overshoot(times, vout, mode), cause)


if __name__ == "__main__":
    unittest.main()
