#!/usr/bin/env python3
# ============================================================================
# noise_checks.py : second calculations behind the noise bench
# ============================================================================
"""Checks the noise bench at one corner against two other calculations,
outside CI.

    python3 benches/study/noise_checks.py [CORNER]

It runs the noise bench through signoff sim on the schematic (default
ss_hot) and then

  pair       compares the channel lines of MA and MB, referred to the input,
             with sqrt(4kT (gA + gB) B) from the sizing table and from the
             conductances at the bench's operating point, in each mode;
  transient  puts a white trnoise current of the mode 1 figure's density at
             IIN, runs the bench's circuit in the time domain and compares
             the rms of VO - VREF from 1 kHz to 1 MHz with the output noise
             of the counted lines.

Each ratio must lie within the bounds below, which a factor of 2 (or its
square root) in either calculation breaks. Exit 1 otherwise.

ngspice-45 draws trnoise afresh on every start, and none of rndseed,
.option seed and setseed made it repeat when tried. The transient ratio
therefore moves by a few percent from run to run, about 3 % rms for the
400 bins of the record."""

import math
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "measure"))
import noise_lines  # noqa: E402

BOLTZMANN = 1.380649e-23
BAND = noise_lines.BAND
PAIR_BOUNDS = (0.8, 1.25)
TRANSIENT_BOUNDS = (0.85, 1.18)
PAIR = re.compile(r"xdut\.xpair\.x[ab]\d+$")
DEVICE = "msky130_fd_pr__nfet_g5v0d10v5"

# Transient: trnoise sample time, settling and record
STEP = 50e-9
SETTLE = 20e-6
RECORD = 400e-6


# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------

def bench(corner, out):
    command = ["signoff", "sim", "signoff/taftile.toml", "noise", "--schematic", "--corner", corner, "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout.strip())
    folders = list(out.glob(f"spec/noise/{corner}"))
    if done.returncode != 0 or len(folders) != 1 or not (folders[0] / "post.log").is_file():
        sys.exit(f"signoff sim failed:\n{done.stdout}\n{done.stderr}")
    return folders[0]


def tables(folder):
    names, transfer_names, outputs = noise_lines.read_log(folder / "run.log")
    expected = noise_lines.expected_devices(folder)
    result = {}
    for mode in noise_lines.MODES:
        table = noise_lines.read_raw(folder / names[mode])
        vectors = noise_lines.read_raw(folder / transfer_names[mode])
        _, effective, _ = noise_lines.transfers(vectors, mode)
        blocks, _, _, _, voided, _ = noise_lines.judge(table, expected, mode)
        if voided:
            sys.exit(f"mode {mode}: the bench figure is void")
        result[mode] = (table, vectors, effective, math.sqrt(sum(blocks.values())))
    return result


# ----------------------------------------------------------------------------
# MA and MB
# ----------------------------------------------------------------------------

def sizing_conductance(corner):
    pairs = tomllib.loads((ROOT / "sizing" / "mos_resistor.toml").read_text())["pair"]
    pair = next(pair for pair in pairs if pair["cell"] == "mos_resistor")
    entry = next(entry for entry in pair["corner"] if entry["name"] == corner)
    setting = next(setting for setting in entry["setting"] if setting["ohms"] == 1000)
    conductance = 1 / setting["r_servo"]
    return (setting["ga_over_g"] + setting["gb_over_g"]) * conductance, entry["temp"] + 273.15


def channel_lines(table):
    """Channel and flicker output noise (V2) of MA and MB."""
    channel = flicker = 0.0
    for name, values in table.items():
        found = re.match(r"onoise_total\.m\.(xdut\.xpair\.x[ab]\d+)\.\S+\.(id|1overf)$", name)
        if found and PAIR.match(found.group(1)):
            if found.group(2) == "id":
                channel += values[0] ** 2
            else:
                flicker += values[0] ** 2
    return channel, flicker


# ----------------------------------------------------------------------------
# Transient with trnoise
# ----------------------------------------------------------------------------

def transient_deck(folder, amplitude):
    text = (folder / "run.sp").read_text()
    gds = " + ".join(f"@m.xdut.xpair.x{side}{unit}.{DEVICE}[gds]" for side in "ab" for unit in range(1, 5))
    control = f"""itrnoise vref iin dc 0 trnoise({amplitude:.6e} {STEP:.3e} 0 0)
.control
set num_threads=1
set filetype=ascii
op
alter vva_dut dc = v(va)
alter vvb_dut dc = v(vb)
let mode_high = v(mode)
set mode_high = "$&mode_high"
foreach mode 1 2
  if $mode = 2
    alter vmode dc=0
  end
  op
  let pair = {gds}
  echo "pair_gds_m{{$mode}} = $&pair"
end
alter vmode dc = $mode_high
save v(vo) v(vref)
tran {STEP:.3e} {SETTLE + RECORD:.6e} 0 {STEP:.3e}
let vout = v(vo) - v(vref)
write transient.raw vout
echo "transient written"
.endc
"""
    return re.sub(r"(?ms)^\.control$.*?^\.endc$\n", control, text, count=1)


def transient(folder, amplitude):
    with tempfile.TemporaryDirectory(prefix="noise_checks_") as place:
        place = Path(place)
        shutil.copy(folder / "cells.spice", place)
        shutil.copy(folder.parents[2] / "spice" / ".spiceinit", place)
        (place / "run.sp").write_text(transient_deck(folder, amplitude))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True)
        log = done.stdout + done.stderr
        if done.returncode != 0 or "transient written" not in log:
            sys.exit(f"transient run failed:\n{log[-3000:]}")
        conductances = {int(found[1]): float(found[2]) for found in re.finditer(r"pair_gds_m(\d) = (\S+)", log)}
        vectors = noise_lines.read_raw(place / "transient.raw")
    return vectors["time"], vectors["vout"], conductances


