#!/usr/bin/env python3
# ----------------------------------------------------------------------------
#  report.py    figures of the routed block from its flow log
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pcells.textfile import read_text  # noqa: E402


class ReportError(Exception):
    pass


ITERATION = re.compile(r"^\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) (.+) iteration\.$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNAS = re.compile(r"^\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.$")
STEP = re.compile(r"^block: step (\S+)\s+(\d+\.\d) s$")
CELLS = re.compile(r"^block: cells (\S+) (\d+)$")
AREA = re.compile(r"^block: area cells ([\d.]+) um2, with taps ([\d.]+) um2, core ([\d.]+) um2, "
                  r"utilisation ([\d.]+) %$")
TRACKS = re.compile(r"^block: metal3 tracks (\d+) in the core, (\d+) taken by the VDDH rails "
                    r"\(([\d.]+) %\)$")


def read_log(text):
    """Figures of one flow log; a section that is missing or half written fails."""
    figures = {"iterations": [], "steps": [], "cells": {}}
    pending = None
    for line in text.splitlines():
        line = line.rstrip()
        if found := ITERATION.match(line):
            if pending is not None:
                raise ReportError(f"iteration {pending[0]} of the detailed router has no violation count")
            pending = (int(found.group(1)), found.group(2))
        elif found := VIOLATIONS.match(line):
            if pending is None:
                raise ReportError("a violation count outside a detailed-router iteration")
            figures["iterations"].append((*pending, int(found.group(1))))
            pending = None
        elif found := ANTENNAS.match(line):
            figures[f"antenna_{found.group(3)}"] = int(found.group(2))
        elif found := STEP.match(line):
            figures["steps"].append((found.group(1), float(found.group(2))))
        elif found := CELLS.match(line):
            figures["cells"][found.group(1)] = int(found.group(2))
        elif found := AREA.match(line):
            figures["area"] = tuple(float(value) for value in found.groups())
        elif found := TRACKS.match(line):
            figures["tracks"] = (int(found.group(1)), int(found.group(2)), float(found.group(3)))
        elif line.startswith("block: ") and not line.startswith(("block: masters", "block: grid",
                                                                  "block: check_power_grid",
                                                                  "block: cell area", "block: done")):
            raise ReportError(f"can't read the line '{line}'")
    if pending is not None:
        raise ReportError(f"iteration {pending[0]} of the detailed router has no violation count")
    missing = [name for name, present in [
        ("detailed-router iterations", figures["iterations"]),
        ("step times", figures["steps"]),
        ("cell counts", figures["cells"]),
        ("area", "area" in figures),
        ("Metal3 tracks", "tracks" in figures),
        ("antenna net count", "antenna_net" in figures),
        ("antenna pin count", "antenna_pin" in figures),
        ("the end of the flow", "block: done" in text)] if not present]
    if missing:
        raise ReportError("the log has no " + ", no ".join(missing))
    return figures


def report(figures, log_name):
    cells, with_taps, core, utilisation = figures["area"]
    tracks, taken, share = figures["tracks"]
    lines = [f"Routed block crc8_rm, read from {log_name}", "",
             "Cells placed:", ""]
    lines += [f"  {name:<14} {count:5d}" for name, count in sorted(figures["cells"].items())]
    lines += [f"  {'total':<14} {sum(figures['cells'].values()):5d}", "",
              f"  logic cell area       {cells:10.2f} um2",
              f"  with taps             {with_taps:10.2f} um2",
              f"  core area             {core:10.2f} um2",
              f"  core utilisation      {utilisation:10.1f} %",
              f"  Metal3 tracks taken   {taken:4d} of {tracks:4d} ({share:.1f} %) by the VDDH rails",
              f"  antenna violations    {figures['antenna_net']:4d} nets, {figures['antenna_pin']} pins",
              "", "Detailed-router violations at the end of each iteration:", ""]
    lines += [f"  {number:3d} {kind:<14} {count:5d}" for number, kind, count in figures["iterations"]]
    lines += ["", "Time of each flow step:", ""]
    lines += [f"  {name:<16} {seconds:7.1f} s" for name, seconds in figures["steps"]]
    lines.append(f"  {'total':<16} {sum(seconds for _, seconds in figures['steps']):7.1f} s")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the routed block's figures from block/flow.tcl's log.")
    parser.add_argument("--log", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        path = Path(args.log)
        if not path.is_file():
            raise ReportError(f"{args.log}: no such log")
        text = read_text(path, ReportError, "log")
        try:
            figures = read_log(text)
        except ReportError as error:
            raise ReportError(f"{args.log}: {error}") from None
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    text = report(figures, path.name)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
