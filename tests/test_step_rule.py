# ----------------------------------------------------------------------------
#  test_step_rule.py    step rule of char against a fine-step reference
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from char import measure, sequential, spice, study
from conftest import corner

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
PORTS = ["CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VDDH", "VSS"]


def tt():
    return corner("tt")


# ============================================================================
#  The study
# ============================================================================

def test_rule_agrees_with_the_reference(tmp_path):
    """Every delay and slew of the study within 1 % of the run at 0.25 ps."""
    for cell in ("hv_inv_1", "hv_andxor3_1", "hv_dfrbp_1"):
        assert (EXTRACTED / f"{cell}.spice").is_file(), "run make first: no extracted netlist"
    rows = study.study(EXTRACTED, tmp_path, workers=2)
    print(study.table(rows))

    covered = {(row.cell, row.corner, row.slew, row.load) for row in rows}
    assert covered == {(case[0], name, slew, load) for case in study.ARCS for name in ("tt", "wcs")
                       for slew, load in ((0.02, 0.002), (2.0, 0.2))}
    assert len(rows) == 4 * (2 + 2 + 4)
    assert study.misses(rows) == [], study.table(study.misses(rows))


def test_reference_has_converged(tmp_path):
    """hv_inv_1 at tt, fastest point: halving the reference step moves it by under 0.05 %."""
    case = study.ARCS[0]
    fine = study.transient(case, "tt", (0.02, 0.002), measure.REFERENCE_STEP, EXTRACTED, tmp_path / "fine")
    finer = study.transient(case, "tt", (0.02, 0.002), measure.REFERENCE_STEP / 2, EXTRACTED,
                            tmp_path / "finer")
    assert set(fine.edges) == set(finer.edges) == {("Y", "rise"), ("Y", "fall")}
    for key, edge in fine.edges.items():
        assert finer.edges[key].delay == pytest.approx(edge.delay, rel=5e-4)
        assert finer.edges[key].slew == pytest.approx(edge.slew, rel=5e-4)


# ============================================================================
#  Judging the rows
# ============================================================================

def row(delay_error, slew_error, name="x"):
    reference = measure.Edge(100e-12, 50e-12)
    rule = measure.Edge(100e-12 * (1 + delay_error), 50e-12 * (1 + slew_error))
    return study.Row(name, "A to Y", "tt", 0.02, 0.002, "Y rise", reference, rule, 1.0, 0.1)


@pytest.mark.parametrize("delay_error, slew_error", [(0.01001, 0), (-0.01001, 0), (0, 0.01001), (0, -0.01001)])
def test_error_just_past_the_limit_is_a_miss(delay_error, slew_error):
    assert len(study.misses([row(delay_error, slew_error)])) == 1


@pytest.mark.parametrize("delay_error, slew_error", [(0.00999, -0.00999), (-0.00999, 0.00999)])
def test_error_just_inside_the_limit_passes(delay_error, slew_error):
    assert study.misses([row(delay_error, slew_error)]) == []


def test_worst_row_is_found_in_either_order():
    small, large = row(0.002, -0.001, "small"), row(0.001, -0.004, "large")
    assert study.worst([small, large]).cell == "large"
    assert study.worst([large, small]).cell == "large"


@pytest.mark.parametrize("reference, value", [(0.0, 1e-10), (-1e-10, 1e-10), (1e-10, 0.0)])
def test_figure_that_is_not_positive_fails(reference, value):
    with pytest.raises(spice.SimulationError, match="no figure"):
        study.relative_error(reference, value)


def test_no_rows_fail():
    with pytest.raises(spice.SimulationError, match="no rows"):
        study.misses([])
    with pytest.raises(spice.SimulationError, match="no rows"):
        study.worst([])


def test_table_lists_every_row_and_the_worst():
    rows = [row(0.002, 0.001, "hv_a"), row(-0.003, 0.001, "hv_b")]
    text = study.table(rows)
    assert len([line for line in text.splitlines() if line.startswith("hv_")]) == 2
    assert "largest error 0.300 % (hv_b Y rise at tt" in text


# ============================================================================
#  The flip-flop's decks under the rule
# ============================================================================

def flop_job(related):
    from char import config
    spec = config.cell("hv_dfrbp_1")
    ff = sequential.flip_flop(spec)
    return sequential.SequentialArcJob(tt(), spec, ff, related, PORTS, Path("x.spice"), Path("x"))


def bounds_and_steps(deck):
    lines = deck.splitlines()
    trans = [n for n, line in enumerate(lines) if line.startswith("tran ")]
    assert trans and all(lines[n - 1].startswith("stop after ") for n in trans)
    return [(int(lines[n - 1].split()[2]), float(lines[n].split()[1]), float(lines[n].split()[2]),
             float(lines[n].split()[4])) for n in trans]


@pytest.mark.parametrize("related, edges, schedule", [
    ("CLK", sequential.CLOCKED_EDGES, sequential.clocked_schedule),
    ("RESET_B", sequential.RESET_EDGES, sequential.reset_schedule),
])
def test_flop_arc_deck_runs_under_the_rule(related, edges, schedule):
    slews, loads = (0.02, 2.0), (0.002, 0.2)
    deck = flop_job(related).deck(measure.grid_steps(slews, loads), slews, loads)
    assert f".option trtol={measure.TRTOL:g}" in deck.splitlines()
    found = bounds_and_steps(deck)
    assert len(found) == 4
    stops = [schedule(slew, load)["stop"] for slew in slews for load in loads]
    for (bound, step, stop, largest), expected in zip(found, stops):
        assert step == largest == measure.LARGEST_STEP and stop == pytest.approx(expected)
        assert bound == measure.point_budget(expected, measure.LARGEST_STEP, edges)


def test_pin_energy_deck_runs_under_the_rule():
    job = flop_job("CLK")
    deck = sequential.pin_deck("hv_dfrbp_1", PORTS, Path("x.spice"), tt(), job.ff, (0.02, 2.0))
    assert f".option trtol={measure.TRTOL:g}" in deck.splitlines()
    found = bounds_and_steps(deck)
    assert len(found) == 2
    for slew, (bound, step, stop, largest) in zip((0.02, 2.0), found):
        starts, window = sequential.pin_schedule(slew)
        expected = starts[sequential.PIN_EVENTS[-1]] + window
        assert step == largest == measure.LARGEST_STEP and stop == pytest.approx(expected)
        assert bound == measure.point_budget(expected, measure.LARGEST_STEP, len(sequential.PIN_EVENTS))
