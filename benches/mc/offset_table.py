#!/usr/bin/env python3
# ============================================================================
# offset_table.py : zero-input offset over mismatch, per corner
# ============================================================================
"""Table of the zero bench's offset from the runs that signoff sim leaves.

    python3 benches/mc/offset_table.py FOLDER --samples N [--corners C ...] [--out FILE]

FOLDER holds CORNER/samples (signoff sim --samples N) and CORNER/nominal
(--samples 0) for each corner. Exit 0 when every corner and mode meets its
row, 1 when one misses (the table is written), 2 when an input is missing or
unreadable (nothing is written)."""

import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "taftile.limits.toml"
BENCH = "zero"
MODES = (1, 2)
ROWS = {1: "offset_mode1", 2: "offset_mode2"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
AGREEMENT = 1e-6


class InputError(Exception):
    pass


def figure_name(mode):
    return f"offset_m{mode}_mv"


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def read_limits(path=LIMITS):
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: {error}")
    limits = {}
    for mode in MODES:
        found = [row for row in rows if row.get("name") == ROWS[mode]]
        if len(found) != 1:
            raise InputError(f"{path}: {len(found)} rows named {ROWS[mode]}")
        row = found[0]
        if row.get("figure") != f"{BENCH}.{figure_name(mode)}" or row.get("statistic") != "3sigma":
            raise InputError(f"{path}: {ROWS[mode]} is not the 3sigma row of {BENCH}.{figure_name(mode)}")
        if not all(isinstance(row.get(key), (int, float)) for key in ("min", "max", "samples")):
            raise InputError(f"{path}: {ROWS[mode]} lacks min, max or samples")
        limits[mode] = {"min": float(row["min"]), "max": float(row["max"]),
                        "samples": int(row["samples"]), "corners": list(row.get("corners", []))}
    return limits


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_log(path):
    """Both offsets of one run. Any other printed figure is left alone."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error}")
    wanted = {figure_name(mode): mode for mode in MODES}
    values = {}
    for line in lines:
        text = line.strip()
        if re.match(r"error\b", text, re.IGNORECASE):
            raise InputError(f"{path}: {text}")
        name = re.match(r"\w+", text)
        if not name or name.group(0) not in wanted:
            continue
        found = FIGURE.match(text)
        if not found or not NUMBER.match(found.group(2)):
            raise InputError(f"{path}: unreadable line '{text}'")
        mode = wanted[found.group(1)]
        if mode in values:
            raise InputError(f"{path}: {found.group(1)} printed twice")
        values[mode] = float(found.group(2))
        if not math.isfinite(values[mode]):
            raise InputError(f"{path}: {found.group(1)} is {found.group(2)}")
    for mode in MODES:
        if mode not in values:
            raise InputError(f"{path}: no {figure_name(mode)}")
    return values


def read_samples(folder, corner, count):
    runs = Path(folder) / corner / "samples" / "spec" / BENCH
    if not runs.is_dir():
        raise InputError(f"{runs}: no such folder")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    numbers = sorted(int(found.group(1)) for found in map(pattern.match, (entry.name for entry in runs.iterdir())) if found)
    if numbers != list(range(1, count + 1)):
        missing = sorted(set(range(1, count + 1)) - set(numbers))
        extra = sorted(set(numbers) - set(range(1, count + 1)))
        raise InputError(f"{runs}: {len(numbers)} sample runs for {count} asked"
                         + (f", missing {missing[:10]}" if missing else "") + (f", unexpected {extra[:10]}" if extra else ""))
    logs = [read_log(runs / f"{corner}_sample_{number}" / "run.log") for number in numbers]
    return {mode: [log[mode] for log in logs] for mode in MODES}


def read_nominal(folder, corner):
    return read_log(Path(folder) / corner / "nominal" / "spec" / BENCH / corner / "run.log")


def check_signoff_values(folder, corner, count, summaries):
    """signoff's own mean - 3 sigma and mean + 3 sigma must agree with the runs read here."""
    path = Path(folder) / corner / "samples" / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            entries = list(csv.DictReader(handle))
    except OSError as error:
        raise InputError(f"{path}: {error}")
    where = f"{corner}, 3sigma of {count} samples"
    for mode in MODES:
        try:
            values = sorted(float(entry["value"]) for entry in entries if entry.get("row") == ROWS[mode])
            places = {entry["where"] for entry in entries if entry.get("row") == ROWS[mode]}
        except (KeyError, TypeError, ValueError):
            raise InputError(f"{path}: unreadable entry of {ROWS[mode]}")
        if places != {where} or len(values) != 2:
            raise InputError(f"{path}: {ROWS[mode]} is not given as '{where}' (found {sorted(places)})")
        expected = (summaries[mode].low, summaries[mode].high)
        if any(abs(value - target) > AGREEMENT * max(1.0, abs(target)) for value, target in zip(values, expected)):
            raise InputError(f"{path}: {ROWS[mode]} gives {values}, the runs give {list(expected)}")


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

class Summary:
    """Mean, sample sigma (n - 1, as signoff uses) and worst sample of one set of offsets."""

    def __init__(self, values, limit):
        if len(values) < 2:
            raise InputError(f"{len(values)} samples give no sigma")
        self.count = len(values)
        self.mean = statistics.fmean(values)
        self.sigma = statistics.stdev(values)
        self.worst_index = max(range(self.count), key=lambda index: (abs(values[index]), -index))
        self.worst = values[self.worst_index]
        self.worst_sample = self.worst_index + 1
        self.high = self.mean + 3 * self.sigma
        self.low = self.mean - 3 * self.sigma
        self.margin = min(limit["max"] - self.high, self.low - limit["min"])
        self.met = self.margin >= 0


def least_margin(entries):
    """The (corner, mode) of least margin. Ties go to the earlier entry."""
    keys = list(entries)
    return min(keys, key=lambda key: (entries[key].margin, keys.index(key)))


def sigma_scatter(count):
    return 1 / math.sqrt(2 * (count - 1))


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def number(value, places=3):
    return f"{value:+.{places}f}"


def render(folder, count, corners, limits, results):
    ci_count = limits[1]["samples"]
    full = {(corner, mode): results[corner]["all"][mode] for corner in corners for mode in MODES}
    worst = least_margin(full)
    verdict = "met" if all(summary.met for summary in full.values()) else "missed"
    bounds = f"{limits[1]['min']:g} mV to {limits[1]['max']:+g} mV"

    lines = ["# Offset of otra_rect at zero input over mismatch", "",
             f"Generated by benches/mc/offset_table.py from {folder}. Do not edit.", "",
             "## 1. Offset", "",
             f"Table 1 gives VO minus VREF at IIN = 0 over {count} mismatch samples (seeds 1 to {count}) on the "
             f"schematic. Rows {ROWS[1]} and {ROWS[2]} hold mean - 3 sigma and mean + 3 sigma within {bounds}, "
             "and the margin is the smaller distance to those limits. The worst sample is the one of largest "
             "magnitude. All figures are in mV.", "",
             "| Corner | Mode | Samples | Mean | Sigma | Worst sample | Sample | Mean - 3 sigma | Mean + 3 sigma | Margin | Status |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for mode in MODES:
            summary = full[(corner, mode)]
            lines.append(f"| {corner} | {mode} | {summary.count} | {number(summary.mean)} | {summary.sigma:.3f} | "
                         f"{number(summary.worst)} | {summary.worst_sample} | {number(summary.low)} | "
                         f"{number(summary.high)} | {number(summary.margin)} | {'met' if summary.met else 'missed'} |")
    summary = full[worst]
    lines += ["", f"The least margin is {number(summary.margin)} mV, at {worst[0]} in mode {worst[1]}, "
              f"so the offset rows are {verdict} at {count} samples.", ""]

    lines += ["## 2. Systematic part and spread", "",
              "Table 2 splits the offset into its systematic part, given by the run without mismatch "
              "(signoff sim --samples 0) and by the mean of the samples, and its spread.", "",
              "| Corner | Mode | Without mismatch | Mean | Mean minus run without mismatch | Sigma | 3 sigma |",
              "|---|---|---|---|---|---|---|"]
    for corner in corners:
        for mode in MODES:
            summary = full[(corner, mode)]
            nominal = results[corner]["nominal"][mode]
            lines.append(f"| {corner} | {mode} | {number(nominal)} | {number(summary.mean)} | "
                         f"{number(summary.mean - nominal)} | {summary.sigma:.3f} | {3 * summary.sigma:.3f} |")
    lines.append("")

    lines += [f"## 3. Margin at {ci_count} samples", ""]
    if count < ci_count:
        lines += [f"Only {count} samples were run, so the figures of the first {ci_count} samples, which CI "
                  "judges, are not given.", ""]
    else:
        lines += [f"CI judges the rows on {ci_count} samples. Table 3 sets the margin at {count} samples beside "
                  f"the figures of the first {ci_count}. A sigma from n samples scatters by about "
                  f"1/sqrt(2(n - 1)), which is {100 * sigma_scatter(ci_count):.0f} % at {ci_count} and "
                  f"{100 * sigma_scatter(count):.0f} % at {count}.", "",
                  f"| Corner | Mode | Margin at {count} | Mean at {ci_count} | Sigma at {ci_count} | "
                  f"Mean - 3 sigma at {ci_count} | Mean + 3 sigma at {ci_count} | Margin at {ci_count} | Status at {ci_count} |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for corner in corners:
            for mode in MODES:
                summary = full[(corner, mode)]
                first = results[corner]["first"][mode]
                lines.append(f"| {corner} | {mode} | {number(summary.margin)} | {number(first.mean)} | "
                             f"{first.sigma:.3f} | {number(first.low)} | {number(first.high)} | "
                             f"{number(first.margin)} | {'met' if first.met else 'missed'} |")
        lines.append("")
    return "\n".join(lines), verdict == "met"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def collect(folder, count, corners, limits):
    ci_count = limits[1]["samples"]
    results = {}
    for corner in corners:
        samples = read_samples(folder, corner, count)
        every = {mode: Summary(samples[mode], limits[mode]) for mode in MODES}
        check_signoff_values(folder, corner, count, every)
        results[corner] = {
            "all": every,
            "first": {mode: Summary(samples[mode][:ci_count], limits[mode]) for mode in MODES} if count >= ci_count else None,
            "nominal": read_nominal(folder, corner),
        }
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description="offset of the zero bench over mismatch")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    options = parser.parse_args(arguments)

    if options.out:
        options.out.unlink(missing_ok=True)
    try:
        if options.samples < 2:
            raise InputError(f"--samples {options.samples}: at least 2 are needed for a sigma")
        limits = read_limits(options.limits)
        if limits[1]["samples"] != limits[2]["samples"] or limits[1]["min"] != limits[2]["min"] or limits[1]["max"] != limits[2]["max"]:
            raise InputError(f"{options.limits}: {ROWS[1]} and {ROWS[2]} differ in limits or samples")
        corners = options.corners or limits[1]["corners"]
        if not corners:
            raise InputError("no corners given")
        results = collect(options.folder, options.samples, corners, limits)
    except InputError as error:
        print(f"offset_table: error: {error}", file=sys.stderr)
        return 2

    text, met = render(options.folder, options.samples, corners, limits, results)
    print(text, end="")
    if options.out:
        options.out.parent.mkdir(parents=True, exist_ok=True)
        options.out.write_text(text)
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
