#!/usr/bin/env python3
# ============================================================================
# test_noise.py : noise line script on synthetic tables and extracted lines
# ============================================================================

import math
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
SCRIPT = ROOT / "benches" / "measure" / "noise_lines.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
KIT_N = "sky130_fd_pr__nfet_g5v0d10v5"
KIT_P = "sky130_fd_pr__pfet_g5v0d10v5"
TRANSRESISTANCE = 1000.0


def limit():
    limits = tomllib.loads((ROOT / "signoff" / "taftile.limits.toml").read_text())
    return next(row["max"] for row in limits["spec"] if row["name"] == "input_noise")


# ----------------------------------------------------------------------------
# Synthetic run folder
# ----------------------------------------------------------------------------

DECK = f"""* synthetic run
.include cells.spice
xdut vdd 0 iin vo vref va_dut vb_dut mode ibias otra_rect
xservo_a_high1 drain_high va source_a_high vref {KIT_N} w=3.75 l=1 nf=1
xreplica1 vb vb vref vref {KIT_N} w=3.75 l=1 nf=1
rshunt iin vref 1g
rload vo vref 100k
cload vo vref 2p
bservo servo_out 0 v = max(0,
+ 4.0)
.control
alter vva_dut dc = v(va)
.endc
.end
"""

CELLS = f"""* synthetic cells
.subckt otra_rect VDD VSS IIN VO VREF VA VB MODE IBIAS
xswn IIN B C MODE MODEB VSS mode_switch_n
xpair VO IN IP VA VB VREF VDD VSS mos_resistor
xotra IP IN VO VREF VDD VSS IBIAS otra
.ends
.subckt mode_switch_n IIN B C MODE MODEB VSS
XA1 B MODE IIN VSS {KIT_N} w=5 l=0.5 nf=1
XC1 MODEB MODE VSS VSS {KIT_N} w=5 l=0.5 nf=1
.ends
.subckt mos_resistor VO IN IP VA VB VREF VDD VSS
XA1 VO VA IN VREF {KIT_N} w=3.75 l=1 nf=1
XB1 VO VB IP VREF {KIT_N} w=3.75 l=1 nf=1
.ends
.subckt otra IP IN VO VREF VDD VSS IBIAS
xsensep VREF IP DAP DBP TAILP VDD otra_sense_pair
.ends
.subckt otra_sense_pair VREF IP DA DB TAIL VDD
XA1 DA VREF TAIL VDD {KIT_P} w=5 l=1 nf=8
.ends
"""

KITS = {
    "xdut.xswn.xa1": KIT_N, "xdut.xswn.xc1": KIT_N,
    "xdut.xpair.xa1": KIT_N, "xdut.xpair.xb1": KIT_N,
    "xdut.xotra.xsensep.xa1": KIT_P,
    "xservo_a_high1": KIT_N, "xreplica1": KIT_N,
}
PRIMITIVES = ("rshunt", "rload")


def lines_for(volts, channel="id"):
    """Signed V2 lines of one device, channel and flicker alike, for volts rms in all."""
    share = volts ** 2 / 2
    return {channel: share, "1overf": share}


def clean_devices(total_na=18.0, mode=1):
    """Devices whose lines add to total_na at the input with a flat 1 kOhm."""
    volts = total_na * 1e-9 * TRANSRESISTANCE
    weights = {"xdut.xotra.xsensep.xa1": 0.5, "xdut.xpair.xa1": 0.2 if mode == 1 else 0.25,
               "xdut.xpair.xb1": 0.1, "xdut.xswn.xa1": 0.05, "rshunt": 0.05,
               "rload": 0.1 if mode == 1 else 0.05}
    devices = {path: lines_for(volts * math.sqrt(weight), "thermal" if path in PRIMITIVES else "id")
               for path, weight in weights.items()}
    devices["xdut.xswn.xc1"] = lines_for(1e-9)
    devices["xservo_a_high1"] = lines_for(0.0)
    devices["xreplica1"] = lines_for(0.0)
    return devices


def root(value):
    """Square root as ngspice prints it, nan for a negative integral."""
    return math.sqrt(value) if value >= 0 else math.nan


