# ----------------------------------------------------------------------------
#  check.py    pin_access logs, tally and report
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

from pcells.leffile import read_lef

ORIENTATIONS = ("R0", "MY", "MX", "R180")

OWN          = re.compile(r"^pinaccess: (\S+)(.*)$")
NO_ACCESS    = re.compile(r"^\[ERROR DRT-0073\] No access point for ([^/\s]+)/(\S+) \((\S+)\)\.$")
STOP         = re.compile(r"^Error: \S+, \d+ DRT-0073$")
ERROR        = re.compile(r"^(\[ERROR \S+\]|Error:)")
SUMMARY      = re.compile(r"^#(stdCellPinNoAp|stdCellPinCnt|scanned instances)\s*=\s*(\S+)$")


class PinAccessError(RuntimeError):
    pass


@dataclass
class Round:
    """One openroad run of pin_access.tcl as its log tells it."""
    instances: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    left_off: list = field(default_factory=list)
    blocked: list = field(default_factory=list)
    access: dict = field(default_factory=dict)
    summary: dict = field(default_factory=dict)
    stopped: bool = False
    done: bool = False

    @property
    def finished(self):
        return not self.stopped


@dataclass
class Tally:
    """Pins checked and pins without access, per cell and orientation."""
    checked: dict
    failing: dict
    unnamed: int
    rounds: int

    @property
    def total(self):
        return sum(len(pins) for pins in self.checked.values())

    @property
    def failures(self):
        return sum(len(pins) for pins in self.failing.values()) + self.unnamed


# ============================================================================
#  Library LEF
# ============================================================================

def macros(path):
    """MACRO names of a LEF, in file order."""
    names = list(read_lef(path, PinAccessError)[0])
    if not names:
        raise PinAccessError(f"{path}: no MACRO")
    return names


# ============================================================================
#  One round
# ============================================================================

def _own_line(run, kind, words, line, where):
    if kind == "instance" and len(words) == 3:
        name, cell, orient = words
        if orient not in ORIENTATIONS:
            raise PinAccessError(f"{where}: orientation {orient} in {line!r}")
        run.instances[name] = (cell, orient)
    elif kind in ("pin", "left_off") and len(words) == 2:
        if words[0] not in run.instances:
            raise PinAccessError(f"{where}: pin of an unlisted instance in {line!r}")
        (run.pins if kind == "pin" else run.left_off).append(tuple(words))
    elif kind == "access" and len(words) == 3 and words[2].isdigit():
        pin = (words[0], words[1])
        if pin not in run.pins or pin in run.access:
            raise PinAccessError(f"{where}: access of a pin not checked, or twice, in {line!r}")
        run.access[pin] = int(words[2])
    elif kind == "done" and not words:
        run.done = True
    else:
        raise PinAccessError(f"{where}: unparsed line {line!r}")


def read_round(text, returncode, where="openroad"):
    """A Round from one log and openroad's exit status; anything unread fails."""
    if returncode < 0:
        raise PinAccessError(f"{where}: openroad was killed by signal {-returncode}")
    run = Round()
    errors = []
    for line in (raw.strip() for raw in text.splitlines()):
        own = OWN.match(line)
        if own:
            _own_line(run, own.group(1), own.group(2).split(), line, where)
            continue
        blocked = NO_ACCESS.match(line)
        if blocked:
            name, pin, cell = blocked.groups()
            if run.instances.get(name, (None,))[0] != cell or (name, pin) not in run.pins:
                raise PinAccessError(f"{where}: DRT-0073 names a pin the design does not check: {line!r}")
            run.blocked.append((name, pin))
            continue
        if STOP.match(line):
            run.stopped = True
            continue
        if "DRT-0073" in line:
            raise PinAccessError(f"{where}: unparsed DRT-0073 line {line!r}")
        if ERROR.match(line):
            errors.append(line)
            continue
        summary = SUMMARY.match(line)
        if summary:
            key, value = summary.groups()
            if not value.isdigit():
                raise PinAccessError(f"{where}: unreadable count in {line!r}")
            run.summary[key] = int(value)

    if errors:
        raise PinAccessError(f"{where}: openroad stopped: {errors[0]}")
    if returncode != 0 and not run.stopped:
        last = next((line.strip() for line in reversed(text.splitlines()) if line.strip()), "an empty log")
        raise PinAccessError(f"{where}: openroad ended with {returncode} after {last!r}")
    if returncode == 0 and run.stopped:
        raise PinAccessError(f"{where}: openroad ended with 0 after stopping on DRT-0073")
    if run.stopped and not run.blocked:
        raise PinAccessError(f"{where}: openroad stopped on DRT-0073 but no pin was named")
    if not run.instances:
        raise PinAccessError(f"{where}: no instance was placed")
    if run.stopped:
        return run

    for key in ("stdCellPinNoAp", "stdCellPinCnt", "scanned instances"):
        if key not in run.summary:
            raise PinAccessError(f"{where}: no #{key} line, so pin_access did not report")
    if not run.done:
        raise PinAccessError(f"{where}: pin_access.tcl did not reach its end")
    missing = [pin for pin in run.pins if pin not in run.access]
    if missing:
        raise PinAccessError(f"{where}: no access count for {'/'.join(missing[0])}")
    if run.summary["stdCellPinCnt"] != len(run.pins):
        raise PinAccessError(f"{where}: the router counted {run.summary['stdCellPinCnt']} pins, "
                             f"the design holds {len(run.pins)}")
    if run.summary["scanned instances"] != len(run.instances):
        raise PinAccessError(f"{where}: the router scanned {run.summary['scanned instances']} instances, "
                             f"the design holds {len(run.instances)}")
    return run


