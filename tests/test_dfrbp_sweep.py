# ----------------------------------------------------------------------------
#  test_dfrbp_sweep.py    hv_dfrbp_1 setup and hold against a fine sweep
# ----------------------------------------------------------------------------

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from char.libread import LibertyError, index, parse, table
from conftest import corner as liberty_corner, ngspice_output

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
CELL = "hv_dfrbp_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
PORTS = ("CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VDDH", "VSS")

# table point (ns, 20 % to 80 %)
D_SLEW   = 0.25
CLK_SLEW = 0.25

# sweep grid and char's last bisection step (ps)
STEP      = 0.5
SPAN      = 8.0
BISECTION = 2.0
COUNT     = int(round(2 * SPAN / STEP)) + 1

# constraint: (Liberty timing type, deck's hold flag, final level of Q over supply)
KINDS = {"setup": ("setup_rising", 0, 1), "hold": ("hold_rising", 1, 0)}

LINE = re.compile(r"sweep (\d+) offset_ps (\S+) crossings (\S+) q_end (\S+) correct (\S+)")


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    offset: float        # ps
    crossings: int
    q_end: float         # V
    correct: bool


# ============================================================================
#  Liberty
# ============================================================================

def axis(library, group, number):
    """A table's own index, else its template's."""
    try:
        return index(group, number)
    except LibertyError:
        return index(library.one("lu_table_template", group.names[0]), number)


def position(values, wanted, name):
    found = [place for place, value in enumerate(values) if abs(value - wanted) < 1e-9]
    assert len(found) == 1, f"{name} {values} holds {wanted} {len(found)} times"
    return found[0]


def table_ps(library, kind):
    """rise_constraint of D against CLK at the table point, in ps."""
    assert library.attributes.get("time_unit") == "1ns", "the Liberty's time unit is not 1ns"
    timings = [timing for timing in library.one("cell", CELL).one("pin", "D").find("timing")
               if timing.attributes.get("related_pin") == "CLK"
               and timing.attributes.get("timing_type") == kind]
    assert len(timings) == 1, f"{len(timings)} {kind} timing groups on pin D of {CELL}"
    group = timings[0].one("rise_constraint")
    row = position(axis(library, group, 1), D_SLEW, "index_1")
    column = position(axis(library, group, 2), CLK_SLEW, "index_2")
    return table(group)[row][column] * 1000


# ============================================================================
#  Deck
# ============================================================================

def instance_nodes(netlist):
    """Nodes for the cell's ports in the order its .subckt line gives them."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    heads = re.findall(rf"^\s*\.subckt\s+{CELL}\s+(.*)$", text, re.M | re.I)
    assert len(heads) == 1, f"{netlist} holds {len(heads)} .subckt lines of {CELL}"
    ports = [port for port in heads[0].split() if "=" not in port]
    assert sorted(port.upper() for port in ports) == sorted(PORTS), f"{netlist}: ports {ports}"
    return " ".join(port.lower() for port in ports)


def sweep_deck(netlist, kind, centre):
    where = liberty_corner("tt")
    _, hold, level = KINDS[kind]
    deck = (ROOT / "tests" / "cases" / "dfrbp_sweep.sp").read_text()
    values = {"@MODELS@": str(KIT / "libs.tech" / "ngspice" / "models"), "@PROCESS@": where.process,
              "@CELL@": str(netlist), "@TEMP@": f"{where.temp:g}", "@VDD@": f"{where.vdd:g}",
              "@VDD_CORE@": f"{where.vdd_core:g}", "@PORTS@": instance_nodes(netlist),
              "@HOLD@": str(hold), "@TARGET@": f"{level * where.vdd:g}",
              "@D_SLEW@": f"{D_SLEW:g}", "@CLK_SLEW@": f"{CLK_SLEW:g}",
              "@OFFSET_FROM@": f"{centre - SPAN:g}", "@OFFSET_STEP@": f"{STEP:g}",
              "@OFFSETS@": str(COUNT)}
    for key, value in values.items():
        assert key in deck, key
        deck = deck.replace(key, value)
    assert not re.search(r"@[A-Z_]+@", deck), "a placeholder of dfrbp_sweep.sp is left"
    return deck


# ============================================================================
#  Sweep output
# ============================================================================

def read_sweep(output, start, target, supply):
    """Points of the deck's sweep lines, checked against the grid and the pass rule."""
    points = []
    for line in output.splitlines():
        if not line.startswith("sweep"):
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise SweepError(f"can't read sweep line {line!r}")
        try:
            number, offset, crossings, q_end, correct = (float(value) for value in match.groups())
        except ValueError:
            raise SweepError(f"can't read sweep line {line!r}") from None
        if not all(math.isfinite(value) for value in (offset, crossings, q_end)):
            raise SweepError(f"sweep line {line!r} holds a value that is not finite")
        if number != len(points):
            raise SweepError(f"sweep line {match.group(1)} where {len(points)} was due")
        if abs(offset - (start + number * STEP)) > 1e-6:
            raise SweepError(f"offset {offset} ps of sweep line {len(points)} is off the grid")
        if crossings != int(crossings) or correct not in (0, 1):
            raise SweepError(f"sweep line {len(points)} counts {crossings} crossings, correct {correct}")
        if bool(correct) != (crossings == 1 and abs(q_end - target) < 0.1 * supply):
            raise SweepError(f"sweep line {len(points)} is marked correct {correct:g} against its figures")
        points.append(Point(offset, int(crossings), q_end, bool(correct)))
    if len(points) != COUNT:
        raise SweepError(f"{len(points)} sweep lines, {COUNT} expected")
    return points


