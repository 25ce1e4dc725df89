#!/usr/bin/env python3
# ============================================================================
# test_measure.py : transient measurement scripts on synthetic waveforms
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
WARNING = re.compile(r"^measure warning: (.*)$")

SLOW = 100e3
FAST = 1e6
POINTS = 400

FIGURES = {
    "asymmetry.ctl": {"peak1_m1_mv", "peak2_m1_mv", "asymmetry_m1_pct", "peak1_m2_mv", "peak2_m2_mv", "asymmetry_m2_pct"},
    "peak_error.ctl": {"peak1_m1_mv", "peak2_m1_mv", "peak1_m2_mv", "peak2_m2_mv", "peak_error_pct"},
    "reference.ctl": {"reference1_m1_mv", "reference2_m1_mv", "reference1_m2_mv", "reference2_m2_mv"},
    "peak_change.ctl": {"peak_change_pct"},
    "supply.ctl": {"supply_ua"},
}
PEAK_SCRIPTS = ["asymmetry.ctl", "peak_error.ctl", "reference.ctl", "peak_change.ctl"]
STALE = "plot tran1 holds the reference run"


# ----------------------------------------------------------------------------
# Waveforms and raw files
# ----------------------------------------------------------------------------

def rectified(peaks, sign=1, frequency=SLOW, points=POINTS, offset=0.0):
    """Full-wave rectified sine, one (first, second) pair of half-wave peaks in V per period."""
    times, values = [], []
    for index in range(len(peaks) * points + 1):
        cycle = min(index // points, len(peaks) - 1)
        half = 1 if index % points >= points // 2 else 0
        times.append(index / (frequency * points))
        values.append(sign * peaks[cycle][half] * abs(math.sin(2 * math.pi * index / points)) + offset)
    return times, values


def halves(first, second, frequency=SLOW, periods=3, points=POINTS):
    """vout with each half-wave drawn by a function of its phase, 0 to 1, in V."""
    times, values = [], []
    for index in range(periods * points + 1):
        position = (index % points) / (points / 2)
        shape = first if position < 1 else second
        times.append(index / (frequency * points))
        values.append(shape(position % 1))
    return times, values


def lobes(positive, negative):
    """A half-wave that swings to +positive, then to -negative, in V."""
    return lambda phase: (positive if phase < 0.5 else negative) * math.sin(2 * math.pi * phase)


def one_sided(missing, sign=1, peak=0.1, frequency=SLOW):
    """Rectified sine whose half-wave `missing` (1 or 2) is 0 V throughout, crossings included."""
    lobe = lambda phase: sign * peak * math.sin(math.pi * phase)
    nothing = lambda phase: 0.0
    return halves(nothing, lobe, frequency) if missing == 1 else halves(lobe, nothing, frequency)


def supply(times, mean, swing=100e-6, frequency=SLOW):
    return [mean + swing * math.sin(2 * math.pi * frequency * time) for time in times]


def write_raw(path, times, columns, declared=None):
    """ngspice ASCII raw file of a transient plot. A value may be a string, to plant garbage."""
    names = list(columns)
    kinds = {"vout": "voltage", "isupply": "current"}
    lines = ["Title: synthetic waveform", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {declared or len(times)}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{number}\t{name}\t{kinds[name]}" for number, name in enumerate(names, 1)]
    lines.append("Values:")
    for index, time in enumerate(times):
        row = [time] + [columns[name][index] for name in names]
        lines.append(f" {index}\t" + "\n\t".join(value if isinstance(value, str) else repr(float(value)) for value in row))
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

class Run:
    def __init__(self, code, output):
        self.code = code
        self.output = output
        self.figures = [(match[1], float(match[2])) for match in map(FIGURE.match, output.splitlines()) if match]
        self.errors = [match[1] for match in map(ERROR.match, output.splitlines()) if match]
        self.warnings = [match[1] for match in map(WARNING.match, output.splitlines()) if match]

    def values(self, name):
        return [value for figure, value in self.figures if figure == name]


def settings(mode=1, frequency=SLOW, **more):
    """The settings of a measurement. One given as None is unset, since an earlier step may have set it."""
    chosen = {"measure_mode": mode, "measure_start": 1 / frequency, "measure_period": 1 / frequency}
    chosen.update(("measure_" + key, value) for key, value in more.items())
    lines = [f"set {name} = {value!r}" if isinstance(value, float) else f"set {name} = {value}"
             for name, value in chosen.items() if value is not None]
    return lines + [f"unset {name}" for name, value in chosen.items() if value is None]


class MeasureCase(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="measure_"))
        self.waves = 0

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def wave(self, times, vout=None, isupply=None, declared=None):
        self.waves += 1
        name = f"wave{self.waves}.raw"
        columns = {key: value for key, value in (("vout", vout), ("isupply", isupply)) if value is not None}
        write_raw(self.folder / name, times, columns, declared)
        return name

    def step(self, raw, script, setting_lines):
        return [f"load {raw}", *setting_lines, f"source {script}"]

    def run_deck(self, lines):
        deck = ["*ng_script", ".control", "set num_threads=1", f"set sourcepath = ( {SCRIPTS} )",
                *lines, "quit 0", ".endc", ".end"]
        (self.folder / "deck.sp").write_text("\n".join(deck) + "\n")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=self.folder, capture_output=True, text=True, timeout=60)
        return Run(done.returncode, done.stdout + done.stderr)

    def measure(self, script, times, vout=None, isupply=None, **chosen):
        raw = self.wave(times, vout, isupply)
        return self.run_deck(self.step(raw, script, settings(**chosen)))

    def assertClean(self, run):
        self.assertEqual(run.code, 0, run.output)
        self.assertEqual(run.errors, [], run.output)
        self.assertNotIn("is not available", run.output)

    def assertFails(self, run, script, cause):
        self.assertNotEqual(run.code, 0, run.output)
        self.assertTrue(any(re.search(cause, error) for error in run.errors), run.output)
        printed = {name for name, _ in run.figures} & FIGURES[script]
        self.assertEqual(printed, set(), run.output)


