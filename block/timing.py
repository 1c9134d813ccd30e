#!/usr/bin/env python3
# ----------------------------------------------------------------------------
#  timing.py    routed block timing and a table lookup
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import config                                            # noqa: E402
from char.datasheet import bilinear, delay_units                   # noqa: E402
from char.libread import LibertyError, index, read, table          # noqa: E402
from pcells.textfile import read_text                               # noqa: E402

CORNERS = ("tt", "wcs", "bcf")
LOOKUP_CORNER = "wcs"

# The lookup reads the table at STA's own input slew and effective load, so
# the two figures differ only by the five printed digits of slew, load and
# delay (under 0.1 ps with slopes below 10 ns/pF). 1 ps is far below the
# gap between a cell_rise and a cell_fall value and below 1 % of any arc on
# the path. The arc shown in the report is checked to be one where a factor
# of 2 or a swapped edge or sense would miss it.
TOLERANCE_NS = 0.001

EDGES = {"^": "rise", "v": "fall"}


class TimingError(RuntimeError):
    pass


# ============================================================================
#  Liberty tables
# ============================================================================

@dataclass
class Table:
    slews: list
    loads: list
    rows: list

    def lookup(self, slew, load):
        """Bilinear value at slew and load, extrapolated linearly past the grid as STA does."""
        return bilinear(self.slews, self.loads, self.rows, slew, load, extrapolate=True)


def delay_table(library, group):
    """A cell_rise or cell_fall group as a Table in ns and pF."""
    template = library.find("lu_table_template", group.names[0]) if group.names else []
    if len(template) != 1:
        raise LibertyError(f"{group.kind}: no single template {group.names}")
    variables = (template[0].attributes.get("variable_1"), template[0].attributes.get("variable_2"))
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise LibertyError(f"{group.kind}: template {group.names[0]} has axes {variables}")
    # a table without its own index takes the template's
    try:
        slews, loads = [index(group if f"index_{number}" in group.attributes else template[0], number)
                        for number in (1, 2)]
        rows = table(group)
    except ValueError as error:
        raise LibertyError(f"{group.kind}: {error}") from None
    if len(slews) < 2 or len(loads) < 2:
        raise LibertyError(f"{group.kind}: an axis has fewer than two points")
    for axis in (slews, loads):
        if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise LibertyError(f"{group.kind}: index {axis} does not rise")
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{group.kind}: values are not {len(slews)} x {len(loads)}")
    time, load = units(library)
    return Table([value * time for value in slews], [value * load for value in loads],
                 [[value * time for value in row] for row in rows])


def units(library):
    """ns per time unit and pF per load unit."""
    seconds, farads = delay_units(library)
    return seconds * 1e9, farads * 1e12


@dataclass
class Arc:
    cell: str
    related: str
    pin: str
    in_edge: str
    out_edge: str
    timings: list
    wrong_sense: list

    def value(self, library, slew, load, edge=None, timings=None):
        """Largest delay of the matching timing groups, as STA takes the worst of the when cases."""
        kind = f"cell_{edge or self.out_edge}"
        values = [delay_table(library, timing.one(kind)).lookup(slew, load)
                  for timing in (timings or self.timings)]
        return max(values)


def cell_arc(library, cell, related, pin, in_edge, out_edge):
    """Combinational timing groups of one arc for one pair of edges, or None for another kind of arc."""
    found = library.find("cell", cell)
    if len(found) != 1:
        raise LibertyError(f"no single cell {cell}")
    pins = found[0].find("pin", pin)
    if len(pins) != 1:
        raise LibertyError(f"cell {cell} has no single pin {pin}")
    timings = [timing for timing in pins[0].find("timing")
               if timing.attributes.get("related_pin") == related]
    if not timings:
        raise LibertyError(f"cell {cell} has no arc {related} to {pin}")
    if any(timing.attributes.get("timing_type", "combinational") != "combinational"
           for timing in timings):
        return None
    same = in_edge == out_edge
    wanted = {"positive_unate" if same else "negative_unate", "non_unate"}
    other = {"negative_unate" if same else "positive_unate"}
    matching = [timing for timing in timings if timing.attributes.get("timing_sense") in wanted]
    if not matching:
        raise LibertyError(f"cell {cell} has no {related} {in_edge} to {pin} {out_edge} arc")
    wrong = [timing for timing in timings if timing.attributes.get("timing_sense") in other]
    return Arc(cell, related, pin, in_edge, out_edge, matching, wrong)