def first_correct(points):
    """Least offset from which Q is correct at every larger offset of the window."""
    if all(point.correct for point in points):
        raise SweepError("Q is correct at every offset, so the window does not hold the boundary")
    if not any(point.correct for point in points):
        raise SweepError("Q is wrong at every offset, so the window does not hold the boundary")
    last = max(place for place, point in enumerate(points) if not point.correct)
    if last == len(points) - 1:
        raise SweepError("Q is wrong at the largest offset, so the window does not hold the boundary")
    return points[last + 1].offset


def sweep(folder, netlist, kind, centre):
    where = liberty_corner("tt")
    _, _, level = KINDS[kind]
    centre = round(centre / STEP) * STEP
    output = ngspice_output(folder, sweep_deck(netlist, kind, centre))
    return read_sweep(output, centre - SPAN, level * where.vdd, where.vdd)


# ============================================================================
#  Tables against the sweep
# ============================================================================

@pytest.mark.parametrize("kind", sorted(KINDS))
def test_first_correct_offset_is_within_a_bisection_step_of_the_table(tmp_path, kind):
    """D rising at 0.25 ns against CLK at 0.25 ns, one run a constraint."""
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make extract"
    library = parse((ROOT / liberty_corner("tt").lib).read_text())
    expected = table_ps(library, KINDS[kind][0])
    points = sweep(tmp_path, NETLIST, kind, expected)
    found = first_correct(points)
    assert abs(found - expected) <= BISECTION + 1e-6, \
        f"{kind}: Q is correct from {found:g} ps, the table gives {expected:g} ps"


# ============================================================================
#  Reading the tables
# ============================================================================

LIBERTY = """library (probe) {
  time_unit : "1ns";
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.25, 2.0");
    index_2 ("0.02, 0.25, 2.0");
  }
  cell (hv_dfrbp_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.05, 0.06", "0.07, 0.08, 0.09");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 2.0, 0.25");
          index_2 ("0.25, 0.02, 2.0");
          values ("-0.01, -0.02, -0.03", "-0.04, -0.05, -0.06", "-0.07, -0.08, -0.09");
        }
      }
    }
  }
}
"""


def test_table_point_comes_from_the_template_index():
    assert table_ps(parse(LIBERTY), "setup_rising") == pytest.approx(50)


def test_table_point_comes_from_the_table_own_index():
    assert table_ps(parse(LIBERTY), "hold_rising") == pytest.approx(-70)


def test_a_library_without_the_cell_fails():
    with pytest.raises(LibertyError):
        table_ps(parse(LIBERTY.replace("hv_dfrbp_1", "hv_dfrbp_2")), "setup_rising")