# ----------------------------------------------------------------------------
# Asymmetry
# ----------------------------------------------------------------------------

class Asymmetry(MeasureCase):
    def test_unequal_peaks_in_both_orders(self):
        for mode, sign in ((1, 1), (2, -1)):
            for first, second in ((0.101, 0.0989), (0.0989, 0.101)):
                with self.subTest(mode=mode, first=first):
                    times, vout = rectified([(first, second)] * 3, sign)
                    run = self.measure("asymmetry.ctl", times, vout, mode=mode)
                    self.assertClean(run)
                    self.assertAlmostEqual(run.values(f"peak1_m{mode}_mv")[0], 1000 * first, places=3)
                    self.assertAlmostEqual(run.values(f"peak2_m{mode}_mv")[0], 1000 * second, places=3)
                    self.assertAlmostEqual(run.values(f"asymmetry_m{mode}_pct")[0], 2.101, places=3)

    def test_either_side_of_the_limit(self):
        # 1.990 % and 2.020 %
        for mode, sign in ((1, 1), (2, -1)):
            for peaks, inside in (((0.10099, 0.0990), True), ((0.10101, 0.09899), False)):
                with self.subTest(mode=mode, inside=inside):
                    times, vout = rectified([peaks] * 3, sign)
                    run = self.measure("asymmetry.ctl", times, vout, mode=mode)
                    self.assertClean(run)
                    figure = run.values(f"asymmetry_m{mode}_pct")[0]
                    self.assertEqual(figure < 2, inside, figure)

    def test_window_leaves_out_the_periods_around_it(self):
        times, vout = rectified([(0.15, 0.15), (0.101, 0.0989), (0.15, 0.15)])
        run = self.measure("asymmetry.ctl", times, vout)
        self.assertClean(run)
        self.assertAlmostEqual(run.values("peak1_m1_mv")[0], 101, places=3)
        self.assertAlmostEqual(run.values("peak2_m1_mv")[0], 98.9, places=3)

    def test_greatest_sample_of_a_half_wave(self):
        # a 103 mV spike before and after the sine's peak in each half-wave
        for place in (0.1, 0.4):
            with self.subTest(place=place):
                times, vout = rectified([(0.101, 0.0989)] * 3)
                for half in (0, 1):
                    index = POINTS + half * POINTS // 2 + round(place * POINTS / 2)
                    vout[index] = 0.103
                run = self.measure("asymmetry.ctl", times, vout)
                self.assertClean(run)
                self.assertAlmostEqual(run.values("peak1_m1_mv")[0], 103, places=3)
                self.assertAlmostEqual(run.values("peak2_m1_mv")[0], 103, places=3)
                self.assertAlmostEqual(run.values("asymmetry_m1_pct")[0], 0, places=6)


# ----------------------------------------------------------------------------
# Peak error
# ----------------------------------------------------------------------------