def vector_name(path, kits):
    """Total vector of a device as ngspice names it, and its generator separator."""
    if path in kits:
        return f"onoise_total.m.{path}.m{kits[path]}", "."
    prefix, _, element = path.rpartition(".")
    if prefix:
        return f"onoise_total_{element[0]}.{path}", "_"
    return f"onoise_total_{path}", "_"


def table_vectors(devices, drop=(), kits=KITS):
    """noise2 vectors from signed V2 lines; math.nan stands for a model NaN."""
    vectors, grand = {}, 0.0
    for path, lines in devices.items():
        name, separator = vector_name(path, kits)
        signed = sum(lines.values())
        grand += signed
        if path in drop:
            continue
        vectors[name] = root(signed)
        for generator, value in lines.items():
            vectors[name + separator + generator] = root(value)
    vectors["onoise_total"] = root(grand)
    vectors["inoise_total"] = root(grand) / TRANSRESISTANCE
    return vectors


def write_table(path, vectors):
    names = list(vectors)
    text = ["Title: synthetic noise", "Date: none", "Plotname: Integrated Noise", "Flags: real",
            f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    text += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)]
    text.append("Values:")
    for index, name in enumerate(names):
        value = vectors[name]
        shown = value if isinstance(value, str) else ("-nan" if math.isnan(value) else f"{value:.15e}")
        text.append((" 0\t" if index == 0 else "\t") + shown)
    Path(path).write_text("\n".join(text) + "\n\n")


def frequencies(start=1e3, stop=1e6):
    count = round(20 * math.log10(stop / start))
    return [start * 10 ** (index / 20) for index in range(count + 1)]


def write_transfers(path, gain=TRANSRESISTANCE, va=0.1, vb=0.2, band=(1e3, 1e6)):
    """Flat transfers; gain may be a function of frequency."""
    points = frequencies(*band)
    text = ["Title: synthetic transfers", "Date: none", "Plotname: AC Analysis", "Flags: complex",
            "No. Variables: 4", f"No. Points: {len(points)}", "Variables:",
            "\t0\tfrequency\tfrequency grid=3", "\t1\ttransfer_iin\tnotype",
            "\t2\ttransfer_va\tnotype", "\t3\ttransfer_vb\tnotype", "Values:"]
    for index, frequency in enumerate(points):
        value = gain(frequency) if callable(gain) else gain
        text.append(f" {index}\t{frequency:.15e},0.0")
        text += [f"\t{-value:.15e},0.0", f"\t{va:.15e},0.0", f"\t{vb:.15e},0.0", ""]
    Path(path).write_text("\n".join(text) + "\n")


def log_text(outputs=(50.7, -50.9)):
    lines = ["Circuit: * synthetic run", "va_applied = 4.08045", "vb_applied = 3.53127"]
    for mode, output in zip((1, 2), outputs):
        lines += [f"output_m{mode}_mv = {output}",
                  f"noise transfers written: mode {mode}, transfer_m{mode}.raw",
                  f"noise table written: mode {mode}, noise_m{mode}.raw"]
    return "\n".join(lines) + "\n"


class Run:
    def __init__(self, code, output, errors):
        self.code = code
        self.output = output + errors
        self.figures = [(match[1], float(match[2])) for match in map(FIGURE.match, output.splitlines()) if match]

    def values(self, name):
        return [value for figure, value in self.figures if figure == name]


class NoiseCase(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="noise_"))
        (self.folder / "run.sp").write_text(DECK)
        (self.folder / "cells.spice").write_text(CELLS)
        (self.folder / "run.log").write_text(log_text())
        for mode in (1, 2):
            write_table(self.folder / f"noise_m{mode}.raw", table_vectors(clean_devices(mode=mode)))
            write_transfers(self.folder / f"transfer_m{mode}.raw")

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def table(self, mode, devices, drop=(), kits=KITS):
        write_table(self.folder / f"noise_m{mode}.raw", table_vectors(devices, drop, kits))

    def run_script(self):
        environment = dict(os.environ, SIGNOFF_DIR=str(self.folder))
        done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)
        return Run(done.returncode, done.stdout, done.stderr)

    def assertClean(self, run):
        self.assertEqual(run.code, 0, run.output)

    def assertFails(self, run, cause, printed=()):
        self.assertNotEqual(run.code, 0, run.output)
        self.assertRegex(run.output, cause)
        figures = [name for name, _ in run.figures if name.startswith("inoise")]
        self.assertEqual(sorted(figures), sorted(printed), run.output)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

