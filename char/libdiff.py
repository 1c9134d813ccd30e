# ----------------------------------------------------------------------------
#  libdiff.py    largest change of each figure between Liberty files
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .libread import LibertyError, read, table

# Kind of figure of each table or attribute
TABLES = {
    "cell_rise": "delay", "cell_fall": "delay",
    "rise_transition": "slew", "fall_transition": "slew",
    "rise_constraint": "constraint", "fall_constraint": "constraint",
    "rise_power": "energy", "fall_power": "energy", "power": "energy",
}
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
KINDS = ("delay", "slew", "constraint", "energy", "capacitance", "leakage")

# Kinds that the step rule must leave within LIMIT
HELD = ("energy", "capacitance", "leakage")
LIMIT = 0.01


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {text}")
    return value


def group_key(group):
    """A timing or power group by what selects it."""
    keys = ("related_pin", "timing_type", "timing_sense", "when")
    return ",".join(f"{key}={group.attributes[key]}" for key in keys if key in group.attributes)


def figures(library):
    """{(cell, kind, place, entry): value} of every figure of every cell.

    entry is (i, j) inside a table and () for an attribute."""
    found = {}

    def put(cell, kind, place, value, entry=()):
        key = (cell, kind, place, entry)
        if key in found:
            raise LibertyError(f"{cell}: {place} is given twice")
        found[key] = value

    for cell in library.find("cell"):
        name = cell.names[0]
        if "cell_leakage_power" in cell.attributes:
            put(name, "leakage", "cell_leakage_power",
                number(cell.attributes["cell_leakage_power"], f"{name} cell_leakage_power"))
        for group in cell.find("leakage_power"):
            place = f"leakage_power {group_key(group)}"
            put(name, "leakage", place, number(group.attributes.get("value"), f"{name} {place}"))
        for pin in cell.find("pin"):
            for attribute in CAPACITANCES:
                if attribute in pin.attributes:
                    place = f"pin {pin.names[0]} {attribute}"
                    put(name, "capacitance", place, number(pin.attributes[attribute], f"{name} {place}"))
            for group in pin.find("timing") + pin.find("internal_power"):
                for part in group.groups:
                    kind = TABLES.get(part.kind)
                    if kind is None:
                        continue
                    place = f"pin {pin.names[0]} {group.kind} ({group_key(group)}) {part.kind}"
                    for i, row in enumerate(table(part)):
                        for j, value in enumerate(row):
                            put(name, kind, place, value, (i, j))
    return found


def change(old, new):
    """Relative change of new against old."""
    if old == new:
        return 0.0
    if old == 0:
        return math.inf
    return abs(new - old) / abs(old)


@dataclass
class Change:
    share: float            # relative change of the figure
    cell: str
    place: str
    old: float
    new: float

    def where(self):
        return f"{self.cell} {self.place}: {self.old:g} to {self.new:g}"


def name_of(key):
    cell, _, place, entry = key
    return cell, place + "".join(f"[{n}]" for n in entry)


def largest_changes(old, new):
    """{kind: (largest relative change, largest change against its table)}.

    The second share is taken against the largest magnitude of the figure's
    own table (or the figure itself outside a table), because an energy near
    zero can move by a large share while its table hardly moves. Both sides
    must hold exactly the same figures."""
    if not new:
        raise LibertyError("no figures to compare")
    missing = sorted(set(old) ^ set(new))
    if missing:
        cell, place = name_of(missing[0])
        side = "new" if missing[0] in old else "old"
        raise LibertyError(f"{len(missing)} figures are in one file only, the first {cell} {place} "
                           f"missing from the {side} one")
    scale = {}
    for (cell, kind, place, entry), value in old.items():
        scale[(cell, place)] = max(scale.get((cell, place), 0.0), abs(value))

    found = {}
    for key in sorted(new):
        cell, kind, place, _ = key
        before, after = old[key], new[key]
        relative = Change(change(before, after), *name_of(key), before, after)
        size = scale[(cell, place)]
        scaled = Change(0.0 if before == after else abs(after - before) / size if size else math.inf,
                        *name_of(key), before, after)
        if kind not in found:
            found[kind] = (relative, scaled)
            continue
        top, top_scaled = found[kind]
        found[kind] = (relative if relative.share > top.share else top,
                       scaled if scaled.share > top_scaled.share else top_scaled)
    return found


def same_names(old, old_names, new, new_names, what=""):
    """Refuse a name that only one side holds, naming the side that lacks it."""
    for side, other, absent in ((old, new, new_names - old_names), (new, old, old_names - new_names)):
        if absent:
            raise LibertyError(f"{side}: no {what}{', '.join(sorted(absent))}, which {other} holds")


def compare(old_path, new_path):
    """Largest changes of the new file against the old one; both must hold the same cells."""
    new = read(new_path)
    cells = {cell.names[0] for cell in new.find("cell")}
    if not cells:
        raise LibertyError(f"{new_path}: no cell")
    old = read(old_path)
    same_names(old_path, {cell.names[0] for cell in old.find("cell")}, new_path, cells, "cell ")
    return largest_changes(figures(old), figures(new))


def pairs_of(old, new):
    """(old, new) Liberty files to compare; two folders must hold files of the same names."""
    if not new.is_dir():
        return [(old, new)]
    if not old.is_dir():
        raise LibertyError(f"{old}: can't read (no such folder)")
    names = {path.name for path in new.glob("*.lib")}
    old_names = {path.name for path in old.glob("*.lib")}
    if not names:
        raise LibertyError(f"{new}: no Liberty file")
    same_names(old, old_names, new, names)
    return [(old / name, new / name) for name in sorted(names)]


def main():
    parser = argparse.ArgumentParser(prog="python -m char.libdiff",
                                     description="largest change of each figure between Liberty files")
    parser.add_argument("old", help="Liberty file or folder")
    parser.add_argument("new", help="Liberty file or folder; two folders must hold the same file names")
    args = parser.parse_args()
    held = []
    try:
        for old_path, new_path in pairs_of(Path(args.old), Path(args.new)):
            print(f"{new_path.name}:")
            found = compare(old_path, new_path)
            for kind in KINDS:
                if kind not in found:
                    continue
                relative, scaled = found[kind]
                print(f"  {kind:<12} {100 * relative.share:8.3f} %  {relative.where()}")
                print(f"  {'':<12} {100 * scaled.share:8.3f} %  of its table, {scaled.where()}")
                if kind in HELD and relative.share >= LIMIT:
                    held.append(f"{new_path.name} {kind}")
    except LibertyError as error:
        print(f"char.libdiff: {error}", file=sys.stderr)
        return 1
    if held:
        print(f"char.libdiff: {', '.join(held)} moved by {100 * LIMIT:g} % or more", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
