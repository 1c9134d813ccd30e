# ----------------------------------------------------------------------------
#  test_measure.py    edges, steps and energy of the arc runs
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from char import arcs, config, logic, measure, spice
from char.libread import parse as parse_liberty, table
from conftest import corner, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
TT_LIB = ROOT / "lib" / "hvcells_tt_3p30V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / "hv_inv_1.spice"
INVERTING = logic.Arc("A", "Y", "negative_unate", ())


def tt():
    return corner("tt")


class Serial:
    """Stands in for the worker pool: runs each job in turn."""

    @staticmethod
    def map(function, items):
        return [function(item) for item in items]


def run_points(folder, name, netlist, slews, loads):
    """Points of one arc of a cell, as char runs them."""
    spec = config.CellSpec(name, "logic", ["A"], ["Y"], {"Y": "!A"})
    ports = arcs.ports_of(spec, netlist)
    job = arcs.ArcJob(tt(), spec, INVERTING, ports, netlist, folder)
    arcs.run_arcs([job], slews, loads, Serial)
    return job.points, job.runs


# ============================================================================
#  Edges in their windows
# ============================================================================

def ramp(times, start, length, low, high):
    return [low if t <= start else high if t >= start + length
            else low + (high - low) * (t - start) / length for t in times]


def wave_with(output_extra):
    """An input rising at 1 ns, and an output falling 0.2 ns later, plus extra."""
    times = [k * 1e-11 for k in range(501)]
    inputs = ramp(times, 1e-9, 0.5e-9, 0.0, 3.0)
    outputs = [value + extra for value, extra in
               zip(ramp(times, 1.2e-9, 0.5e-9, 3.0, 0.0), output_extra(times))]
    return times, inputs, outputs


def test_clean_edge_is_measured():
    wave = wave_with(lambda times: [0.0] * len(times))
    edge = measure.output_edge(wave, 3.0, 1e-9, 4e-9, 1, -1)
    assert edge.delay == pytest.approx(0.2e-9)
    assert edge.slew == pytest.approx(0.3e-9)


def test_glitch_before_the_input_edge_is_not_taken():
    wave = wave_with(lambda times: [-3.0 if 0.5e-9 <= t <= 0.6e-9 else 0.0 for t in times])
    edge = measure.output_edge(wave, 3.0, 1e-9, 4e-9, 1, -1)
    assert edge.delay == pytest.approx(0.2e-9)
    assert edge.slew == pytest.approx(0.3e-9)


def test_glitch_inside_the_window_fails():
    wave = wave_with(lambda times: [3.0 if 3.0e-9 <= t <= 3.1e-9 else 0.0 for t in times])
    with pytest.raises(spice.SimulationError, match="the output must cross"):
        measure.output_edge(wave, 3.0, 1e-9, 4e-9, 1, -1)


def test_glitch_through_one_slew_level_fails():
    wave = wave_with(lambda times: [-1.0 if 0.9e-9 < t < 1.1e-9 else 0.0 for t in times])
    with pytest.raises(spice.SimulationError, match="cross 2.4 V once down"):
        measure.output_edge(wave, 3.0, 0.9e-9, 4e-9, 1, -1)


def test_edge_of_the_wrong_sense_fails():
    wave = wave_with(lambda times: [0.0] * len(times))
    with pytest.raises(spice.SimulationError, match="once up"):
        measure.output_edge(wave, 3.0, 1e-9, 4e-9, 1, 1)


def test_output_that_never_switches_fails():
    times, inputs, _ = wave_with(lambda times: [0.0] * len(times))
    with pytest.raises(spice.SimulationError, match="found none"):
        measure.output_edge((times, inputs, [3.0] * len(times)), 3.0, 1e-9, 4e-9, 1, -1)