@pytest.mark.parametrize("old, new", [
    ("setup_rising", "hold_rising"),
    ("hold_rising", "removal_rising"),
    ('time_unit : "1ns"', 'time_unit : "1ps"'),
    ('index_1 ("0.02, 2.0, 0.25")', 'index_1 ("0.02, 2.0, 0.7")'),
])
def test_a_missing_or_doubled_table_fails(old, new):
    with pytest.raises(AssertionError):
        table_ps(parse(LIBERTY.replace(old, new)), "hold_rising")


# ============================================================================
#  Reading the sweep
# ============================================================================

def sweep_text(correct_from, start=-8.0):
    lines = ["Circuit: * dfrbp_sweep", "q_end               =  3.299800e+00"]
    for number in range(COUNT):
        offset = start + number * STEP
        good = offset >= correct_from
        lines.append(f"sweep {number} offset_ps {offset:g} crossings {1 if good else 0} "
                     f"q_end {3.2998 if good else 0.0001:g} correct {1 if good else 0}")
    return "\n".join(lines) + "\n"


def test_sweep_lines_give_the_first_correct_offset():
    assert first_correct(read_sweep(sweep_text(-2.5), -8.0, 3.3, 3.3)) == -2.5


@pytest.mark.parametrize("old, new", [
    ("sweep 7 offset_ps -4.5 crossings 0", "sweep 7 offset_ps -4.5 crossings"),
    ("offset_ps -4.5 ", "offset_ps -4.5e "),
    ("sweep 7 ", "sweep 8 "),
    ("sweep 7 offset_ps -4.5", "sweep 7 offset_ps -11"),
    ("q_end 0.0001 correct 0\nsweep 8", "q_end 0.0001 correct 0.5\nsweep 8"),
    ("sweep 7 offset_ps -4.5 crossings 0 q_end 0.0001 correct 0",
     "sweep 7 offset_ps -4.5 crossings 0 q_end 0.0001 correct 1"),
    ("sweep 7 offset_ps -4.5 crossings 0 q_end 0.0001 correct 0",
     "sweep 7 offset_ps -4.5 crossings 1 q_end 0.0001 correct 1"),
    ("sweep 7 offset_ps -4.5 crossings 0 q_end 0.0001 correct 0",
     "sweep 7 offset_ps -4.5 crossings 0 q_end $&q_end correct 0"),
    ("sweep 7 offset_ps -4.5 crossings 0 q_end 0.0001 correct 0",
     "sweep 7 offset_ps -4.5 crossings 0 q_end nan correct 0"),
    ("sweep 7 ", "sweep 7.0 "),
])
def test_a_garbled_sweep_line_fails(old, new):
    text = sweep_text(-2.5)
    assert old in text
    with pytest.raises(SweepError):
        read_sweep(text.replace(old, new, 1), -8.0, 3.3, 3.3)


@pytest.mark.parametrize("number", [0, 7, COUNT - 1])
def test_a_missing_sweep_line_fails(number):
    lines = [line for line in sweep_text(-2.5).splitlines() if not line.startswith(f"sweep {number} ")]
    with pytest.raises(SweepError):
        read_sweep("\n".join(lines), -8.0, 3.3, 3.3)


def test_output_without_sweep_lines_fails():
    with pytest.raises(SweepError):
        read_sweep("Circuit: * dfrbp_sweep\n", -8.0, 3.3, 3.3)


@pytest.mark.parametrize("correct_from", [-100.0, 100.0])
def test_a_window_with_one_outcome_fails(correct_from):
    points = read_sweep(sweep_text(correct_from), -8.0, 3.3, 3.3)
    with pytest.raises(SweepError):
        first_correct(points)


def test_a_failure_at_the_largest_offset_fails():
    points = read_sweep(sweep_text(-2.5), -8.0, 3.3, 3.3)
    points[-1] = Point(points[-1].offset, 2, 3.2998, False)
    with pytest.raises(SweepError):
        first_correct(points)


def test_a_late_failure_moves_the_boundary_past_it():
    points = read_sweep(sweep_text(-2.5), -8.0, 3.3, 3.3)
    points[20] = Point(points[20].offset, 2, 3.2998, False)
    assert first_correct(points) == points[21].offset
