# ----------------------------------------------------------------------------
#  test_step_rule.py    step rule of char against a fine-step reference
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from char import config, measure, sequential, spice, study
from conftest import corner

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
PORTS = ["CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VDDH", "VSS"]


# The study's largest errors are at the fastest point, where its references
# are also the shortest runs, so pytest holds the rule there at tt alone.
# python -m char.study runs every corner and point of the study.
FASTEST = (0.02, 0.002)


def tt():
    return corner("tt")


# ============================================================================
#  The study
# ============================================================================

def test_rule_agrees_with_the_reference(tmp_path):
    """Every delay and slew of each arc at tt and the fastest point within 1 % of the run at 0.25 ps."""
    for cell in ("hv_inv_1", "hv_andxor3_1", "hv_dfrbp_1"):
        assert (EXTRACTED / f"{cell}.spice").is_file(), "run make first: no extracted netlist"
    rows = study.study(EXTRACTED, tmp_path, workers=1, corners=("tt",), grid=(FASTEST,))
    print(study.table(rows))

    covered = {(row.cell, row.corner, row.slew, row.load) for row in rows}
    assert covered == {(case[0], "tt", *FASTEST) for case in study.ARCS}
    assert len(rows) == 2 + 2 + 4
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
#  Parts of the study
# ============================================================================

def planned(work):
    return {(case[0], corner, point, kind) for case, corner, point, kind, _, _ in work}


def test_study_runs_every_corner_and_point_unless_told(tmp_path):
    work = study.tasks(EXTRACTED, tmp_path)
    assert planned(work) == {(case[0], corner, point, kind) for case in study.ARCS
                             for corner in ("tt", "wcs") for point in ((0.02, 0.002), (2.0, 0.2))
                             for kind in ("reference", "rule")}
    assert len(work) == 24 and len({task[5] for task in work}) == 24


def test_part_of_the_study_holds_its_corner_and_point_alone(tmp_path):
    work = study.tasks(EXTRACTED, tmp_path, ("tt",), (FASTEST,))
    assert planned(work) == {(case[0], "tt", FASTEST, kind) for case in study.ARCS
                             for kind in ("reference", "rule")}
    assert len(work) == 6


@pytest.mark.parametrize("corners, grid", [
    ((), study.GRID),
    (("tt",), ()),
    (("bcf",), study.GRID),
    (("tt",), ((0.25, 0.01),)),
])
def test_part_outside_the_study_fails(tmp_path, corners, grid):
    with pytest.raises(config.ConfigError, match="not a part of the study"):
        study.tasks(EXTRACTED, tmp_path, corners, grid)


class Pool:
    """Process pool that keeps its tasks and gives every run the same edges."""

    outputs = {"hv_inv_1": ("Y",), "hv_andxor3_1": ("X",), "hv_dfrbp_1": ("Q", "Q_N")}
    work = []

    def __init__(self, max_workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *raised):
        return False

    def map(self, function, work):
        Pool.work += work
        edge = measure.Edge(100e-12, 50e-12)
        return [study.Run({(pin, way): edge for pin in self.outputs[task[0][0]] for way in ("rise", "fall")},
                          100, 0.1) for task in work]


def test_command_runs_the_whole_study(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(study, "ProcessPoolExecutor", Pool)
    monkeypatch.setattr(Pool, "work", [])
    monkeypatch.setattr("sys.argv", ["char.study", "--runs", str(tmp_path)])
    assert study.main() == 0
    assert planned(Pool.work) == planned(study.tasks(EXTRACTED, tmp_path))
    assert len(Pool.work) == 24
    assert "(12 runs each)" in capsys.readouterr().out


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