class PeakError(MeasureCase):
    def test_each_half_wave_in_order(self):
        for mode, sign in ((1, 1), (2, -1)):
            for peaks, errors in (((0.0105, 0.0093), (5.0, 7.0)), ((0.0093, 0.0105), (7.0, 5.0))):
                with self.subTest(mode=mode, peaks=peaks):
                    times, vout = rectified([peaks] * 3, sign)
                    run = self.measure("peak_error.ctl", times, vout, mode=mode, ideal=0.01)
                    self.assertClean(run)
                    self.assertEqual(len(run.values("peak_error_pct")), 2)
                    for figure, error in zip(run.values("peak_error_pct"), errors):
                        self.assertAlmostEqual(figure, error, places=4)

    def test_either_side_of_the_limit_at_10_mv(self):
        # 9.9 % and 10.1 %, in both orders
        for mode, sign in ((1, 1), (2, -1)):
            for peaks, sides in (((0.01099, 0.00899), (True, False)), ((0.00899, 0.01099), (False, True))):
                with self.subTest(mode=mode, peaks=peaks):
                    times, vout = rectified([peaks] * 3, sign)
                    run = self.measure("peak_error.ctl", times, vout, mode=mode, ideal=0.01)
                    self.assertClean(run)
                    figures = run.values("peak_error_pct")
                    self.assertEqual([figure < 10 for figure in figures], list(sides), figures)

    def test_either_side_of_the_limit_at_1_mhz(self):
        # 9.5 % and 10.2 % against 100 mV
        for mode, sign in ((1, 1), (2, -1)):
            with self.subTest(mode=mode):
                times, vout = rectified([(0.0905, 0.1102)] * 3, sign, frequency=FAST)
                run = self.measure("peak_error.ctl", times, vout, mode=mode, frequency=FAST, ideal=0.1)
                self.assertClean(run)
                figures = run.values("peak_error_pct")
                self.assertAlmostEqual(figures[0], 9.5, places=4)
                self.assertAlmostEqual(figures[1], 10.2, places=4)

    def test_ideal_peak_that_cannot_serve(self):
        times, vout = rectified([(0.01, 0.01)] * 3)
        for ideal, cause in ((0.0, "not positive"), (-0.01, "not positive"), ("ten", "not a number"),
                             (None, "measure_ideal is not set")):
            with self.subTest(ideal=ideal):
                run = self.measure("peak_error.ctl", times, vout, ideal=ideal)
                self.assertFails(run, "peak_error.ctl", cause)


# ----------------------------------------------------------------------------
# Peak change
# ----------------------------------------------------------------------------

class PeakChange(MeasureCase):
    def change(self, references, peaks):
        """peak_change.ctl after reference.ctl, for each mode given in references and peaks."""
        lines = []
        for mode, reference in references.items():
            times, vout = rectified([reference] * 3, 3 - 2 * mode)
            lines += self.step(self.wave(times, vout), "reference.ctl", settings(mode))
        for mode, fast in peaks.items():
            times, vout = rectified([fast] * 3, 3 - 2 * mode, frequency=FAST)
            lines += self.step(self.wave(times, vout), "peak_change.ctl", settings(mode, FAST))
        return self.run_deck(lines)

    def test_lower_and_higher_than_the_reference(self):
        for peaks, changes in (((0.095, 0.104), (5.0, 4.0)), ((0.104, 0.095), (4.0, 5.0))):
            with self.subTest(peaks=peaks):
                run = self.change({1: (0.1, 0.1)}, {1: peaks})
                self.assertClean(run)
                for figure, change in zip(run.values("peak_change_pct"), changes):
                    self.assertAlmostEqual(figure, change, places=4)

    def test_either_side_of_the_limit(self):
        # 9.406 % and 10.212 %, with unequal references so a swap of half-waves reads 7.5 % and 7.9 %
        for mode in (1, 2):
            with self.subTest(mode=mode):
                run = self.change({mode: (0.101, 0.0989)}, {mode: (0.0915, 0.109)})
                self.assertClean(run)
                self.assertAlmostEqual(run.values(f"reference1_m{mode}_mv")[0], 101, places=3)
                figures = run.values("peak_change_pct")
                self.assertAlmostEqual(figures[0], 100 * 0.0095 / 0.101, places=3)
                self.assertAlmostEqual(figures[1], 100 * 0.0101 / 0.0989, places=3)
                self.assertEqual([figure < 10 for figure in figures], [True, False])

    def test_each_mode_keeps_its_own_reference(self):
        run = self.change({1: (0.1, 0.1), 2: (0.08, 0.08)}, {1: (0.096, 0.096), 2: (0.076, 0.076)})
        self.assertClean(run)
        figures = run.values("peak_change_pct")
        self.assertEqual(len(figures), 4)
        for figure, change in zip(figures, (4.0, 4.0, 5.0, 5.0)):
            self.assertAlmostEqual(figure, change, places=4)

    def test_without_a_reference_of_the_mode(self):
        for references in ({}, {2: (0.1, 0.1)}):
            with self.subTest(references=list(references)):
                run = self.change(references, {1: (0.1, 0.1)})
                self.assertFails(run, "peak_change.ctl", "no reference peaks of mode 1")