# ============================================================================
#  STA report
# ============================================================================

LABEL = re.compile(r"^sta: (\S+)(?: (.*))?$")
NUMBER = r"-?\d+\.\d+"
PATH_PIN = re.compile(rf"^\s*((?:{NUMBER}\s+){{2,3}}{NUMBER})\s+([\^v])\s+(\S+)\s+\((\S+)\)$")
PATH_OTHER = re.compile(rf"^(|(Startpoint|Endpoint|Path Group|Path Type): .*|\s*Cap\s+Slew\s+Delay\s+Time"
                        rf"\s+Description|-+|\s*(?:{NUMBER}\s+){{1,2}}(clock \S+ \((rise|fall) edge\)"
                        rf"|clock source latency|clock network delay \(\w+\)|[\^v] input external delay))$")


@dataclass
class PathPin:
    name: str
    cell: str
    edge: str
    slew: float
    delay: float
    cap: float = None


@dataclass
class Report:
    corner: str
    period: float
    liberty: str = ""
    setup: list = field(default_factory=list)
    hold: list = field(default_factory=list)
    register_to_register: list = field(default_factory=list)
    sta_worst: dict = field(default_factory=dict)
    critical: str = ""
    critical_slack: float = None
    path: list = field(default_factory=list)
    delay_calculations: list = field(default_factory=list)


def worst(ends, what):
    """The path end of least slack."""
    if not ends:
        raise TimingError(f"no {what} path end in the report")
    return min(ends, key=lambda end: end[-1])


def _number(text, line):
    try:
        return float(text)
    except ValueError:
        raise TimingError(f"unreadable number in {line!r}") from None


def parse_report(text):
    """The labelled figures and the critical path of one sta.tcl report."""
    lines = text.splitlines()
    if "sta: done" not in lines:
        raise TimingError("the report does not end with 'sta: done'")
    values = {}
    ends = {"setup_end": [], "hold_end": [], "register_to_register_end": []}
    calculations = []
    inside, path_lines = False, []
    for line in lines:
        if line == "sta: critical_path begin":
            inside = True
            continue
        if line == "sta: critical_path end":
            inside = False
            continue
        if inside:
            path_lines.append(line)
            continue
        match = LABEL.match(line)
        if not match:
            raise TimingError(f"unparsed line {line!r}")
        label, rest = match[1], (match[2] or "").split()
        if label in ends:
            if len(rest) != 3:
                raise TimingError(f"unparsed line {line!r}")
            ends[label].append((rest[0], rest[1], _number(rest[2], line)))
        elif label == "delay_calculation":
            if len(rest) != 9 or rest[5] != "effective_load" or rest[7] != "delay" \
                    or rest[3] not in EDGES or rest[4] not in EDGES:
                raise TimingError(f"unparsed line {line!r}")
            calculations.append((rest[0], rest[1], rest[2], EDGES[rest[3]], EDGES[rest[4]],
                                 _number(rest[6], line), _number(rest[8], line)))
        elif label == "unit":
            if len(rest) != 2:
                raise TimingError(f"unparsed line {line!r}")
            values[f"unit_{rest[0]}"] = rest[1]
        elif label in ("corner", "liberty", "parasitics", "done", "clock", "critical_endpoint",
                       "worst_setup_ns", "worst_hold_ns", "worst_register_to_register_setup_ns"):
            if label in values:
                raise TimingError(f"{label} appears twice")
            values[label] = rest
        else:
            raise TimingError(f"unknown label in {line!r}")
    if inside:
        raise TimingError("the critical path section is not closed")

    needed = ("corner", "clock", "parasitics", "critical_endpoint", "worst_setup_ns",
              "worst_hold_ns", "worst_register_to_register_setup_ns", "unit_time", "unit_capacitance")
    missing = [label for label in needed if label not in values]
    if missing:
        raise TimingError(f"the report lacks {', '.join(missing)}")
    if (values["unit_time"], values["unit_capacitance"]) != ("ns", "pF"):
        raise TimingError(f"STA reports in {values['unit_time']} and {values['unit_capacitance']}, "
                          "not ns and pF")
    if values["parasitics"] != ["annotated"]:
        raise TimingError("the parasitics were not annotated")
    clock = values["clock"]
    if len(clock) != 3 or clock[1] != "period":
        raise TimingError(f"unparsed clock line {clock}")
    critical = values["critical_endpoint"]
    if len(critical) != 2:
        raise TimingError(f"unparsed critical endpoint {critical}")

    report = Report(values["corner"][0], _number(clock[2], clock))
    report.setup = ends["setup_end"]
    report.hold = ends["hold_end"]
    report.register_to_register = ends["register_to_register_end"]
    for label in ("worst_setup_ns", "worst_hold_ns", "worst_register_to_register_setup_ns"):
        report.sta_worst[label] = _number(values[label][0], values[label])
    report.critical, report.critical_slack = critical[0], _number(critical[1], critical)
    report.path = parse_path(path_lines)
    report.delay_calculations = calculations

    # least slacks picked here, and STA's own worst must agree
    picks = {"worst_setup_ns": worst(report.setup, "setup"), "worst_hold_ns": worst(report.hold, "hold"),
             "worst_register_to_register_setup_ns": worst(report.register_to_register,
                                                          "register-to-register")}
    for label, end in picks.items():
        if abs(end[-1] - report.sta_worst[label]) > 2e-5:
            raise TimingError(f"{label}: STA gives {report.sta_worst[label]}, its path ends {end[-1]}")
    if picks["worst_setup_ns"][1] != report.critical:
        raise TimingError(f"the critical path ends at {report.critical}, "
                          f"the worst setup end is {picks['worst_setup_ns'][1]}")
    return report


