#!/usr/bin/env python3
# ============================================================================
# passive_crossing.py : wiring at one passive corner, devices at another
# ============================================================================
# Outside CI. signoff sim sets the kit's passive corner with the transistor
# corner and gives the extracted wiring at its nominal values, so this study
# copies a finished run folder of signoff sim, scales every wiring resistor
# (Rw) and capacitor (Cw) of the DUT, and runs the deck again:
#
#     python3 benches/study/passive_crossing.py RUN_FOLDER OUT_FOLDER low|high
#
# ngspice reads the kit's models right only in its hsa compatibility mode,
# which signoff sets in the .spiceinit of its spice folder (three levels
# above a run folder); that file is copied beside the new deck, and a run
# folder without it is refused.
#
# The kit's rescap corners move metal sheet resistance by 11.2 % (met1,
# met2) to 13.4 % (met3, met4) and local interconnect by 14.9 %, and give no
# corner for wiring capacitance, so both are scaled by 15 % here.

import re
import shutil
import subprocess
import sys
from pathlib import Path

SCALE = {"low": 0.85, "high": 1.15}
RESCAP = {"low": "res_low__cap_low", "high": "res_high__cap_high"}


class Failure(Exception):
    pass


def scale_netlist(text, factor):
    """The netlist with every Rw and Cw value scaled, and the count of each."""
    lines, counts = [], {"R": 0, "C": 0}
    for line in text.splitlines():
        fields = line.split()
        if fields and re.match(r"[RC]w\d+$", fields[0]):
            if len(fields) != 4:
                raise Failure(f"unreadable wiring element '{line}'")
            try:
                value = float(fields[3])
            except ValueError:
                raise Failure(f"unreadable value in '{line}'")
            counts[fields[0][0]] += 1
            line = f"{fields[0]} {fields[1]} {fields[2]} {value * factor:.6g}"
        lines.append(line)
    if not counts["R"] or not counts["C"]:
        raise Failure("the netlist holds no Rw or no Cw line, so it is no rc extraction")
    return "\n".join(lines) + "\n", counts


def retarget_deck(text, corner):
    found = re.findall(r"rescap/(res_\w+?__cap_\w+?)(__lin)?\.spice", text)
    if not found:
        raise Failure("the deck includes no rescap corner of the kit")
    return re.sub(r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice",
                  lambda match: f"rescap/{RESCAP[corner]}{match.group(1) or ''}.spice", text)


def main(argv):
    if len(argv) != 3 or argv[2] not in SCALE:
        print(__doc__ or "usage: passive_crossing.py RUN_FOLDER OUT_FOLDER low|high", file=sys.stderr)
        return 2
    run, out, corner = Path(argv[0]), Path(argv[1]), argv[2]
    try:
        for name in ("run.sp", "cells.spice"):
            if not (run / name).is_file():
                raise Failure(f"no {name} in {run}")
        spiceinit = run.resolve().parents[2] / "spice" / ".spiceinit"
        if not spiceinit.is_file() or "ngbehavior=hsa" not in spiceinit.read_text(errors="replace"):
            raise Failure(f"no .spiceinit with ngbehavior=hsa in {spiceinit.parent}, the spice folder of the signoff run")
        cells, counts = scale_netlist((run / "cells.spice").read_text(), SCALE[corner])
        deck = retarget_deck((run / "run.sp").read_text(), corner)
    except Failure as failure:
        print(f"passive_crossing: {failure}", file=sys.stderr)
        return 1
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    (out / "cells.spice").write_text(cells)
    shutil.copy(spiceinit, out / ".spiceinit")
    (out / "run.sp").write_text(deck)
    print(f"passive_crossing: {counts['R']} Rw and {counts['C']} Cw scaled by {SCALE[corner]}, rescap {RESCAP[corner]}")
    log = out / "run.log"
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=handle, stderr=subprocess.STDOUT).returncode
    for line in log.read_text(errors="replace").splitlines():
        if re.match(r"\s*[a-z0-9_]+\s*=\s*\S+", line) and "measure" not in line:
            print(line.strip())
    if status != 0:
        print(f"passive_crossing: ngspice exit code {status}, log in {log}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
