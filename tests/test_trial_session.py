# ----------------------------------------------------------------------------
#  test_trial_session.py    constraint trials in one ngspice process
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from char import config, sequential as sq, spice
from char.__main__ import cost_text
from conftest import corner

ROOT = Path(__file__).resolve().parents[1]
CELL = "hv_dfrbp_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"

# A trial in the session must match the same trial run alone to within
# these, far below the 0.33 mV that reltol=1e-4 leaves an operating point.
VOLTS = 1e-6
SECONDS = 1e-15

# A deck with no models, for the failure paths
SMALL = "* small\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.end\n"
SMALL_TRANSIENT = ["tran 10p 2n", "let points = length(time)", "let last = time[points - 1]",
                   "echo RESULT $&points $&last"]


def flop():
    assert NETLIST.is_file(), "run make first: no extracted netlist"
    return sq.flip_flop(config.cell(CELL)), spice.subckt_ports(NETLIST, CELL)


def last_cost(folder):
    found = [cost for cost in spice.costs() if cost.folder == Path(folder)]
    assert len(found) == 1, f"{len(found)} processes booked in {folder}"
    return found[0]


# ============================================================================
#  Same waveform as a trial run alone
# ============================================================================

@pytest.mark.parametrize("kind, role, edge, values_ps", [
    # works, fails, works: Q moves in the first trial only
    ("setup_rising", "data", "rise", (200, -200, 200)),
    # narrow, wide, narrow: the PWL has 4, 5 and 4 points
    ("min_pulse_width", "clock", "rise", (100, 800, 100)),
])
def test_trial_in_a_session_matches_the_trial_alone(tmp_path, kind, role, edge, values_ps):
    ff, ports = flop()
    tt = corner("tt")
    verdicts = []
    with sq.TrialSession(tmp_path / "session", CELL, ports, NETLIST, tt, ff) as session:
        for n, value in enumerate(values_ps):
            case = sq.constraint_case(ff, kind, role, edge, 0.25, 0.25, value * 1e-12, tt.vdd)
            shared = session.run(case)
            verdicts.append(sq.judge(shared, case, tt.vdd))
            alone = tmp_path / f"alone_{n}"
            assert sq.trial(alone, CELL, ports, NETLIST, tt, ff, case) == verdicts[-1]
            single = sq.read_wave(alone / "trial.data")
            assert len(shared[0]) == len(single[0]), f"trial {n}: time points differ"
            for column, limit in ((0, SECONDS), (1, VOLTS), (2, VOLTS)):
                worst = max(abs(a - b) for a, b in zip(shared[column], single[column]))
                assert worst <= limit, f"trial {n}, column {column}: {worst:g} apart"
    assert verdicts == ([True, False, True] if kind == "setup_rising" else [False, True, False])

    cost = last_cost(tmp_path / "session")
    assert (cost.processes, cost.transients) == (1, 3) and cost.cpu > 0


def test_trial_with_other_nodesets_is_refused(tmp_path):
    ff, ports = flop()
    tt = corner("tt")
    setup = sq.constraint_case(ff, "setup_rising", "data", "rise", 0.25, 0.25, 0.2e-9, tt.vdd)
    hold = sq.constraint_case(ff, "hold_rising", "data", "rise", 0.25, 0.25, 0.2e-9, tt.vdd)
    assert setup.levels != hold.levels
    with sq.TrialSession(tmp_path / "session", CELL, ports, NETLIST, tt, ff) as session:
        session.run(setup)
        with pytest.raises(spice.SimulationError, match="other nodesets"):
            session.run(hold)


# ============================================================================
#  Failure paths of a session
# ============================================================================

def test_deck_error_fails_the_session(tmp_path):
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        spice.Session(tmp_path / "run", "* broken\nxq a b nosuchcell\n.end\n")
    assert last_cost(tmp_path / "run").processes == 1


def test_error_line_fails_the_session(tmp_path):
    with spice.Session(tmp_path / "run", SMALL) as session:
        with pytest.raises(spice.SimulationError, match="no such device or model name vnosuch"):
            session.send(["alter @vnosuch[pwl] = [ 0 0 1n 1 ]"])
        with pytest.raises(spice.SimulationError, match="closed"):
            session.send(SMALL_TRANSIENT)


def test_process_that_ends_before_answering_fails(tmp_path):
    with spice.Session(tmp_path / "run", SMALL) as session:
        with pytest.raises(spice.SimulationError, match="ended before answering"):
            session.send(["echo RESULT 1", "quit"])
    assert last_cost(tmp_path / "run").processes == 1


def test_unreadable_answer_fails(tmp_path):
    with spice.Session(tmp_path / "run", SMALL) as session:
        with pytest.raises(spice.SimulationError, match="unreadable value"):
            spice.parse(session.send(["echo RESULT 1 2x"]))


def test_undecodable_line_fails(tmp_path):
    with spice.Session(tmp_path / "run", SMALL) as session:
        # ngspice echoes the command back, byte for byte
        session.process.stdin.write(b"echo \xff\xfe\n")
        with pytest.raises(spice.SimulationError, match="unreadable line"):
            session.send([])


def test_transient_that_reaches_its_bound_fails(tmp_path):
    with spice.Session(tmp_path / "run", SMALL) as session:
        rows = spice.parse(session.send(["stop after 2000", *SMALL_TRANSIENT]))
        assert rows[0][1] == pytest.approx(2e-9)
        with pytest.raises(spice.SimulationError, match="reached its bound of 20 time points"):
            session.send(["destroy all", "delete all", "stop after 20", *SMALL_TRANSIENT])
    assert last_cost(tmp_path / "run").transients == 2


@pytest.mark.parametrize("rows, passes", [
    ([[100, 2e-9]], True),
    ([[100, 2e-9 * (1 - 2e-5)]], False),
    ([[100, 2e-9], [100, 2e-9]], False),
    ([[100]], False),
])
def test_trial_result_row_must_reach_the_stop_time(rows, passes):
    case = sq.Case({}, {}, check=0.0, prior=0, final=0, stop=2e-9, step=1e-12)
    if passes:
        sq.check_rows(rows, case, "trial")
    else:
        with pytest.raises(spice.SimulationError):
            sq.check_rows(rows, case, "trial")


# ============================================================================
#  Cost of a run
# ============================================================================

def test_single_run_books_its_transients_and_cpu(tmp_path):
    deck = SMALL.replace(".end\n", ".control\n" + "\n".join(SMALL_TRANSIENT * 2) + "\n.endc\n.end\n")
    assert len(spice.run(tmp_path / "run", deck)) == 2
    cost = last_cost(tmp_path / "run")
    assert (cost.processes, cost.transients) == (1, 2) and cost.cpu > 0


def test_transients_are_counted_by_their_commands():
    lines = ["tran 1p 1n", " .tran 1p 1n", "meas tran x integ v(a)", "op", "TRAN 1p 2n", "transient"]
    assert spice.count_transients(lines) == 3


def test_cost_text_adds_every_process():
    costs = [spice.Cost(Path("a"), 1, 3, 1.25), spice.Cost(Path("b"), 1, 1, 0.5)]
    assert cost_text(costs) == "2 ngspice processes, 4 transients, 1.8 CPU s"
    assert cost_text([]) == "0 ngspice processes, 0 transients, 0.0 CPU s"