# ----------------------------------------------------------------------------
# One half-wave missing or of the wrong sign
# ----------------------------------------------------------------------------

class OneSided(MeasureCase):
    def assertTakenAsZero(self, run, halves_named):
        self.assertClean(run)
        named = [int(re.match(r"half-wave (\d) is not of the sign", warning)[1]) for warning in run.warnings]
        self.assertEqual(named, halves_named, run.output)

    def test_missing_half_wave(self):
        for mode, sign in ((1, 1), (2, -1)):
            for missing in (1, 2):
                times, vout = one_sided(missing, sign)
                with self.subTest(mode=mode, missing=missing, script="asymmetry.ctl"):
                    run = self.measure("asymmetry.ctl", times, vout, mode=mode)
                    self.assertTakenAsZero(run, [missing])
                    self.assertEqual(run.values(f"peak{missing}_m{mode}_mv"), [0.0])
                    self.assertAlmostEqual(run.values(f"asymmetry_m{mode}_pct")[0], 200, places=6)
                with self.subTest(mode=mode, missing=missing, script="peak_error.ctl"):
                    run = self.measure("peak_error.ctl", times, vout, mode=mode, ideal=0.1)
                    self.assertTakenAsZero(run, [missing])
                    figures = run.values("peak_error_pct")
                    self.assertAlmostEqual(figures[missing - 1], 100, places=6)
                    self.assertAlmostEqual(figures[2 - missing], 0, places=6)

    def test_half_wave_of_the_wrong_sign(self):
        # also lifted by a 2 mV offset, which leaves it a peak of 2 mV of the mode's sign
        for mode, sign in ((1, 1), (2, -1)):
            for peaks, wrong in (((-0.1, 0.1), 1), ((0.1, -0.1), 2)):
                for offset in (0.0, 0.002):
                    with self.subTest(mode=mode, wrong=wrong, offset=offset):
                        times, vout = rectified([peaks] * 3, sign)
                        vout = [value + sign * offset for value in vout]
                        run = self.measure("asymmetry.ctl", times, vout, mode=mode)
                        self.assertTakenAsZero(run, [wrong])
                        self.assertEqual(run.values(f"peak{wrong}_m{mode}_mv"), [0.0])
                        self.assertAlmostEqual(run.values(f"asymmetry_m{mode}_pct")[0], 200, places=6)

    def test_either_side_of_the_sign_limit(self):
        # first half-wave swings to +1.01 mV and -1.00 mV, then the other way round
        for mode, sign in ((1, 1), (2, -1)):
            for positive, negative, kept in ((0.00101, 0.00100, True), (0.00100, 0.00101, False)):
                with self.subTest(mode=mode, kept=kept):
                    first = lobes(sign * positive, sign * negative)
                    times, vout = halves(first, lambda phase: sign * 0.1 * math.sin(math.pi * phase))
                    run = self.measure("asymmetry.ctl", times, vout, mode=mode)
                    self.assertTakenAsZero(run, [] if kept else [1])
                    self.assertAlmostEqual(run.values(f"peak1_m{mode}_mv")[0], 1000 * positive if kept else 0, places=3)

    def test_flattened_half_wave(self):
        # the first half-wave holds only a 1 mV tail of the previous one, which
        # decays within 0.2 us of the crossing, so its peak is that tail
        tail = lambda phase: 0.001 * math.exp(-phase / 0.04)
        for mode, sign in ((1, 1), (2, -1)):
            with self.subTest(mode=mode):
                times, vout = halves(lambda phase: sign * tail(phase), lambda phase: sign * 0.1 * math.sin(math.pi * phase))
                run = self.measure("asymmetry.ctl", times, vout, mode=mode)
                self.assertTakenAsZero(run, [])
                self.assertAlmostEqual(run.values(f"peak1_m{mode}_mv")[0], 1, places=3)
                self.assertAlmostEqual(run.values(f"asymmetry_m{mode}_pct")[0], 100 * 0.099 / 0.0505, places=3)

    def change(self, mode, reference, fast):
        """peak_change.ctl after reference.ctl in one mode, each run given as (times, vout)."""
        lines = self.step(self.wave(*reference), "reference.ctl", settings(mode))
        lines += self.step(self.wave(*fast), "peak_change.ctl", settings(mode, FAST))
        return self.run_deck(lines)

    def test_missing_half_wave_at_1_mhz(self):
        for mode, sign in ((1, 1), (2, -1)):
            for missing, changes in ((1, (100, 0)), (2, (0, 100))):
                with self.subTest(mode=mode, missing=missing):
                    reference = rectified([(0.1, 0.1)] * 3, sign)
                    run = self.change(mode, reference, one_sided(missing, sign, frequency=FAST))
                    self.assertTakenAsZero(run, [missing])
                    figures = run.values("peak_change_pct")
                    self.assertEqual(len(figures), 2)
                    for figure, change in zip(figures, changes):
                        self.assertAlmostEqual(figure, change, places=6)

    def test_missing_half_wave_in_the_reference(self):
        for mode, sign in ((1, 1), (2, -1)):
            for missing in (1, 2):
                with self.subTest(mode=mode, missing=missing):
                    fast = rectified([(0.1, 0.1)] * 3, sign, frequency=FAST)
                    run = self.change(mode, one_sided(missing, sign), fast)
                    self.assertEqual(run.values(f"reference{missing}_m{mode}_mv"), [0.0])
                    self.assertFails(run, "peak_change.ctl", f"the reference run of mode {mode} has no half-wave {missing}")


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------