def parse_path(lines):
    """Pins of the data arrival part of a report_checks path with cap, slew and input_pin fields."""
    if not any(re.search(r"slack \((MET|VIOLATED)\)$", line) for line in lines):
        raise TimingError("the critical path has no slack line")
    arrival = [number for number, line in enumerate(lines) if line.strip().endswith("data arrival time")]
    if not arrival:
        raise TimingError("the critical path has no data arrival time")
    pins = []
    for line in lines[:arrival[0]]:
        match = PATH_PIN.match(line)
        if not match:
            if not PATH_OTHER.match(line):
                raise TimingError(f"unparsed path line {line!r}")
            continue
        numbers = [float(value) for value in match[1].split()]
        cap = numbers.pop(0) if len(numbers) == 4 else None
        slew, delay, _ = numbers
        pins.append(PathPin(match[3], match[4], EDGES[match[2]], slew, delay, cap))
    if len(pins) < 2:
        raise TimingError("the critical path lists fewer than two pins")
    return pins


def path_arcs(report, library):
    """Combinational cell arcs of the critical path with slew, load, STA delay and table value."""
    arcs = []
    for before, after in zip(report.path, report.path[1:]):
        if "/" not in before.name or "/" not in after.name:
            continue
        instance, related = before.name.rsplit("/", 1)
        other, pin = after.name.rsplit("/", 1)
        if instance != other or after.cap is None:
            continue
        arc = cell_arc(library, after.cell, related, pin, before.edge, after.edge)
        if arc is None:
            continue
        found = [entry for entry in report.delay_calculations
                 if entry[:5] == (instance, related, pin, before.edge, after.edge)]
        if not found:
            raise TimingError(f"no delay calculation of {instance} {related} to {pin}")
        # the when case that STA propagated is the slowest one
        effective_load, delay = max(found, key=lambda entry: entry[-1])[-2:]
        if abs(delay - after.delay) > 2e-5:
            raise TimingError(f"{instance}: the path gives {after.delay} ns, report_dcalc {delay} ns")
        arcs.append({
            "instance": instance, "arc": arc, "slew": before.slew, "effective_load": effective_load,
            "cap": after.cap, "sta": after.delay, "table": arc.value(library, before.slew, effective_load),
            "at_cap": arc.value(library, before.slew, after.cap),
            "wrong_edge": arc.value(library, before.slew, effective_load,
                                    edge="fall" if arc.out_edge == "rise" else "rise"),
            "wrong_sense": arc.value(library, before.slew, effective_load, timings=arc.wrong_sense)
            if arc.wrong_sense else None})
    if not arcs:
        raise TimingError("the critical path has no combinational cell arc")
    return arcs


def agrees(table_value, sta_value):
    return abs(table_value - sta_value) <= TOLERANCE_NS


def telling(arc):
    """Whether a factor of 2, a swapped edge and a swapped sense would all miss the tolerance."""
    mistakes = [2 * arc["table"], arc["table"] / 2, arc["wrong_edge"]]
    if arc["wrong_sense"] is not None:
        mistakes.append(arc["wrong_sense"])
    return not any(agrees(value, arc["sta"]) for value in mistakes)