# ============================================================================
#  Tally over rounds
# ============================================================================

def tally(rounds, cells):
    """Checked and failing pins per (cell, orient); the first round sets the design."""
    if not rounds or not rounds[-1].finished:
        raise PinAccessError("pin_access never ran to its end")
    first = rounds[0]
    seen = {(cell, orient): name for name, (cell, orient) in first.instances.items()}
    absent = [f"{cell} {orient}" for cell in cells for orient in ORIENTATIONS if (cell, orient) not in seen]
    if absent:
        raise PinAccessError(f"not placed in the log: {', '.join(absent)}")
    strangers = sorted({cell for cell, _ in seen} - set(cells))
    if strangers:
        raise PinAccessError(f"placed but not in the LEF: {', '.join(strangers)}")

    checked = {key: [pin for instance, pin in first.pins if instance == name] for key, name in seen.items()}
    failing = {key: [] for key in seen}
    last = rounds[-1]
    zero = [pin for pin, count in last.access.items() if count == 0]
    for name, pin in [pin for run in rounds for pin in run.blocked] + zero:
        key = first.instances[name]
        if pin not in checked[key]:
            raise PinAccessError(f"{name}/{pin} was not checked in the first round")
        if pin not in failing[key]:
            failing[key].append(pin)
    unnamed = max(0, last.summary["stdCellPinNoAp"] - len(zero))
    if not any(checked.values()):
        raise PinAccessError("no cell has a signal pin to check")
    order = sorted(checked, key=lambda key: (cells.index(key[0]), ORIENTATIONS.index(key[1])))
    ordered = {key: checked[key] for key in order}
    return Tally(ordered, {key: failing[key] for key in ordered}, unnamed, len(rounds))


# ============================================================================
#  Report
# ============================================================================

def report(result, lef):
    lines = [f"pin access of {lef}: OpenROAD pin_access, one instance per cell and orientation, "
             f"{result.rounds} round{'s' if result.rounds != 1 else ''}",
             "",
             f"{'cell':<16}{'orient':<8}{'checked':>8}{'no access':>11}  pins without access"]
    for (cell, orient), pins in result.checked.items():
        failing = result.failing[(cell, orient)]
        lines.append(f"{cell:<16}{orient:<8}{len(pins):>8}{len(failing):>11}  {' '.join(failing)}".rstrip())
    if result.unnamed:
        lines.append(f"{'unnamed':<24}{'':>8}{result.unnamed:>11}  counted by the router, named by no line")
    lines.append(f"{'total':<24}{result.total:>8}{result.failures:>11}")
    return "\n".join(lines) + "\n"


def failures(result):
    """One line per cell and pin without access, with its orientations."""
    orientations = {}
    for (cell, orient), pins in result.failing.items():
        for pin in pins:
            orientations.setdefault((cell, pin), []).append(orient)
    lines = [f"no access point for {cell}/{pin} in {' '.join(found)}"
             for (cell, pin), found in orientations.items()]
    if result.unnamed:
        lines.append(f"{result.unnamed} pins without access that the log does not name")
    return lines