class Supply(MeasureCase):
    def test_dc_plus_sine(self):
        times, _ = rectified([(0.1, 0.1)] * 3)
        for start in (1 / SLOW, 1 / SLOW + 0.37 * (1 / SLOW) / POINTS):
            with self.subTest(start=start):
                run = self.measure("supply.ctl", times, isupply=supply(times, 300e-6), start=start)
                self.assertClean(run)
                self.assertAlmostEqual(run.values("supply_ua")[0], 300, places=3)

    def test_ramp_with_window_limits_between_samples(self):
        times, _ = rectified([(0.1, 0.1)] * 3)
        start, period = 10.0123e-6, 1 / SLOW
        current = [200e-6 + 10 * time for time in times]
        run = self.measure("supply.ctl", times, isupply=current, start=start)
        self.assertClean(run)
        self.assertAlmostEqual(run.values("supply_ua")[0], 1e6 * (200e-6 + 10 * (start + period / 2)), places=3)

    def test_either_side_of_the_limit(self):
        times, _ = rectified([(0.1, 0.1)] * 3)
        for mean, inside in ((499.9e-6, True), (500.1e-6, False)):
            with self.subTest(mean=mean):
                run = self.measure("supply.ctl", times, isupply=supply(times, mean))
                self.assertClean(run)
                figure = run.values("supply_ua")[0]
                self.assertAlmostEqual(figure, 1e6 * mean, places=3)
                self.assertEqual(figure < 500, inside)

    def test_current_of_the_wrong_sign(self):
        times, _ = rectified([(0.1, 0.1)] * 3)
        run = self.measure("supply.ctl", times, isupply=supply(times, -300e-6))
        self.assertFails(run, "supply.ctl", "not positive")


# ----------------------------------------------------------------------------
# Waveforms that cannot be measured
# ----------------------------------------------------------------------------

