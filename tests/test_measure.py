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


def run_points(folder, name, netlist, slews, loads, steps=None):
    """Points of one arc of a cell, by char's passes or at the steps given."""
    spec = config.CellSpec(name, "logic", ["A"], ["Y"], {"Y": "!A"})
    ports = arcs.ports_of(spec, netlist)
    job = arcs.ArcJob(tt(), spec, INVERTING, ports, netlist, folder)
    if steps is None:
        arcs.run_arcs([job], slews, loads, Serial)
        return job.points, job.runs
    return arcs.run_pass(job, steps, slews, loads), 1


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
    (" time v(in) v(out)\n 0 0 0\n 1e-9 0\n", "three finite values"),
    (" time v(in) v(out)\n 0 0 0\n 1e-9 0 nan\n", "three finite values"),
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
#  Steps that follow the output edge
# ============================================================================

def point(step, rise_slew, fall_slew):
    return measure.Point(step, 1000, measure.Edge(1e-10, rise_slew), measure.Edge(1e-10, fall_slew),
                         0, 0, 0, 0, 1e-9, 1e-9)


@pytest.mark.parametrize("slews", [(40e-12, 80e-12), (80e-12, 40e-12)])
def test_edge_step_follows_the_faster_edge(slews):
    assert measure.edge_step(1e-9, slews) == pytest.approx(40e-12 / measure.EDGE_STEPS)


def test_edge_step_is_never_above_the_coarse_step():
    ramp = 0.05e-9
    assert measure.edge_step(ramp, (1e-9, 1e-9)) == measure.coarse_step(ramp)


def test_point_at_the_least_edge_steps_is_resolved():
    slew = 64e-12
    at_limit = point(slew / measure.LEAST_EDGE_STEPS, slew, 2 * slew)
    just_past = point(slew / measure.LEAST_EDGE_STEPS * 1.001, 2 * slew, slew)
    assert measure.steps_wanted({(0, 0): at_limit}, (0.25,), (0.002,)) == {}
    wanted = measure.steps_wanted({(0, 0): just_past}, (0.25,), (0.002,))
    assert wanted == {(0, 0): pytest.approx(slew / measure.EDGE_STEPS)}


def test_new_points_start_coarse():
    wanted = measure.steps_wanted({}, (0.02, 2.0), (0.002,))
    assert wanted == {(0, 0): measure.coarse_step(measure.ramp_of(0.02)),
                      (1, 0): measure.coarse_step(measure.ramp_of(2.0))}


def test_point_that_cannot_get_finer_stays_unresolved():
    stuck = point(measure.SMALLEST_STEP, 1e-12, 1e-12)
    assert measure.steps_wanted({(0, 0): stuck}, (0.25,), (0.002,)) == {}
    assert measure.unresolved({(0, 0): stuck}) == [(0, 0)]


def test_step_converges_at_a_fast_output_edge(tmp_path):
    """tt, 0.25 ns input and 0.002 pF: char's passes against the same deck at 0.25 ps."""
    assert NETLIST.is_file(), "run make first: no extracted netlist"
    slews, loads = (0.25,), (0.002,)
    found, runs = run_points(tmp_path / "char", "hv_inv_1", NETLIST, slews, loads)
    fine, _ = run_points(tmp_path / "fine", "hv_inv_1", NETLIST, slews, loads, {(0, 0): 0.25e-12})
    finer, _ = run_points(tmp_path / "finer", "hv_inv_1", NETLIST, slews, loads, {(0, 0): 0.125e-12})
    ours, reference, check = found[(0, 0)], fine[(0, 0)], finer[(0, 0)]
    assert runs == 2, "the coarse first pass must have been refined at this point"
    for edge in ("in_rise", "in_fall"):
        # the reference has converged: halving its step moves it by under 0.05 %
        assert getattr(check, edge).slew == pytest.approx(getattr(reference, edge).slew, rel=5e-4)
        assert getattr(ours, edge).slew == pytest.approx(getattr(reference, edge).slew, rel=0.01)
        assert getattr(ours, edge).delay == pytest.approx(getattr(reference, edge).delay, rel=0.01)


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

def test_transient_past_its_bound_fails(tmp_path):
    assert NETLIST.is_file(), "run make first: no extracted netlist"
    ports = spice.subckt_ports(NETLIST, "hv_inv_1")
    deck = measure.arc_deck("hv_inv_1", ports, NETLIST, tt(), INVERTING, (0.25,), (0.002,),
                            {(0, 0): measure.coarse_step(measure.ramp_of(0.25))})
    bounds = re.findall(r"^stop after (\d+)$", deck, re.MULTILINE)
    assert len(bounds) == 1 and int(bounds[0]) > 50
    with pytest.raises(spice.SimulationError, match="reached its bound of 50 time points"):
        spice.run(tmp_path, re.sub(r"^stop after \d+$", "stop after 50", deck, flags=re.MULTILINE))


def test_every_transient_carries_a_bound():
    deck = measure.arc_deck("hv_x", ["A", "Y", "VDD", "VDDH", "VSS"], Path("x.spice"), tt(), INVERTING,
                            (0.02, 2.0), (0.002, 0.2), {(0, 0): 1e-12, (1, 1): 2e-11})
    lines = deck.splitlines()
    trans = [n for n, line in enumerate(lines) if line.startswith("tran ")]
    assert len(trans) == 2
    for n in trans:
        assert lines[n - 2] == "delete all" and lines[n - 1].startswith("stop after ")


def test_bound_grows_with_the_run():
    assert measure.point_budget(10e-9, 1e-12) > measure.point_budget(5e-9, 1e-12)
    assert measure.point_budget(10e-9, 1e-12) > measure.point_budget(10e-9, 2e-12)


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