class Figures(NoiseCase):
    def test_each_mode_is_printed(self):
        run = self.run_script()
        self.assertClean(run)
        self.assertEqual(len(run.values("inoise_na")), 2)
        for value in run.values("inoise_na") + run.values("inoise_m1_na") + run.values("inoise_m2_na"):
            self.assertAlmostEqual(value, 18.0, places=3)

    def test_either_side_of_the_limit(self):
        bound = limit()
        for total, inside in ((bound - 0.01, True), (bound + 0.01, False)):
            with self.subTest(total=total):
                self.table(1, clean_devices(total, mode=1))
                run = self.run_script()
                self.assertClean(run)
                value = run.values("inoise_m1_na")[0]
                self.assertAlmostEqual(value, total, places=3)
                self.assertEqual(value <= bound, inside)
                self.assertIn(value, run.values("inoise_na"))

    def test_unequal_modes_in_both_orders(self):
        for first, second in ((19.5, 17.0), (17.0, 19.5)):
            with self.subTest(first=first):
                self.table(1, clean_devices(first, mode=1))
                self.table(2, clean_devices(second, mode=2))
                run = self.run_script()
                self.assertClean(run)
                self.assertAlmostEqual(run.values("inoise_m1_na")[0], first, places=3)
                self.assertAlmostEqual(run.values("inoise_m2_na")[0], second, places=3)
                self.assertEqual(sorted(run.values("inoise_na")), sorted([first, second]))

    def test_source_lines(self):
        # 10 uV through 0.1 and 0.2 V/V into 1 kOhm
        run = self.run_script()
        self.assertClean(run)
        for value in run.values("va_noise_na"):
            self.assertAlmostEqual(value, 1.0, places=3)
        for value in run.values("vb_noise_na"):
            self.assertAlmostEqual(value, 2.0, places=3)

    def test_band_average_of_the_transresistance(self):
        # 1/Z2 = (1 + f/1 MHz)/Z0^2 averages to 1.5005/Z0^2 over the band
        write_transfers(self.folder / "transfer_m1.raw", gain=lambda f: TRANSRESISTANCE / math.sqrt(1 + f / 1e6))
        run = self.run_script()
        self.assertClean(run)
        self.assertAlmostEqual(run.values("inoise_m1_na")[0], 18.0 * math.sqrt(1.5005), places=3)
        self.assertIn(f"{TRANSRESISTANCE / math.sqrt(1.001):.1f} Ohm at 1 kHz", run.output)

    def test_servo_and_replica_are_printed(self):
        run = self.run_script()
        self.assertClean(run)
        self.assertIn("servo, disconnected", run.output)
        self.assertIn("VB replica, disconnected", run.output)


# ----------------------------------------------------------------------------
# Excluded, negative and nan lines
# ----------------------------------------------------------------------------