class Faults(MeasureCase):
    def fault(self, script, raw, **chosen):
        lines = []
        if script == "peak_change.ctl":
            times, vout = rectified([(0.1, 0.1)] * 3)
            lines += self.step(self.wave(times, vout), "reference.ctl", settings())
        chosen.setdefault("ideal", 0.1)
        return self.run_deck(lines + self.step(raw, script, settings(**chosen)))

    def columns(self, times, vout):
        return {"vout": vout, "isupply": supply(times, 300e-6)}

    def every_script(self, make, cause, stale=None, **chosen):
        """stale: the cause for peak_change.ctl, where a load that fails leaves the reference plot current."""
        for script in FIGURES:
            with self.subTest(script=script):
                raw = make()
                expected = stale if stale and script == "peak_change.ctl" else cause
                self.assertFails(self.fault(script, raw, **chosen), script, expected)

    def test_missing_file(self):
        self.every_script(lambda: "absent.raw", "no vector time in plot const", STALE)

    def test_waveform_ending_inside_the_window(self):
        times, vout = rectified([(0.1, 0.1)] * 3)
        count = int(1.7 * POINTS)
        self.every_script(lambda: self.wave(times[:count], vout[:count], supply(times, 300e-6)[:count]), "the run ends at")

    def test_file_cut_short(self):
        times, vout = rectified([(0.1, 0.1)] * 3)
        count = int(1.7 * POINTS)
        self.every_script(lambda: self.wave(times[:count], vout[:count], supply(times, 300e-6)[:count],
                                            declared=len(times)), "the run ends at")

    def test_garbled_file(self):
        times, vout = rectified([(0.1, 0.1)] * 3)
        vout[POINTS + 50] = "0.0x7q"
        self.every_script(lambda: self.wave(times, vout, supply(times, 300e-6)), "no vector time in plot const", STALE)

    def test_not_a_number(self):
        times, vout = rectified([(0.1, 0.1)] * 3)
        current = supply(times, 300e-6)
        vout[POINTS + 50] = current[POINTS + 50] = "nan"
        self.every_script(lambda: self.wave(times, vout, current), "not finite")

    def test_infinite_value(self):
        times, vout = rectified([(0.1, 0.1)] * 3)
        current = supply(times, 300e-6)
        vout[POINTS + 50] = current[POINTS + 50] = "inf"
        self.every_script(lambda: self.wave(times, vout, current), "not finite")

    def test_run_starting_after_the_window(self):
        times, vout = rectified([(0.1, 0.1)] * 3)
        self.every_script(lambda: self.wave(times[POINTS + 10:], vout[POINTS + 10:], supply(times, 300e-6)[POINTS + 10:]),
                          "the run starts at")

    def test_unset_window(self):
        times, vout = rectified([(0.1, 0.1)] * 3)
        for name in ("start", "period"):
            with self.subTest(name=name):
                self.every_script(lambda: self.wave(times, vout, supply(times, 300e-6)),
                                  f"measure_{name} is not set", **{name: None})

    def test_window_that_is_not_a_number(self):
        times, vout = rectified([(0.1, 0.1)] * 3)
        self.every_script(lambda: self.wave(times, vout, supply(times, 300e-6)), "not a number", start="soon")

    def test_period_not_positive(self):
        times, vout = rectified([(0.1, 0.1)] * 3)
        self.every_script(lambda: self.wave(times, vout, supply(times, 300e-6)), "not positive", period=-1e-5)

    def test_mode_unset_or_unknown(self):
        times, vout = rectified([(0.1, 0.1)] * 3)
        for mode, cause in ((None, "measure_mode is not set"), (3, "not 1 or 2"), ("high", "not 1 or 2")):
            for script in PEAK_SCRIPTS:
                with self.subTest(mode=mode, script=script):
                    run = self.fault(script, self.wave(times, vout), mode=mode)
                    self.assertFails(run, script, cause)

    def test_too_few_samples(self):
        times, vout = rectified([(0.1, 0.1)] * 3, points=150)
        for script in PEAK_SCRIPTS:
            with self.subTest(script=script):
                self.assertFails(self.fault(script, self.wave(times, vout)), script, "fewer than 100")

    def test_both_half_waves_missing_or_of_the_wrong_sign(self):
        for mode, sign in ((1, 1), (2, -1)):
            for peaks in ((0.0, 0.0), (0.0, -0.1), (-0.1, 0.0)):
                times, vout = rectified([peaks] * 3, sign)
                for script in PEAK_SCRIPTS:
                    with self.subTest(mode=mode, peaks=peaks, script=script):
                        run = self.fault(script, self.wave(times, vout), mode=mode)
                        self.assertFails(run, script, f"half-waves 1 and 2 are not of the sign of mode {mode}")

    def test_swapped_mode(self):
        # the negative case also with a 2 mV offset that lifts it above zero
        for mode, sign, offset in ((1, -1, 0.0), (1, -1, 0.002), (2, 1, 0.0)):
            times, vout = rectified([(0.1, 0.1)] * 3, sign, offset=offset)
            for script in PEAK_SCRIPTS:
                with self.subTest(mode=mode, offset=offset, script=script):
                    run = self.fault(script, self.wave(times, vout), mode=mode)
                    self.assertFails(run, script, f"not of the sign of mode {mode}")


if __name__ == "__main__":
    unittest.main()
