# ----------------------------------------------------------------------------
#  test_sequential.py    flip-flop stimulus, judging and leakage states
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from char import config, sequential
from char.config import CellSpec, ConfigError
from char.spice import SimulationError
from conftest import ngspice_output

ROOT = Path(__file__).resolve().parents[1]
CELL_FILE = ROOT / "cells" / "hv_dfrbp_1" / "cell.toml"
VDD = 3.3


def spec(**changes):
    fields = dict(name="dff", kind="flip_flop", inputs=["CLK", "D", "RESET_B"], outputs=["Q", "Q_N"],
                  functions={"Q": "IQ", "Q_N": "IQN"},
                  ff={"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
                  storage={"master": ["MA", "MB", "MF"], "slave": ["SA", "SB", "SF"]})
    fields.update(changes)
    return CellSpec(**fields)


FF = sequential.flip_flop(spec())


# ============================================================================
#  Pins from cell.toml
# ============================================================================

def test_flip_flop_pins():
    assert (FF.clock, FF.data, FF.reset, FF.state, FF.inverse) == ("CLK", "D", "RESET_B", "Q", "Q_N")


@pytest.mark.parametrize("changes", [
    {"ff": {"clocked_on": "CLK", "next_state": "D", "clear": "RESET_B"}},
    {"ff": {"clocked_on": "CK", "next_state": "D", "clear": "!RESET_B"}},
    {"ff": {"clocked_on": "CLK", "next_state": "D"}},
    {"functions": {"Q": "IQ", "Q_N": "IQ"}},
    {"storage": {"master": ["MA"]}},
])
def test_flip_flop_refuses_what_it_cannot_characterise(changes):
    with pytest.raises(ConfigError):
        sequential.flip_flop(spec(**changes))


# ============================================================================
#  Flip-flop tables of cell.toml
# ============================================================================

def write_cell(tmp_path, old, new):
    """hv_dfrbp_1's cell.toml with one piece of text replaced."""
    text = CELL_FILE.read_text()
    assert old in text
    folder = tmp_path / "hv_dfrbp_1"
    folder.mkdir()
    (folder / "cell.toml").write_text(text.replace(old, new, 1))
    return folder


def test_flip_flop_cell_file_loads():
    spec = config.cell("hv_dfrbp_1")
    assert spec.ff == {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    assert spec.storage == {"master": ["MA", "MB", "MF"], "slave": ["SA", "SB", "SF"]}


@pytest.mark.parametrize("old, new, message", [
    ("clocked_on =", "clocked_in =", "[ff] has unknown keys ['clocked_in']"),
    ('clear      = "!RESET_B"', 'clear = "!RESET_B"\npreset = "!D"', "[ff] has unknown keys ['preset']"),
    ('next_state = "D"\n', "", "[ff] lacks ['next_state']"),
    ("master = [", "mastr = [", "[storage] must hold exactly master and slave, not ['mastr', 'slave']"),
    ('slave  = ["SA", "SB", "SF"]', 'slave = ["SA", "SB", "SF"]\nthird = ["X"]',
     "[storage] must hold exactly master and slave, not ['master', 'slave', 'third']"),
    ('slave  = ["SA", "SB", "SF"]\n', "", "[storage] must hold exactly master and slave, not ['master']"),
    ('master = ["MA", "MB", "MF"]', "master = []", "[storage] master must be a list of net names"),
    ("[storage]", "[latches]", "unknown keys ['latches']"),
    ("[[upset_pair]]", "[[upset_pairs]]", "unknown keys ['upset_pairs']"),
])
def test_faulty_flip_flop_tables_are_refused(tmp_path, old, new, message):
    folder = write_cell(tmp_path, old, new)
    with pytest.raises(ConfigError) as error:
        config.cell("hv_dfrbp_1", folder)
    assert message in str(error.value)


def test_storage_of_a_logic_cell_is_refused(tmp_path):
    folder = write_cell(tmp_path, 'kind = "flip_flop"', 'kind = "logic"')
    with pytest.raises(ConfigError, match="only it"):
        config.cell("hv_dfrbp_1", folder)


# ============================================================================
#  Stimulus
# ============================================================================

def test_pulse_wider_than_its_ramp_reaches_the_rail():
    wave = sequential.Wave(VDD)
    wave.pulse(1e-9, 0.5e-9, 0.2e-9, True)
    assert max(v for _, v in wave.points) == VDD
    assert [t for t, v in wave.points if v == VDD] == pytest.approx([1.1e-9, 1.4e-9])


def test_narrow_pulse_keeps_its_half_swing_width():
    wave = sequential.Wave(VDD)
    wave.pulse(1e-9, 0.1e-9, 0.4e-9, True)
    (t0, v0), (t1, v1), (t2, v2) = wave.points[1:]
    assert v0 == v2 == 0.0 and 0.5 * VDD < v1 < VDD
    # half swing is crossed 0.1 ns apart on the two slopes
    up = t0 + (t1 - t0) * (VDD / 2) / v1
    down = t1 + (t2 - t1) * (v1 - VDD / 2) / v1
    assert down - up == pytest.approx(0.1e-9)


def test_narrow_low_pulse_from_high():
    wave = sequential.Wave(VDD, high=True)
    wave.pulse(1e-9, 0.1e-9, 0.4e-9, False)
    assert 0 < wave.points[2][1] < 0.5 * VDD


def test_overlapping_edges_are_refused():
    wave = sequential.Wave(VDD)
    wave.edge(1e-9, 0.2e-9, True)
    with pytest.raises(sequential.SearchError):
        wave.edge(1.05e-9, 0.2e-9, False)


@pytest.mark.parametrize("kind, role, edge, prior, final", [
    ("setup_rising", "data", "rise", 0, 1),
    ("setup_rising", "data", "fall", 1, 0),
    ("hold_rising", "data", "rise", 1, 0),
    ("hold_rising", "data", "fall", 0, 1),
    ("recovery_rising", "reset", "rise", 0, 1),
    ("removal_rising", "reset", "rise", 0, 0),
    ("min_pulse_width", "clock", "rise", 0, 1),
    ("min_pulse_width", "clock", "fall", 0, 1),
    ("min_pulse_width", "reset", "fall", 1, 0),
])
@pytest.mark.parametrize("value", [-0.3e-9, 0.0, 0.4e-9])
def test_constraint_cases_place_the_edge_under_test(kind, role, edge, prior, final, value):
    case = sequential.constraint_case(FF, kind, role, edge, 0.25, 2.0, value, VDD)
    assert (case.prior, case.final) == (prior, final)
    assert case.check < case.stop and 0 < case.step <= sequential.LARGEST_STEP
    for wave in case.waves.values():
        times = [t for t, _ in wave.points]
        assert times == sorted(times)
        assert times[-1] < case.stop
    if kind == "min_pulse_width":
        pin = FF.pin(role)
        assert pulse_width(case.waves[pin].points, edge == "rise" if role == "clock" else False) \
            == pytest.approx(max(value, 0.0), abs=1e-15)


def pulse_width(points, high):
    """Time between the half-swing crossings of a pulse; zero where it never passes half swing."""
    middle = VDD / 2
    beyond = [(v > middle) if high else (v < middle) for _, v in points]
    if not any(beyond):
        return 0.0
    first = beyond.index(True)
    last = len(beyond) - 1 - beyond[::-1].index(True)
    assert 0 < first <= last < len(points) - 1, points
    assert all(beyond[first:last + 1]), f"the pulse passes half swing twice: {points}"

    def crossing(a, b):
        (t0, v0), (t1, v1) = a, b
        return t0 + (t1 - t0) * (middle - v0) / (v1 - v0)

    return crossing(points[last], points[last + 1]) - crossing(points[first - 1], points[first])


@pytest.mark.parametrize("points, high, width", [
    ([(0, 0), (1, 0), (2, VDD), (3, VDD), (4, 0)], True, 2.0),
    ([(0, VDD), (1, VDD), (2, 0), (4, VDD)], False, 1.5),
    ([(0, 0), (1, 0), (2, VDD / 2), (3, 0)], True, 0.0),
])
def test_pulse_width_reads_the_half_swing_points(points, high, width):
    assert pulse_width(points, high) == pytest.approx(width)


def test_setup_offset_is_between_half_swing_points():
    case = sequential.constraint_case(FF, "setup_rising", "data", "rise", 0.25, 2.0, 0.1e-9, VDD)
    data = case.waves["D"].points
    clock = case.waves["CLK"].points
    data_middle = (data[-2][0] + data[-1][0]) / 2
    clock_middle = (clock[-2][0] + clock[-1][0]) / 2
    assert clock_middle - data_middle == pytest.approx(0.1e-9)


def test_unknown_constraint_is_refused():
    with pytest.raises(ConfigError):
        sequential.constraint_case(FF, "skew_rising", "data", "rise", 0.25, 0.25, 0.0, VDD)


# ============================================================================
#  Judging a trial
# ============================================================================

def wave(points):
    times = [t for t, _ in points]
    return times, [0.0] * len(times), [v for _, v in points]


CASE = sequential.Case({}, {}, check=1.0, prior=0, final=1, stop=5.0, step=0.01)


def test_clean_transition_works():
    assert sequential.judge(wave([(0, 0), (1, 0), (2, VDD), (5, VDD)]), CASE, VDD)


def test_wrong_final_value_fails():
    assert not sequential.judge(wave([(0, 0), (1, 0), (5, 0)]), CASE, VDD)


def test_unsettled_output_fails():
    assert not sequential.judge(wave([(0, 0), (1, 0), (2, VDD), (5, 0.85 * VDD)]), CASE, VDD)


def test_glitch_before_the_right_value_fails():
    points = [(0, 0), (1, 0), (1.5, VDD), (2, 0), (3, VDD), (5, VDD)]
    assert not sequential.judge(wave(points), CASE, VDD)


def test_wrong_prior_state_is_an_error():
    with pytest.raises(SimulationError, match="before the trial"):
        sequential.judge(wave([(0, VDD), (1, VDD), (5, VDD)]), CASE, VDD)


# ============================================================================
#  Leakage states
# ============================================================================

def test_a_cleared_flip_flop_holds_only_zero():
    states = sequential.leakage_states(FF, ["CLK", "D", "RESET_B"])
    assert len(states) == 12
    assert all(stored == 0 for state, stored in states if state["RESET_B"] == 0)
    assert sum(1 for state, stored in states if state["RESET_B"]) == 8


def test_latch_levels_alternate_along_each_loop():
    levels = sequential.start_levels(FF, 1, 0, 1, 1, VDD)
    assert levels == {"MA": 0.0, "MB": VDD, "MF": 0.0, "SA": VDD, "SB": 0.0, "SF": VDD}


def test_open_master_follows_data():
    levels = sequential.start_levels(FF, 0, 0, 1, 1, VDD)
    assert (levels["MA"], levels["MB"], levels["SA"]) == (VDD, 0.0, VDD)


def test_cleared_levels():
    assert sequential.start_levels(FF, 1, 1, 0, 0, VDD)["MA"] == VDD
    with pytest.raises(ConfigError):
        sequential.start_levels(FF, 0, 1, 0, 1, VDD)


@pytest.mark.parametrize("clock, data, master", [
    (0, 0, (VDD, 0.0, VDD)),
    (0, 1, (0.0, VDD, VDD)),
    (1, 0, (VDD, 0.0, VDD)),
    (1, 1, (VDD, 0.0, VDD)),
])
def test_reset_holds_the_master_nand_high(clock, data, master):
    levels = sequential.start_levels(FF, clock, data, 0, 0, VDD)
    assert (levels["MA"], levels["MB"], levels["MF"]) == master
    assert (levels["SA"], levels["SB"], levels["SF"]) == (0.0, VDD, 0.0)


def test_cleared_levels_match_the_operating_point(tmp_path):
    """With RESET_B low every storage net has one level, so ngspice's .op needs no nodeset."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    states = [(clock, data) for clock in (0, 1) for data in (0, 1)]
    nets = [net.lower() for latch in FF.storage for net in latch]
    lines = ["* hv_dfrbp_1 cleared, one instance per CLK and D",
             f".lib {models / 'cornerMOShv.lib'} mos_tt",
             f'.include "{ROOT / "cells" / "hv_dfrbp_1" / "hv_dfrbp_1.spice"}"',
             f"vhigh vddh 0 {VDD}", "vcore vdd 0 1.2", "vlow rb 0 0"]
    for clock, data in states:
        pins = " ".join("vddh" if level else "0" for level in (clock, data))
        lines.append(f"x{clock}{data} {pins} rb q{clock}{data} qn{clock}{data} vdd vddh 0 hv_dfrbp_1")
    lines += [".control", "op"]
    lines += [f"print v(x{clock}{data}.{net})" for clock, data in states for net in nets]
    lines += [".endc", ".end"]
    output = ngspice_output(tmp_path, "\n".join(lines) + "\n")

    found = {(int(match[0]), int(match[1]), match[2]): float(match[3]) for match in re.findall(
        r"^v\(x(\d)(\d)\.(\w+)\)\s*=\s*(\S+)", output, re.M)}
    assert len(found) == len(states) * len(nets), output
    for clock, data in states:
        wanted = sequential.start_levels(FF, clock, data, 0, 0, VDD)
        for net, level in wanted.items():
            assert found[clock, data, net.lower()] == pytest.approx(level, abs=0.05 * VDD), \
                (clock, data, net)


def leakage_rows(q_of):
    return [[index, -1e-12, -1e-13, q_of(stored)]
            for index, (state, stored) in enumerate(sequential.leakage_states(FF, ["CLK", "D", "RESET_B"]))]


CORNER = type("Corner", (), {"vdd": VDD, "vdd_core": 1.2})()


def test_leakage_states_name_the_stored_value():
    found = sequential.leakage_from(leakage_rows(lambda stored: stored * VDD), CORNER, FF, ["CLK", "D", "RESET_B"])
    assert len(found) == 12
    assert found[-1][0] == "CLK & D & RESET_B & Q & !Q_N"
    assert found[-1][1] == pytest.approx(1e-12 * VDD + 1e-13 * 1.2)


def test_a_state_that_loses_its_value_is_an_error():
    with pytest.raises(SimulationError, match="does not hold"):
        sequential.leakage_from(leakage_rows(lambda stored: 0.0), CORNER, FF, ["CLK", "D", "RESET_B"])


def test_missing_leakage_rows_are_an_error():
    rows = leakage_rows(lambda stored: stored * VDD)
    rows.pop()
    with pytest.raises(SimulationError):
        sequential.leakage_from(rows, CORNER, FF, ["CLK", "D", "RESET_B"])


# ============================================================================
#  Search order of a table
# ============================================================================

def test_every_point_after_the_first_starts_from_a_point_already_found():
    order = sequential.table_order(3, 3)
    assert [point for point, _ in order] == sorted(point for point, _ in order)
    done = set()
    for point, neighbour in order:
        assert neighbour is None or neighbour in done
        done.add(point)
    assert len(done) == 9 and order[0] == ((0, 0), None)