class Lines(NoiseCase):
    def test_inverter_nan_is_excluded_and_printed(self):
        devices = clean_devices()
        devices["xdut.xswn.xc1"] = {"id": -1e-18, "1overf": 1e-20}
        self.table(1, devices)
        run = self.run_script()
        self.assertClean(run)
        self.assertIn("excluded, outside the signal path: xdut.xswn.xc1 (nan V)", run.output)
        self.assertAlmostEqual(run.values("inoise_m1_na")[0], 18.0, places=3)

    def test_inverter_model_nan_is_excluded(self):
        devices = clean_devices()
        devices["xdut.xswn.xc1"] = {"id": math.nan, "1overf": 1e-20}
        self.table(1, devices)
        run = self.run_script()
        self.assertClean(run)
        self.assertAlmostEqual(run.values("inoise_m1_na")[0], 18.0, places=3)

    def test_negative_switch_line_counts_as_zero(self):
        devices = clean_devices()
        kept = devices["xdut.xswn.xa1"]["1overf"]
        devices["xdut.xswn.xa1"]["id"] = -0.5 * kept
        self.table(1, devices)
        run = self.run_script()
        self.assertClean(run)
        self.assertRegex(run.output, r"negative, counted as zero: xdut\.xswn\.xa1 id, -\d")
        volts = 18e-9 * TRANSRESISTANCE
        expected = math.sqrt(volts ** 2 - devices["xdut.xswn.xa1"]["1overf"]) / TRANSRESISTANCE
        self.assertAlmostEqual(run.values("inoise_m1_na")[0], expected * 1e9, places=3)

    def test_switch_with_negative_total_counts_as_zero(self):
        devices = clean_devices()
        devices["xdut.xswn.xa1"]["id"] = -4 * devices["xdut.xswn.xa1"]["1overf"]
        self.table(1, devices)
        run = self.run_script()
        self.assertClean(run)
        self.assertIn("negative, counted as zero: xdut.xswn.xa1 id", run.output)
        self.assertIn("devices whose total reads nan hold", run.output)

    def test_switch_nan_beside_a_nan_total_voids(self):
        devices = clean_devices()
        devices["xdut.xswn.xa1"]["id"] = math.nan
        self.table(1, devices)
        run = self.run_script()
        self.assertFails(run, r"mode 1: figure void", printed=["inoise_na", "inoise_m2_na"])

    def test_nan_in_the_signal_path_voids(self):
        devices = clean_devices()
        devices["xdut.xpair.xa1"]["id"] = math.nan
        self.table(1, devices)
        run = self.run_script()
        self.assertFails(run, r"mode 1: figure void", printed=["inoise_na", "inoise_m2_na"])
        self.assertIn("nan or negative line in the signal path: xdut.xpair.xa1 id", run.output)

    def test_negative_line_outside_the_switches_voids(self):
        devices = clean_devices()
        devices["xdut.xotra.xsensep.xa1"]["id"] = -1e-18
        self.table(2, devices)
        run = self.run_script()
        self.assertFails(run, r"mode 2: figure void", printed=["inoise_na", "inoise_m1_na"])

    def test_nan_in_the_bench_voids(self):
        devices = clean_devices()
        devices["rload"]["thermal"] = math.nan
        self.table(1, devices)
        run = self.run_script()
        self.assertFails(run, r"mode 1: figure void", printed=["inoise_na", "inoise_m2_na"])


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