# ============================================================================
#  Runs and report
# ============================================================================

def run_sta(corner, lib, netlist, sdc, spef, folder):
    out = folder / f"sta_{corner}.rpt"
    if out.exists():
        out.unlink()
    environment = dict(os.environ, STA_CORNER=corner, STA_LIB=str(lib), STA_NETLIST=str(netlist),
                       STA_SDC=str(sdc), STA_SPEF=str(spef), STA_REPORT=str(out))
    start = time.monotonic()
    try:
        done = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "block" / "sta.tcl")],
                              env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise TimingError("sta is not on PATH") from None
    seconds = time.monotonic() - start
    (folder / f"sta_{corner}.log").write_text(done.stdout + done.stderr)
    # OpenSTA prints Tcl's stderr on its stdout
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise TimingError(f"sta at {corner} failed ({done.returncode}):\n{tail}")
    if not out.is_file():
        raise TimingError(f"sta at {corner} wrote no {out}")
    return out, seconds


def frequency_mhz(period, slack):
    margin = period - slack
    if margin <= 0:
        raise TimingError(f"register-to-register slack {slack} ns is not below the period {period} ns")
    return 1e3 / margin


def _paragraph(text):
    return textwrap.fill(text, width=92)


def write_report(path, reports, arcs, chosen):
    wcs = reports[LOOKUP_CORNER]
    slowest = worst(wcs.register_to_register, "register-to-register")
    text = ["block_timing.txt    static timing of the routed crc8_rm", "",
            "1. Slack", "",
            _paragraph("Table 1 gives the worst slack of every corner over all path groups, with "
                       "OpenSTA on the routed netlist, its OpenRCX SPEF and block/crc8_rm.sdc, and "
                       "the clock propagated. Hold includes the removal checks of RESET_B."), "",
            f"{'Corner':<8}{'Liberty':<28}{'Setup (ns)':>11}  {'Check':<14}"
            f"{'Hold (ns)':>10}  {'Check':<10}{'Reg to reg (ns)':>16}"]
    for corner in CORNERS:
        report = reports[corner]
        setup, hold = worst(report.setup, "setup"), worst(report.hold, "hold")
        register_end = worst(report.register_to_register, "register-to-register")
        text.append(f"{corner:<8}{report.liberty:<28}{setup[2]:>11.4f}  {setup[0]:<14}"
                    f"{hold[2]:>10.4f}  {hold[0]:<10}{register_end[2]:>16.4f}")
    text += ["", "2. Highest clock frequency", "",
             _paragraph("The highest clock frequency at wcs is 1 / (period - worst "
                        "register-to-register setup slack). Input and output paths are left out "
                        "because their budget is set by the SDC's 2 ns external delays."), "",
             f"{'Period':<34}{wcs.period:>10.4f} ns",
             f"{'Worst register-to-register slack':<34}{slowest[2]:>10.4f} ns"
             f"  ({slowest[0]} to {slowest[1]})",
             f"{'Highest frequency':<34}{frequency_mhz(wcs.period, slowest[2]):>10.1f} MHz",
             "", "3. Table lookup", "",
             _paragraph(f"Every combinational arc of the wcs critical path (to {wcs.critical}) "
                        "is read from the wcs Liberty at the input slew of the path report and "
                        "the effective load that OpenSTA used with the SPEF (Ceff). Table 2 gives "
                        f"both delays, which must agree to {TOLERANCE_NS * 1e3:.1f} ps. The last "
                        "column, read at the net's total capacitance, shows how much the "
                        "effective load explains."), "",
             f"{'Instance':<10}{'Cell':<14}{'Arc':<12}{'Slew (ns)':>10}{'Ceff (pF)':>11}"
             f"{'Total (pF)':>12}{'STA (ns)':>10}{'Table (ns)':>12}{'Diff (ps)':>11}"
             f"{'At total (ns)':>15}"]
    for arc in arcs:
        edges = f"{arc['arc'].related}{'^' if arc['arc'].in_edge == 'rise' else 'v'}-" \
                f"{arc['arc'].pin}{'^' if arc['arc'].out_edge == 'rise' else 'v'}"
        text.append(f"{arc['instance']:<10}{arc['arc'].cell:<14}{edges:<12}{arc['slew']:>10.5f}"
                    f"{arc['effective_load']:>11.5f}{arc['cap']:>12.5f}{arc['sta']:>10.5f}"
                    f"{arc['table']:>12.5f}{(arc['table'] - arc['sta']) * 1e3:>11.3f}{arc['at_cap']:>15.5f}")
    kind = f"cell_{chosen['arc'].out_edge}"
    text += ["", _paragraph(f"The arc read again from its table is {chosen['instance']} ({chosen['arc'].cell}) "
                            f"{chosen['arc'].related} {chosen['arc'].in_edge} to {chosen['arc'].pin} "
                            f"{chosen['arc'].out_edge}, the slowest arc for which a factor of 2, a "
                            "swapped edge and a swapped sense all miss the tolerance."), "",
             f"{'Table':<30}{kind}",
             f"{'When cases read':<30}{len(chosen['arc'].timings)}",
             f"{'Input slew':<30}{chosen['slew']:>10.5f} ns",
             f"{'Effective load':<30}{chosen['effective_load']:>10.5f} pF",
             f"{'STA delay':<30}{chosen['sta']:>10.5f} ns",
             f"{'Table value':<30}{chosen['table']:>10.5f} ns",
             f"{'Difference':<30}{(chosen['table'] - chosen['sta']) * 1e3:>10.3f} ps",
             f"{'Other edge table':<30}{chosen['wrong_edge']:>10.5f} ns"]
    if chosen["wrong_sense"] is not None:
        text.append(f"{'Other sense arcs':<30}{chosen['wrong_sense']:>10.5f} ns")
    text.append(f"{'Table value at total load':<30}{chosen['at_cap']:>10.5f} ns")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")