@pytest.mark.parametrize("text, message", [
    ("", "heading"),
    (" time v(in)\n 0 0\n", "heading"),
    (" time v(in) v(out)\n 0 0 0\n 1e-9 0 abc\n", "unreadable line"),
    (" time v(in) v(out)\n 0 0 0\n 1e-9 0\n", "needs 3 finite values"),
    (" time v(in) v(out)\n 0 0 0\n 1e-9 0 nan\n", "needs 3 finite values"),
    (" time v(in) v(out)\n 2e-9 0 0\n 1e-9 0 0\n", "time runs backwards"),
    (" time v(in) v(out)\n 0 0 0\n", "fewer than two"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "wave.data"
    path.write_text(text)
    with pytest.raises(spice.SimulationError, match=message):
        measure.read_wave(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="can't read the waveform"):
        measure.read_wave(tmp_path / "none.data")


# ============================================================================
#  RESULT rows and points
# ============================================================================

def write_clean_wave(folder, i, j, slew, load):
    """A waveform of the point with one clean edge each way, as wrdata writes it."""
    _, t2, stop = measure.schedule(slew, load)
    ramp = measure.ramp_of(slew)
    times = [k * stop / 2000 for k in range(2001)]
    inputs = [3.3 * min(max((t - measure.T1) / ramp, 0), 1) if t < t2
              else 3.3 * (1 - min(max((t - t2) / ramp, 0), 1)) for t in times]
    lines = [" time v(in) v(out_Y)"] + [f" {t:.12e} {v:.12e} {3.3 - v:.12e}" for t, v in zip(times, inputs)]
    (folder / measure.wave_name(i, j)).write_text("\n".join(lines) + "\n")


def row(i, j):
    return [i, j, 1000, -2e-14, 2e-14, -1e-14, -1e-14]


def test_points_are_read(tmp_path):
    write_clean_wave(tmp_path, 0, 0, 0.25, 0.002)
    found = measure.read_points([row(0, 0)], tmp_path, INVERTING, tt(), (0.25,), (0.002,), {(0, 0): 1e-12})
    assert found[(0, 0)].step == 1e-12
    assert found[(0, 0)].in_rise.slew == pytest.approx(0.25e-9, rel=1e-3)


@pytest.mark.parametrize("rows, message", [
    ([[0, 0, 1000, -2e-14]], "RESULT row with 4 values"),
    ([row(0, 1)], "not asked for once"),
    ([row(0, 0), row(0, 0)], "not asked for once"),
    ([], "0 RESULT rows for 1 points"),
])
def test_garbled_result_rows_fail(tmp_path, rows, message):
    write_clean_wave(tmp_path, 0, 0, 0.25, 0.002)
    with pytest.raises(spice.SimulationError, match=message):
        measure.read_points(rows, tmp_path, INVERTING, tt(), (0.25,), (0.002,), {(0, 0): 1e-12})


def test_missing_grid_point_fails():
    edge = measure.Edge(1e-10, 1e-10)
    points = {(0, 0): measure.Point(1e-12, 1000, edge, edge, 0, 0, 0, 0, 1e-9, 1e-9)}
    with pytest.raises(spice.SimulationError, match="1 points for 2 grid points"):
        measure.arc_tables(points, INVERTING, tt(), (0.1, 0.2), (0.01,), 0.0)


# ============================================================================
#  Step rule
# ============================================================================

def test_every_point_of_the_grid_gets_the_largest_step():
    steps = measure.grid_steps((0.02, 2.0), (0.002, 0.01, 0.2))
    assert steps == {(i, j): measure.LARGEST_STEP for i in range(2) for j in range(3)}


def test_arc_deck_runs_under_the_rule():
    deck = measure.arc_deck("hv_x", ["A", "Y", "VDD", "VDDH", "VSS"], Path("x.spice"), tt(), INVERTING,
                            (0.02, 2.0), (0.002, 0.2), measure.grid_steps((0.02, 2.0), (0.002, 0.2)))
    lines = deck.splitlines()
    assert f".option trtol={measure.TRTOL:g}" in lines
    trans = [line.split() for line in lines if line.startswith("tran ")]
    assert len(trans) == 4
    assert all(float(words[1]) == float(words[4]) == measure.LARGEST_STEP for words in trans)


def test_one_run_for_each_arc(tmp_path):
    assert NETLIST.is_file(), "run make first: no extracted netlist"
    found, runs = run_points(tmp_path, "hv_inv_1", NETLIST, (0.08, 0.7), (0.01,))
    assert runs == 1 and sorted(found) == [(0, 0), (1, 0)]
    assert all(point.step == measure.LARGEST_STEP for point in found.values())


# ============================================================================
#  A glitch before the input edge
# ============================================================================

def glitch_netlist(folder, glitch_at):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "glitch.spice"
    path.write_text(f".param glitch_at={glitch_at:g}\n" + (CASES / "glitch_inv.spice").read_text())
    return path


def test_glitch_before_the_first_edge_gives_the_right_delay(tmp_path):
    glitch_at = 20e-12
    assert glitch_at + 50e-12 < measure.T1, "the case's glitch must end before the input edge"
    netlist = glitch_netlist(tmp_path, glitch_at)
    found, _ = run_points(tmp_path / "run", "glitch_inv", netlist, (0.25,), (0.002,))
    tables = measure.arc_tables(found, INVERTING, tt(), (0.25,), (0.002,), 0.0)
    assert tables.cell_fall[0][0] == pytest.approx(0.100, rel=0.005)
    assert tables.cell_rise[0][0] == pytest.approx(0.100, rel=0.005)
    assert tables.fall_transition[0][0] == pytest.approx(0.25, rel=0.005)
    assert tables.rise_transition[0][0] == pytest.approx(0.25, rel=0.005)


def test_glitch_before_the_second_edge_fails(tmp_path):
    _, t2, _ = measure.schedule(0.25, 0.002)
    netlist = glitch_netlist(tmp_path, t2 - 0.5e-9)
    with pytest.raises(spice.SimulationError, match="the output must cross .* found down at .* up at"):
        run_points(tmp_path / "run", "glitch_inv", netlist, (0.25,), (0.002,))


# ============================================================================
#  Bound of time points
# ============================================================================

def rule_deck(bound=None):
    ports = spice.subckt_ports(NETLIST, "hv_inv_1")
    deck = measure.arc_deck("hv_inv_1", ports, NETLIST, tt(), INVERTING, (0.25,), (0.002,),
                            measure.grid_steps((0.25,), (0.002,)))
    if bound is not None:
        deck = re.sub(r"^stop after \d+$", f"stop after {bound}", deck, flags=re.MULTILINE)
    return deck


def test_transient_at_its_bound_fails(tmp_path):
    """The rule's own run takes some count of points; a bound of one more passes, of exactly it fails."""
    assert NETLIST.is_file(), "run make first: no extracted netlist"
    bounds = re.findall(r"^stop after (\d+)$", rule_deck(), re.MULTILINE)
    _, _, stop = measure.schedule(0.25, 0.002)
    assert bounds == [str(measure.point_budget(stop, measure.LARGEST_STEP, measure.ARC_EDGES))]
    rows = spice.run(tmp_path / "free", rule_deck())
    taken = int(rows[0][2])
    assert taken < int(bounds[0])
    assert int(spice.run(tmp_path / "above", rule_deck(taken + 1))[0][2]) == taken
    with pytest.raises(spice.SimulationError, match=f"reached its bound of {taken} time points"):
        spice.run(tmp_path / "at", rule_deck(taken))


def test_every_transient_carries_a_bound():
    deck = measure.arc_deck("hv_x", ["A", "Y", "VDD", "VDDH", "VSS"], Path("x.spice"), tt(), INVERTING,
                            (0.02, 2.0), (0.002, 0.2), {(0, 0): 1e-12, (1, 1): 2e-11})
    lines = deck.splitlines()
    trans = [n for n, line in enumerate(lines) if line.startswith("tran ")]
    assert len(trans) == 2
    for n in trans:
        assert lines[n - 2] == "delete all" and lines[n - 1].startswith("stop after ")


def test_bound_grows_with_the_window_and_the_edges():
    base = measure.point_budget(10e-9, 200e-12, 2)
    assert measure.point_budget(20e-9, 200e-12, 2) > base
    assert measure.point_budget(10e-9, 100e-12, 2) > base
    assert measure.point_budget(10e-9, 200e-12, 3) - base == measure.POINTS_PER_EDGE


def test_bound_without_edges_counts_steps_alone():
    """Fixed-step runs, such as the constraint trials, keep one bound per largest step."""
    assert measure.point_budget(10e-9, 1e-12) == measure.POINTS_PER_STEP * 10000 + measure.SPARE_POINTS


# ============================================================================
#  Energy of each output edge, by a deck written apart
# ============================================================================

def test_rise_and_fall_energy_agree_with_a_second_simulation(tmp_path):
    """Slew 0.08 ns and load 0.01 pF at tt, the second point of both indices."""
    assert NETLIST.is_file(), "run make first: no extracted netlist"
    deck = (CASES / "inv_energy.sp").read_text()
    deck = deck.replace("@MODELS@", str(KIT / "libs.tech" / "ngspice" / "models"))
    deck = deck.replace("@NETLIST@", str(NETLIST))
    found = run_ngspice(tmp_path, deck, ("e_out_rise_pj", "e_out_fall_pj"))

    power = parse_liberty(TT_LIB.read_text()).one("cell", "hv_inv_1").one("pin", "Y").one("internal_power")
    rise = table(power.one("rise_power"))[1][1]
    fall = table(power.one("fall_power"))[1][1]
    # 2 fJ is a few per cent of the rising edge's energy, and a swap would move both by |rise - fall|
    assert abs(rise - fall) > 0.02
    assert found["e_out_rise_pj"] == pytest.approx(rise, abs=0.002)
    assert found["e_out_fall_pj"] == pytest.approx(fall, abs=0.002)