class Inputs(NoiseCase):
    def test_missing_device(self):
        self.table(2, clean_devices(mode=2), drop=("xdut.xpair.xb1",))
        self.assertFails(self.run_script(), r"mode 2: no noise lines for xdut\.xpair\.xb1")

    def test_missing_bench_device(self):
        self.table(1, clean_devices(), drop=("xreplica1",))
        self.assertFails(self.run_script(), r"no noise lines for xreplica1")

    def test_device_outside_the_netlist(self):
        devices = clean_devices()
        KITS["xdut.xstray"] = KIT_N
        try:
            devices["xdut.xstray"] = lines_for(1e-9)
            self.table(1, devices)
        finally:
            del KITS["xdut.xstray"]
        self.assertFails(self.run_script(), r"is no device of the netlist")

    def test_totals_that_do_not_add_up(self):
        vectors = table_vectors(clean_devices())
        vectors["onoise_total"] *= 1.01
        write_table(self.folder / "noise_m1.raw", vectors)
        self.assertFails(self.run_script(), r"device totals give")

    def test_missing_log(self):
        (self.folder / "run.log").unlink()
        self.assertFails(self.run_script(), r"no log")

    def test_garbled_logs(self):
        clean = log_text()
        cases = {
            "empty": ("", r"names no noise table"),
            "one mode": ("\n".join(line for line in clean.splitlines() if "mode 2" not in line), r"for mode 2"),
            "unreadable output": (clean.replace("output_m1_mv = 50.7", "output_m1_mv = fifty"), r"unreadable line"),
            "no output": (clean.replace("output_m2_mv = -50.9", ""), r"no output_m2_mv"),
            "twice": (clean + "noise table written: mode 1, noise_m1.raw\n", r"twice"),
            "binary": ("\x00\x01\x02 noise \xff", r"names no noise"),
        }
        for label, (text, cause) in cases.items():
            with self.subTest(label=label):
                (self.folder / "run.log").write_text(text)
                self.assertFails(self.run_script(), cause)

    def test_output_on_the_wrong_side(self):
        (self.folder / "run.log").write_text(log_text(outputs=(50.7, 50.9)))
        self.assertFails(self.run_script(), r"mode 2: VO - VREF is 50.9 mV")

    def test_missing_table(self):
        (self.folder / "noise_m2.raw").unlink()
        self.assertFails(self.run_script(), r"no raw file .*noise_m2\.raw")

    def test_garbled_tables(self):
        vectors = table_vectors(clean_devices())
        name = next(name for name in vectors if name.endswith(".id"))
        cases = {
            "word": dict(vectors, **{name: "abc"}),
        }
        for label, garbled in cases.items():
            with self.subTest(label=label):
                write_table(self.folder / "noise_m1.raw", garbled)
                self.assertFails(self.run_script(), r"unreadable value")
        text = (self.folder / "noise_m1.raw").read_text()
        with self.subTest(label="cut"):
            (self.folder / "noise_m1.raw").write_text(text[: len(text) // 2])
            self.assertFails(self.run_script(), r"noise_m1\.raw")
        with self.subTest(label="not raw"):
            (self.folder / "noise_m1.raw").write_text("nothing here\n")
            self.assertFails(self.run_script(), r"not an ASCII raw file")

    def test_table_without_total(self):
        vectors = table_vectors(clean_devices())
        del vectors["onoise_total"]
        write_table(self.folder / "noise_m1.raw", vectors)
        self.assertFails(self.run_script(), r"no onoise_total")

    def test_transfers_short_of_the_band(self):
        write_transfers(self.folder / "transfer_m2.raw", band=(1e3, 1e5))
        self.assertFails(self.run_script(), r"mode 2: the transfers do not span")

    def test_missing_netlist(self):
        (self.folder / "run.sp").unlink()
        (self.folder / "cells.spice").unlink()
        self.assertFails(self.run_script(), r"no netlist")

    def test_unset_folder(self):
        done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=60,
                              env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
        self.assertNotEqual(done.returncode, 0)
        self.assertNotRegex(done.stdout, r"inoise_na")


# ----------------------------------------------------------------------------
# Extracted run folder
# ----------------------------------------------------------------------------

CUT = ROOT / "tests" / "cases" / "noise" / "otra_rect_cut.spice"
STRAY = "xdut.x1307"

# Places of the cut's devices, from the cells they were drawn in
CUT_BLOCKS = {
    "xdut.x0":   "bias",                   "xdut.x1":   "sense cascodes",
    "xdut.x2":   "sense cascodes",         "xdut.x3":   "MA and MB",
    "xdut.x4":   "diamonds and followers", "xdut.x6":   "sense pairs",
    "xdut.x7":   "core, n mirrors",        "xdut.x8":   "dummies",
    "xdut.x11":  "dummies",                "xdut.x14":  "core, p mirrors",
    "xdut.x16":  "sense pairs",            "xdut.x24":  "amplifier loads",
    "xdut.x27":  "bias",                   "xdut.x37":  "bias",
    "xdut.x53":  "diodes M1 to M4",        "xdut.x90":  "capacitors",
    "xdut.x98":  "MA and MB",              "xdut.x121": "diamonds and followers",
    "xdut.x123": "capacitors",             "xdut.x185": "dummies",
    "xdut.x386": "mode switch",            "xdut.x468": "mode switch",
}
INVERTER = ("xdut.x204", "xdut.x399")
CUT_WIRES = {
    "xdut.rw0": "vb", "xdut.rw1": "vb", "xdut.rw2": "vb", "xdut.rw3": "vb", "xdut.rw4": "vb",
    "xdut.rw83125": "ip", "xdut.rw83127": "ip", "xdut.rw84483": "b",
    "xdut.rw87934": "xotra_tailp", "xdut.rw87935": "xotra_tailp",
}
CUT_KITS = {f"xdut.{name.lower()}": model for name, model in
            re.findall(r"^(X\d+) .*?(sky130_fd_pr__[np]fet_g5v0d10v5)", CUT.read_text(), re.M)}
CUT_KITS.update({"xservo_a_high1": KIT_N, "xreplica1": KIT_N})
BLOCK_LINE = re.compile(r"^  (\S.*?) +(\d+\.\d+) nA$", re.M)
NET_LINE = re.compile(r"^    (\S+) +(\d+\.\d+) nA$", re.M)


def cut_netlist(stray=False, replace=None, add=()):
    """The cut as cells.spice; replace maps the first word of a line to its new line, or None."""
    lines = []
    for line in CUT.read_text().splitlines():
        name = line.split()[0].lower() if line.strip() else ""
        if name == STRAY.partition(".")[2] and not stray:
            continue
        if name == ".ends":
            lines += list(add)
        if replace and name in replace:
            line = replace[name]
        if line is not None:
            lines.append(line)
    return "\n".join(lines) + "\n"


def cut_line(name):
    return next(line for line in CUT.read_text().splitlines() if line.split() and line.split()[0].lower() == name)


def cut_devices():
    """Lines of the cut and the bench, every DUT device with its own power."""
    paths = sorted(CUT_BLOCKS) + list(INVERTER) + sorted(CUT_WIRES)
    devices = {path: lines_for(1e-6 * (index + 1), "thermal" if path in CUT_WIRES else "id")
               for index, path in enumerate(paths)}
    devices["xservo_a_high1"] = lines_for(0.0)
    devices["xreplica1"] = lines_for(0.0)
    devices["rshunt"] = lines_for(1e-7, "thermal")
    devices["rload"] = lines_for(2e-7, "thermal")
    return devices


def power(lines):
    return sum(lines.values())


def input_na(volts_squared):
    return math.sqrt(volts_squared) / TRANSRESISTANCE * 1e9


def printed(output, mode):
    """Block and wired-net figures (nA) printed for one mode."""
    section = output.split(f"noise of mode {mode},")[1].split("noise of mode")[0]
    return ({found[1]: float(found[2]) for found in BLOCK_LINE.finditer(section)},
            {found[1]: float(found[2]) for found in NET_LINE.finditer(section)})


class ExtractedCase(NoiseCase):
    def setUp(self):
        super().setUp()
        (self.folder / "cells.spice").write_text(cut_netlist())
        for mode in (1, 2):
            self.table(mode, cut_devices())

    def table(self, mode, devices, drop=(), kits=CUT_KITS):
        super().table(mode, devices, drop, kits)


# ----------------------------------------------------------------------------
# Placement on the extracted netlist
# ----------------------------------------------------------------------------

class Placement(ExtractedCase):
    def test_the_cut_covers_every_device(self):
        self.assertEqual(set(CUT_KITS) - {"xservo_a_high1", "xreplica1"},
                         set(CUT_BLOCKS) | set(INVERTER) | {STRAY})
        wires = {f"xdut.{name.lower()}" for name in re.findall(r"^(Rw\d+) ", CUT.read_text(), re.M)}
        self.assertEqual(wires, set(CUT_WIRES))

    def test_each_block_rule(self):
        devices = cut_devices()
        run = self.run_script()
        self.assertClean(run)
        expected = {}
        for path, block in list(CUT_BLOCKS.items()) + [(path, "wiring") for path in CUT_WIRES]:
            expected[block] = expected.get(block, 0.0) + power(devices[path])
        expected["servo, disconnected"] = expected["VB replica, disconnected"] = 0.0
        expected["input shunt and clamps"] = power(devices["rshunt"])
        expected["output load"] = power(devices["rload"])
        expected["sum of counted lines"] = sum(expected.values())
        expected["inoise_total of ngspice"] = expected["sum of counted lines"] + sum(power(devices[path]) for path in INVERTER)
        figures = sorted(input_na(value) for value in expected.values() if value)
        self.assertGreater(min(high - low for low, high in zip(figures, figures[1:])), 0.05)
        blocks, _ = printed(run.output, 1)
        self.assertEqual(set(blocks), set(expected))
        for block, value in expected.items():
            with self.subTest(block=block):
                self.assertAlmostEqual(blocks[block], input_na(value), places=2)
        self.assertAlmostEqual(run.values("inoise_m1_na")[0], input_na(expected["sum of counted lines"]), places=3)

    def test_drain_and_source_in_either_order(self):
        # X1 and X2 are cascodes of one side, drain and source the other way round
        devices = {path: {name: 0.0 for name in lines} for path, lines in cut_devices().items()}
        devices["xdut.x1"] = lines_for(3e-6)
        devices["xdut.x2"] = lines_for(4e-6)
        self.table(1, devices)
        run = self.run_script()
        self.assertClean(run)
        blocks, _ = printed(run.output, 1)
        self.assertAlmostEqual(blocks["sense cascodes"], input_na(25e-12), places=3)

    def test_nodes_without_a_piece(self):
        # X16 holds xotra_dbn, X24 xotra_dln twice and Rw0 the port node VB
        devices = {path: {name: 0.0 for name in lines} for path, lines in cut_devices().items()}
        devices["xdut.x16"] = lines_for(3e-6)
        devices["xdut.x24"] = lines_for(4e-6)
        devices["xdut.rw0"] = lines_for(5e-6, "thermal")
        self.table(1, devices)
        run = self.run_script()
        self.assertClean(run)
        blocks, nets = printed(run.output, 1)
        self.assertAlmostEqual(blocks["sense pairs"], 3.0, places=3)
        self.assertAlmostEqual(blocks["amplifier loads"], 4.0, places=3)
        self.assertAlmostEqual(nets["vb"], 5.0, places=3)

    def test_wiring_goes_to_its_net(self):
        devices = cut_devices()
        run = self.run_script()
        self.assertClean(run)
        blocks, nets = printed(run.output, 1)
        expected = {}
        for path, net in CUT_WIRES.items():
            expected[net] = expected.get(net, 0.0) + power(devices[path])
        self.assertEqual(set(nets), set(expected))
        figures = sorted(input_na(value) for value in expected.values())
        self.assertGreater(min(high - low for low, high in zip(figures, figures[1:])), 0.05)
        for net, value in expected.items():
            self.assertAlmostEqual(nets[net], input_na(value), places=2)
        self.assertAlmostEqual(blocks["wiring"], input_na(sum(expected.values())), places=2)

    def test_unequal_nets_in_both_orders(self):
        for vb, ip in ((6.0, 2.0), (2.0, 6.0)):
            with self.subTest(vb=vb):
                devices = cut_devices()
                for path, net in CUT_WIRES.items():
                    devices[path] = lines_for(0.0, "thermal")
                devices["xdut.rw2"] = lines_for(vb * 1e-6, "thermal")
                devices["xdut.rw83127"] = lines_for(ip * 1e-6, "thermal")
                self.table(1, devices)
                run = self.run_script()
                self.assertClean(run)
                blocks, nets = printed(run.output, 1)
                self.assertAlmostEqual(nets["vb"], vb, places=3)
                self.assertAlmostEqual(nets["ip"], ip, places=3)
                self.assertAlmostEqual(blocks["wiring"], math.hypot(vb, ip), places=3)

    def test_inverter_is_excluded(self):
        devices = cut_devices()
        devices["xdut.x399"] = {"id": -1e-18, "1overf": 1e-20}
        self.table(1, devices)
        run = self.run_script()
        self.assertClean(run)
        self.assertIn("excluded, outside the signal path: xdut.x399 (nan V)", run.output)
        self.assertIn("excluded, outside the signal path: xdut.x204 (", run.output)
        counted = sum(power(lines) for path, lines in devices.items() if path not in INVERTER)
        self.assertAlmostEqual(run.values("inoise_m1_na")[0], input_na(counted), places=3)

    def test_negative_switch_line_counts_as_zero(self):
        devices = cut_devices()
        kept = devices["xdut.x386"]["1overf"]
        devices["xdut.x386"]["id"] = -0.5 * kept
        self.table(1, devices)
        run = self.run_script()
        self.assertClean(run)
        self.assertRegex(run.output, r"negative, counted as zero: xdut\.x386 id, -\d")
        blocks, _ = printed(run.output, 1)
        self.assertAlmostEqual(blocks["mode switch"], input_na(kept + power(devices["xdut.x468"])), places=3)
        counted = sum(power(lines) for path, lines in devices.items() if path not in INVERTER) - devices["xdut.x386"]["id"]
        self.assertAlmostEqual(run.values("inoise_m1_na")[0], input_na(counted), places=3)

    def test_negative_line_of_a_wire_voids(self):
        devices = cut_devices()
        devices["xdut.rw84483"]["thermal"] = -1e-18
        self.table(2, devices)
        run = self.run_script()
        self.assertFails(run, r"mode 2: figure void", printed=["inoise_na", "inoise_m1_na"])
        self.assertIn("nan or negative line in the signal path: xdut.rw84483 thermal", run.output)

    def test_missing_wire_line(self):
        self.table(1, cut_devices(), drop=("xdut.rw3",))
        self.assertFails(self.run_script(), r"mode 1: no noise lines for xdut\.rw3$")


# ----------------------------------------------------------------------------
# Lines that cannot be placed
# ----------------------------------------------------------------------------

class Unplaced(ExtractedCase):
    def test_stray_device_of_the_cut(self):
        (self.folder / "cells.spice").write_text(cut_netlist(stray=True))
        devices = dict(cut_devices(), **{STRAY: lines_for(1e-6)})
        for mode in (1, 2):
            self.table(mode, devices)
        run = self.run_script()
        self.assertFails(run, r"cannot place xdut\.x1307, gate on xotra_vcn, drain and source on xotra_dap and vss, fits no block")

    def test_device_that_fits_two_blocks(self):
        line = "X1308 xotra_vcsp__a_1987_17008t3 xotra_vcsp__a_1987_17008t2 xotra_dap__a_1862_17034t38 VDD__label0xt397 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1"
        (self.folder / "cells.spice").write_text(cut_netlist(add=[line]))
        self.assertFails(self.run_script(), r"cannot place xdut\.x1308, .* fits bias and sense cascodes")

    def test_resistors_off_the_wiring(self):
        cases = {
            "two nets": ("Rw90193 VB__label6xn0 VA__label5xt2 12.5", r"cannot place xdut\.rw90193, a resistor from vb to va"),
            "not a wire": ("R1 VB__label6xn0 VB__label6xt0 12.5", r"cannot place xdut\.r1, a resistor from vb to vb"),
        }
        for label, (line, cause) in cases.items():
            with self.subTest(label=label):
                (self.folder / "cells.spice").write_text(cut_netlist(add=[line]))
                self.assertFails(self.run_script(), cause)

    def test_bench_device_outside_the_blocks(self):
        deck = DECK.replace("rload vo vref 100k\n", "rload vo vref 100k\nrextra vo vref 1meg\n")
        (self.folder / "run.sp").write_text(deck)
        self.assertFails(self.run_script(), r"cannot place rextra, a bench device")

    def test_each_unplaced_line_is_named(self):
        lines = [f"Rw{90193 + index} VB__label6xn0 VA__label5xt2 12.5" for index in range(12)]
        (self.folder / "cells.spice").write_text(cut_netlist(stray=True, add=lines))
        run = self.run_script()
        self.assertFails(run, r"cannot place xdut\.x1307")
        self.assertEqual(len(re.findall(r"^noise_lines: cannot place", run.output, re.M)), 10)
        self.assertIn("noise_lines: and 3 more", run.output)


# ----------------------------------------------------------------------------
# Garbled and missing netlists
# ----------------------------------------------------------------------------

class Netlists(ExtractedCase):
    def test_garbled_lines(self):
        fields = cut_line("x6").split()
        cases = {
            "device without two nodes": (dict(replace={"x6": " ".join(fields[:3] + fields[5:])}), r"unreadable line 'x6 "),
            "device without its model": (dict(replace={"x6": " ".join(fields[:5])}), r"xdut\.x6 is an instance of vdd__label0xt176"),
            "resistor without a node": (dict(replace={"rw2": "Rw2 VB__label6xn0 740.323"}), r"unreadable line 'rw2 "),
            "node without a net": (dict(replace={"x8": cut_line("x8").replace("VSS__label1xt577", "__label1xt577")}),
                                   r"node __label1xt577 of xdut\.x8 names no net"),
            "no .ends": (dict(replace={".ends": None}), r"a subcircuit has no \.ends"),
            "stray .ends": (dict(add=[".ends otra_rect"]), r"\.ends outside a subcircuit"),
        }
        for label, (change, cause) in cases.items():
            with self.subTest(label=label):
                (self.folder / "cells.spice").write_text(cut_netlist(**change))
                self.assertFails(self.run_script(), cause)

    def test_missing_cells(self):
        for label, text in (("removed", None), ("empty", ""), ("binary", "\x00\x01\x02 otra_rect \xff\n")):
            with self.subTest(label=label):
                path = self.folder / "cells.spice"
                if text is None:
                    path.unlink(missing_ok=True)
                else:
                    path.write_text(text)
                self.assertFails(self.run_script(), r"no netlist of the run defines the subcircuit of xdut")

    def test_missing_deck(self):
        (self.folder / "run.sp").unlink()
        self.assertFails(self.run_script(), r"no noisy device of xdut")

if __name__ == "__main__":
    unittest.main()