def corner_libs():
    found = {corner.name: ROOT / corner.lib for corner in config.corners()}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise TimingError(f"signoff/hvcells.limits.toml gives no Liberty for {', '.join(missing)}")
    return {name: found[name] for name in CORNERS}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Time the routed crc8_rm at tt, wcs and bcf and read one arc again from its Liberty table.")
    parser.add_argument("--netlist", default=ROOT / "build" / "block" / "6_final.v", type=Path)
    parser.add_argument("--spef", default=ROOT / "build" / "block" / "6_final.spef", type=Path)
    parser.add_argument("--sdc", default=ROOT / "block" / "crc8_rm.sdc", type=Path)
    parser.add_argument("--out", default=ROOT / "build" / "reports" / "block_timing.txt", type=Path)
    parser.add_argument("--reports", type=Path,
                        help="read the sta_CORNER.rpt files of this folder instead of running sta")
    args = parser.parse_args(argv)
    try:
        inputs = (args.netlist, args.spef, args.sdc) if args.reports is None else ()
        for path in inputs:
            if not path.is_file():
                raise TimingError(f"{path}: no such file")
        libs = corner_libs()
        args.out.parent.mkdir(parents=True, exist_ok=True)

        reports = {}
        for corner, lib in libs.items():
            if args.reports is None:
                out, seconds = run_sta(corner, lib, args.netlist, args.sdc, args.spef, args.out.parent)
                print(f"timing: {corner} sta took {seconds:.2f} s")
            else:
                out = args.reports / f"sta_{corner}.rpt"
            report = parse_report(read_text(out, TimingError, "STA report"))
            if report.corner != corner:
                raise TimingError(f"{out}: corner {report.corner}, not {corner}")
            report.liberty = lib.name
            reports[corner] = report

        library = read(libs[LOOKUP_CORNER])
        arcs = path_arcs(reports[LOOKUP_CORNER], library)
        usable = [arc for arc in arcs if telling(arc)]
        if not usable:
            raise TimingError("no arc of the wcs critical path tells its tables apart by the tolerance")
        chosen = max(usable, key=lambda arc: arc["sta"])
        write_report(args.out, reports, arcs, chosen)
    except (TimingError, LibertyError, OSError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    print(args.out.read_text(), end="")

    status = 0
    for arc in arcs:
        if not agrees(arc["table"], arc["sta"]):
            print(f"timing: {arc['instance']} {arc['arc'].related} to {arc['arc'].pin}: table "
                  f"{arc['table']:.5f} ns, STA {arc['sta']:.5f} ns", file=sys.stderr)
            status = 1
    for corner, report in reports.items():
        for label, ends in (("setup", report.setup), ("hold", report.hold)):
            end = worst(ends, label)
            if end[2] < 0:
                print(f"timing: {corner} {label} slack {end[2]:.4f} ns at {end[1]}", file=sys.stderr)
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
