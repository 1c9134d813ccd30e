# ----------------------------------------------------------------------------
#  datasheet.py    cell figures beside the kit's, from Liberty
# ----------------------------------------------------------------------------

import argparse
import bisect
import re
import sys

from .libread import LibertyError, index, read, table

# common point of comparison: input transition (ns) and output load (pF)
SLEW = 0.08
LOAD = 0.01

_POWER = {"W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12, "fW": 1e-15}


def place(axis, value, extrapolate=False):
    """(upper index, share of the way from the lower) of value on an axis.

    The value is clamped to the axis, or with extrapolate the end segments
    are carried on past it, as STA reads a table."""
    if not extrapolate:
        value = min(max(value, axis[0]), axis[-1])
    upper = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
    share = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
    return upper, share


def bilinear(slews, loads, rows, slew, load, extrapolate=False):
    """Bilinear value of a slew-by-load table given as its axes and rows."""
    i, a = place(slews, slew, extrapolate)
    j, b = place(loads, load, extrapolate)
    low = rows[i - 1][j - 1] * (1 - b) + rows[i - 1][j] * b
    high = rows[i][j - 1] * (1 - b) + rows[i][j] * b
    return low * (1 - a) + high * a


def interpolate(group, slew, load):
    """Bilinear value of a slew-by-load table, clamped to its grid."""
    return bilinear(index(group, 1), index(group, 2), table(group), slew, load)


def delay_units(library):
    """Seconds per time unit and farads per load unit."""
    attributes = library.attributes
    time = re.fullmatch(r"1(ns|ps)", attributes.get("time_unit", ""))
    load = attributes.get("capacitive_load_unit")
    if not time or not load or len(load[0]) != 2:
        raise LibertyError("the library lacks a readable time_unit or capacitive_load_unit")
    scale, unit = load[0]
    farads = {"pf": 1e-12, "ff": 1e-15}.get(unit.lower())
    if farads is None:
        raise LibertyError(f"unknown load unit {unit}")
    try:
        scale = float(scale)
    except ValueError:
        raise LibertyError(f"load unit scale {scale!r} is no number") from None
    return {"ns": 1e-9, "ps": 1e-12}[time[1]], scale * farads


def units(library):
    """Seconds per time unit, farads per load unit and watts per leakage unit."""
    time, farads = delay_units(library)
    power = re.fullmatch(r"1(\w+)", library.attributes.get("leakage_power_unit", ""))
    if not power or power[1] not in _POWER:
        raise LibertyError("the library lacks a readable leakage_power_unit")
    return time, farads, _POWER[power[1]]


def worst_delay(cell, slew, load, timing_type=None):
    """Largest rise or fall delay of any arc, or of one timing_type, at slew and load; library units."""
    delays = []
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            if timing_type and timing.attributes.get("timing_type") != timing_type:
                continue
            for kind in ("cell_rise", "cell_fall"):
                delays += [interpolate(group, slew, load) for group in timing.find(kind)]
    if not delays:
        raise LibertyError(f"cell {cell.names[0]} has no delay table")
    return max(delays)


def worst_leakage(cell):
    """Largest leakage of any state, else the cell's own figure, in library units."""
    values = [float(group.attributes["value"]) for group in cell.find("leakage_power")
              if "value" in group.attributes]
    if values:
        return max(values)
    if "cell_leakage_power" not in cell.attributes:
        raise LibertyError(f"cell {cell.names[0]} has no leakage")
    return float(cell.attributes["cell_leakage_power"])


def figures(library, name, slew=SLEW, load=LOAD):
    """Area (um2), worst delay (ps) and worst leakage (pW) of a cell."""
    time, farads, watts = units(library)
    cell = library.one("cell", name)
    delay = worst_delay(cell, slew * 1e-9 / time, load * 1e-12 / farads) * time
    return float(cell.attributes["area"]), delay * 1e12, worst_leakage(cell) * watts * 1e12


def constraint(group, pin_slew, clock_slew):
    """Bilinear value of a constraint table; a one-row table is read along its only index."""
    if "index_2" not in group.attributes:
        return interpolate_vector(group, pin_slew)
    return interpolate(group, pin_slew, clock_slew)


def interpolate_vector(group, slew):
    """Linear value of a one-row table, clamped to its index."""
    values = table(group)[0]
    upper, share = place(index(group, 1), slew)
    return values[upper - 1] * (1 - share) + values[upper] * share


def worst_constraint(cell, kind, slew):
    """Largest rise or fall constraint of a timing_type at slew on both pins, library units."""
    values = []
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            if timing.attributes.get("timing_type") != kind:
                continue
            for edge in ("rise_constraint", "fall_constraint"):
                values += [constraint(group, slew, slew) for group in timing.find(edge)]
    if not values:
        raise LibertyError(f"cell {cell.names[0]} has no {kind} table")
    return max(values)


def flop_figures(library, name, slew=SLEW, load=LOAD):
    """Area (um2), clock to output, setup and hold (ps), and worst leakage (pW) of a flip-flop."""
    time, farads, watts = units(library)
    cell = library.one("cell", name)
    delay = worst_delay(cell, slew * 1e-9 / time, load * 1e-12 / farads, "rising_edge") * time
    setup = worst_constraint(cell, "setup_rising", slew * 1e-9 / time) * time
    hold = worst_constraint(cell, "hold_rising", slew * 1e-9 / time) * time
    return (float(cell.attributes["area"]), delay * 1e12, setup * 1e12, hold * 1e12,
            worst_leakage(cell) * watts * 1e12)


def flop_rows(ours, kit, pairs):
    lines = [
        "| Cell | Area (um2) | Clock to output (ps) | Setup (ps) | Hold (ps) | Leakage (pW) | Kit cell "
        "| Area (um2) | Clock to output (ps) | Setup (ps) | Hold (ps) | Leakage (pW) |",
        "|------|-----------:|-----------:|-----------:|-----------:|-------------:|----------"
        "|-----------:|-----------:|-----------:|-----------:|-------------:|"]
    for mine, theirs in pairs:
        a = flop_figures(ours, mine)
        b = flop_figures(kit, theirs)
        lines.append(f"| {mine} | {a[0]:.2f} | {a[1]:.1f} | {a[2]:.1f} | {a[3]:.1f} | {a[4]:.3g} | {theirs} "
                     f"| {b[0]:.2f} | {b[1]:.1f} | {b[2]:.1f} | {b[3]:.1f} | {b[4]:.3g} |")
    return lines


def is_flop(library, name):
    return bool(library.one("cell", name).find("ff"))


def rows(ours, kit, pairs):
    lines = [
        "| Cell | Area (um2) | Delay (ps) | Leakage (pW) | Kit cell | Area (um2) | Delay (ps) | Leakage (pW) |",
        "|------|-----------:|-----------:|-------------:|----------|-----------:|-----------:|-------------:|"]
    for mine, theirs in pairs:
        a = figures(ours, mine)
        b = figures(kit, theirs)
        lines.append(f"| {mine} | {a[0]:.2f} | {a[1]:.1f} | {a[2]:.3g} | {theirs} | {b[0]:.2f} | "
                     f"{b[1]:.1f} | {b[2]:.3g} |")
    return lines


def main():
    parser = argparse.ArgumentParser(prog="python -m char.datasheet",
                                     description="area, worst delay and worst leakage beside the kit's cells")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--kit", required=True)
    parser.add_argument("pairs", nargs="+", help="OURS=KIT cell pairs")
    args = parser.parse_args()
    try:
        pairs = [tuple(pair.split("=")) for pair in args.pairs]
        if any(len(pair) != 2 for pair in pairs):
            raise LibertyError("pairs are written OURS=KIT")
        ours = read(args.lib)
        kit = read(args.kit)
        logic = [pair for pair in pairs if not is_flop(ours, pair[0])]
        flops = [pair for pair in pairs if is_flop(ours, pair[0])]
        if logic:
            print("\n".join(rows(ours, kit, logic)))
        if logic and flops:
            print()
        if flops:
            print("\n".join(flop_rows(ours, kit, flops)))
    except (OSError, LibertyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