def band_rms(times, values):
    """rms of a waveform from 1 kHz to 1 MHz, and the width of the bins it sums."""
    grid = numpy.arange(SETTLE, SETTLE + RECORD, STEP)
    samples = numpy.interp(grid, numpy.asarray(times), numpy.asarray(values))
    samples = samples - numpy.polyval(numpy.polyfit(grid, samples, 1), grid)
    window = numpy.hanning(len(samples))
    spectrum = numpy.fft.rfft(samples * window)
    power = 2 * numpy.abs(spectrum) ** 2 / (len(samples) ** 2 * numpy.mean(window ** 2))
    frequencies = numpy.fft.rfftfreq(len(samples), STEP)
    chosen = (frequencies >= BAND[0]) & (frequencies <= BAND[1])
    return math.sqrt(float(numpy.sum(power[chosen]))), int(numpy.count_nonzero(chosen)) / RECORD


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def verdict(ratio, bounds):
    return "within" if bounds[0] <= ratio <= bounds[1] else "OUTSIDE"


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "ss_hot"
    out = ROOT / "build" / "study" / "noise_checks"
    folder = bench(corner, out)
    result = tables(folder)
    width = BAND[1] - BAND[0]
    failed = False

    # trnoise at the mode 1 figure's density
    _, _, referral, output = result[1]
    figure = output / referral
    amplitude = math.sqrt(figure ** 2 / width / (2 * STEP))
    times, values, conductances = transient(folder, amplitude)

    print(f"\nMA and MB at {corner}, channel lines against sqrt(4kT (gA + gB) B), referred to the input")
    table_sum, kelvin = sizing_conductance(corner)
    for mode in noise_lines.MODES:
        table, _, effective, _ = result[mode]
        channel, flicker = channel_lines(table)
        line = math.sqrt(channel) / effective
        for label, conductance in (("sizing table", table_sum), ("operating point", conductances.get(mode, math.nan))):
            expected = math.sqrt(4 * BOLTZMANN * kelvin * conductance * width)
            ratio = line / expected
            failed |= verdict(ratio, PAIR_BOUNDS) != "within"
            print(f"  mode {mode}, {label:<15} gA + gB {conductance * 1e3:6.3f} mS  4kT line {expected * 1e9:6.3f} nA"
                  f"  channel lines {line * 1e9:6.3f} nA  ratio {ratio:5.3f}  {verdict(ratio, PAIR_BOUNDS)} {PAIR_BOUNDS}")
        print(f"  mode {mode}, flicker lines of MA and MB {math.sqrt(flicker) / effective * 1e9:6.3f} nA")

    measured, covered = band_rms(times, values)
    expected = output * math.sqrt(covered / width)
    ratio = measured / expected
    failed |= verdict(ratio, TRANSIENT_BOUNDS) != "within"
    print(f"\nTransient at {corner}, mode 1: white trnoise of {figure * 1e9:.3f} nA over the band at IIN "
          f"({amplitude * 1e9:.2f} nA rms a {STEP * 1e9:.0f} ns sample)")
    print(f"  VO - VREF from 1 kHz to 1 MHz: transient {measured * 1e6:.3f} uV, counted lines {expected * 1e6:.3f} uV, "
          f"ratio {ratio:.3f}  {verdict(ratio, TRANSIENT_BOUNDS)} {TRANSIENT_BOUNDS}")
    print(f"  referred by {referral:.1f} Ohm: transient {measured / referral * 1e9:.3f} nA, inoise_na {figure * 1e9:.3f} nA")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
