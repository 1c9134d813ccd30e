# ----------------------------------------------------------------------------
#  test_power.py    OpenSTA power against ngspice energy
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from char import config, liberty, measure, power, sequential
from char.arcs import drivers_of, ports_of
from char.config import CellSpec
from char.measure import Edge, Point
from char.power import PowerCheckError
from char.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "hvcells_tt_3p30V_25C.lib"
DOUBLE_COUNT = ROOT / "tests" / "cases" / "power_dfrbp_double_count.lib"
EXTRACTED = ROOT / "build" / "extracted"
VDD = 3.3

REPORT = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.713415e-05 1.089000e-06 5.359031e-12 4.822315e-05 100.0%
Combinational        0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                4.713415e-05 1.089000e-06 5.359031e-12 4.822315e-05 100.0%
                            97.7%         2.3%         0.0%
"""


def tt():
    found = [corner for corner in config.corners() if corner.name == "tt"]
    if len(found) != 1:
        pytest.fail("no single Liberty corner tt")
    return found[0]


# ============================================================================
#  report_power reading
# ============================================================================

def test_total_line_is_read():
    assert power.total_power(REPORT) == pytest.approx(4.822315e-05)


@pytest.mark.parametrize("text", [
    REPORT.replace("Total                4.7", "Sum                  4.7"),
    REPORT.replace("4.822315e-05 100.0%\n  ", "4.82x315e-05 100.0%\n  "),
    REPORT.replace("4.822315e-05 100.0%\n  ", "nan 100.0%\n  "),
    REPORT.replace("4.822315e-05 100.0%\n  ", "5.822315e-05 100.0%\n  "),
    REPORT + REPORT,
    "",
])
def test_missing_or_garbled_total_fails(text):
    with pytest.raises(PowerCheckError):
        power.total_power(text)


# ============================================================================
#  Comparison limit
# ============================================================================

@pytest.mark.parametrize("ratio, agrees", [
    (1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_five_percent_in_both_directions(ratio, agrees):
    assert power.Comparison("case", 10e-12, ratio * 10e-12).agrees is agrees


def test_error_is_taken_against_ngspice():
    assert power.Comparison("case", 10e-12, 12e-12).error == pytest.approx(0.2)
    assert power.Comparison("case", 12e-12, 10e-12).error == pytest.approx(1 / 6)


# ============================================================================
#  Waves, VCD and output moves
# ============================================================================

def ramp_wave(edges, stop=10e-9):
    """Time and volts of a wave with 10 ps ramps at the given (time, high) edges."""
    times, volts, level = [0.0], [0.0], 0.0
    for at, high in edges:
        times += [at, at + 10e-12]
        volts += [level, VDD if high else 0.0]
        level = VDD if high else 0.0
    times.append(stop)
    volts.append(level)
    return times, volts


def test_vcd_holds_each_crossing_once_for_port_and_pin():
    waves = {"A": ramp_wave([(2e-9, True), (4e-9, False)]), "X": ramp_wave([(3e-9, True)])}
    text = power.vcd(waves, (1e-9, 9e-9), VDD)
    assert text.count("$var wire 1 ! A $end") == 2
    lines = text.splitlines()
    assert lines[lines.index("$dumpvars") + 1:lines.index("$dumpvars") + 3] == ["0!", '0"']
    assert "#1005" in lines and "#2005" in lines and "#3005" in lines
    assert lines[-1] == "#8000"


def test_output_that_never_moves_fails():
    sequence = power.Sequence("cell", {"A": (False, [])}, ("X",), (1e-9, 9e-9), {}, {"X": 0})
    with pytest.raises(PowerCheckError, match="never moves"):
        power.check_moves("case", sequence, {"X": ramp_wave([])}, VDD)


def test_output_moving_only_before_the_window_is_checked_by_count():
    sequence = power.Sequence("cell", {"A": (False, [])}, ("X",), (1e-9, 9e-9), {}, {"X": 0})
    power.check_moves("case", sequence, {"X": ramp_wave([(0.5e-9, True)])}, VDD)
    with pytest.raises(PowerCheckError, match="times in the window"):
        power.check_moves("case", sequence, {"X": ramp_wave([(0.5e-9, True), (5e-9, False)])}, VDD)


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "waves.data"
    path.write_text("time v(a) v(x)\n0 0 0\n1e-9 x 0\n")
    with pytest.raises(PowerCheckError):
        power.read_waves(path, ["A", "X"])
    with pytest.raises(PowerCheckError):
        power.read_waves(tmp_path / "missing.data", ["A", "X"])


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(PowerCheckError, match="no Liberty"):
        power.report_power(tmp_path, tmp_path / "missing.lib", "hv_inv_1", ["A"], ["Y"], None, "")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PowerCheckError, match="not on PATH"):
        power.report_power(tmp_path, DOUBLE_COUNT, "hv_dfrbp_1", ["CLK"], ["Q"], "CLK", "")


def test_sta_error_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text("library (broken) {\n  cell (\n")
    with pytest.raises(PowerCheckError, match="sta"):
        power.report_power(tmp_path / "sta", broken, "hv_dfrbp_1", ["CLK"], ["Q"], "CLK",
                           power.vcd({"CLK": ramp_wave([(2e-9, True)]), "Q": ramp_wave([])},
                                     (1e-9, 9e-9), VDD))


# ============================================================================
#  One group for each energy
# ============================================================================

FF = sequential.FlipFlop("CLK", "D", "RESET_B", "Q", "Q_N", (("MA",), ("SA",)))


def fake_job(related, energy_first, energy_second):
    """A one-point arc job whose edges draw the given VDDH energies (J)."""
    corner = tt()
    spec = CellSpec(name="dff", kind="flip_flop", inputs=["CLK", "D", "RESET_B"], outputs=["Q", "Q_N"])
    job = sequential.SequentialArcJob(corner, spec, FF, related, [], Path("."), Path("."))
    edge = Edge(1e-10, 1e-10)
    for into in (job.points, job.twin):
        into[(0, 0)] = Point(1e-12, 100, edge, edge, -1e-14, 1e-14,
                             -energy_first / corner.vdd, -energy_second / corner.vdd, 1e-9, 1e-9)
    return job


PINS = sequential.PinEnergy({"clock_rise": [0.1], "clock_fall": [0.2], "reset_fall": [0.05],
                             "reset_rise": [0.0], "data_rise": [0.1], "data_fall": [0.1]}, {})


def test_storing_edge_is_split_between_the_outputs_after_the_clock_and_load():
    load = 0.01 * power.PF * VDD * VDD
    job = fake_job("CLK", 0.7e-12 + load, 0.5e-12 + load)
    state = sequential.sequential_tables(job, "Q", (0.08,), (0.01,), 0.0, PINS)
    inverse = sequential.sequential_tables(job, "Q_N", (0.08,), (0.01,), 0.0, PINS)
    assert state.rise_power[0][0] == pytest.approx(0.3)
    assert inverse.fall_power[0][0] == pytest.approx(0.3)
    assert state.fall_power[0][0] == pytest.approx(0.2)
    assert inverse.rise_power[0][0] == pytest.approx(0.2)
    # the clock's own rise and the two halves give back the whole edge
    assert PINS.energy["clock_rise"][0] + state.rise_power[0][0] + inverse.fall_power[0][0] \
        == pytest.approx(0.7)


def test_clearing_edge_is_split_after_the_reset_pin_energy():
    load = 0.01 * power.PF * VDD * VDD
    job = fake_job("RESET_B", 0.45e-12 + load, 0.0)
    state = sequential.sequential_tables(job, "Q", (0.08,), (0.01,), 0.0, PINS)
    inverse = sequential.sequential_tables(job, "Q_N", (0.08,), (0.01,), 0.0, PINS)
    assert state.fall_power[0][0] == pytest.approx(0.2)
    assert inverse.rise_power[0][0] == pytest.approx(0.2)


def test_pin_energy_for_a_different_slew_count_fails():
    job = fake_job("CLK", 1e-12, 1e-12)
    pins = sequential.PinEnergy({event: values * 2 for event, values in PINS.energy.items()}, {})
    with pytest.raises(SimulationError, match="pin energies"):
        sequential.sequential_tables(job, "Q", (0.08,), (0.01,), 0.0, pins)


def test_still_edges_of_nand_and_andxor():
    nand = measure.still_edges(["A", "B"], {"Y": "!(A & B)"})
    assert [(edge.related, edge.when) for edge in nand] == [("A", "!B"), ("B", "!A")]
    andxor = measure.still_edges(["A", "B", "C"], {"X": "(A & B) ^ C"})
    assert [(edge.related, edge.when) for edge in andxor] == [
        ("A", "!B & !C"), ("A", "!B & C"), ("B", "!A & !C"), ("B", "!A & C")]
    assert measure.still_edges(["A"], {"Y": "!A"}) == []


def test_still_energy_goes_in_the_input_pin_with_its_when():
    spec = CellSpec(name="nand", kind="combinational", inputs=["A", "B"], outputs=["Y"],
                    functions={"Y": "!(A & B)"})
    edge = measure.still_edges(spec.inputs, spec.functions)[0]
    energy = measure.StillEnergy(edge, (0.02, 0.08), [-0.04, -0.03], [0.04, 0.05])
    text = "\n".join(liberty.cell(spec, 1.0, [("", 1e-12)], [], (0.01,), [energy]))
    pin = text.split("pin (A) {")[1].split("pin (B)")[0]
    assert 'when : "!B";' in pin
    assert 'rise_power (pin_energy_5)' in pin and 'values ("-0.04000, -0.03000");' in pin
    assert "internal_power" not in text.split("pin (B) {")[1]


# ============================================================================
#  Second simulation: ngspice against OpenSTA
# ============================================================================

def flop():
    spec = config.cell("hv_dfrbp_1")
    netlist = EXTRACTED / "hv_dfrbp_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract")
    return spec, sequential.flip_flop(spec), netlist.resolve()


def flop_comparison(folder, toggling, path):
    spec, ff, netlist = flop()
    sequence = power.flop_sequence(ff, spec.name, toggling, tt().vdd)
    name = f"hv_dfrbp_1 D {'toggling' if toggling else 'held high'} with {path.name}"
    found = power.compare(name, folder, sequence, netlist, ports_of(spec, netlist), tt(), path, ff.clock)
    print(found.line())
    return found


@pytest.mark.parametrize("toggling", [True, False])
def test_flip_flop_energy_agrees(tmp_path, toggling):
    assert LIBERTY.is_file(), f"{LIBERTY} is missing"
    found = flop_comparison(tmp_path, toggling, LIBERTY)
    assert found.agrees, found.line()


def test_flip_flop_with_double_counted_edges_fails(tmp_path):
    found = flop_comparison(tmp_path, True, DOUBLE_COUNT)
    assert not found.agrees, found.line()
    assert found.sta > found.spice


ANDXOR = [
    pytest.param("A", {"B": 1, "C": 0}, {}, 2 * power.CYCLES, id="A_with_B_high"),
    pytest.param("C", {"A": 0, "B": 0}, {}, 2 * power.CYCLES, id="C_with_A_B_low"),
    pytest.param("A", {"B": 0, "C": 0}, {"B": 1}, 0, id="A_with_B_low"),
]


@pytest.mark.parametrize("pin, held, before, moves", ANDXOR)
def test_andxor3_energy_agrees(tmp_path, pin, held, before, moves):
    # pytest.fail, not assert, because a listed miss counts only an AssertionError as its miss
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} is missing")
    spec = config.cell("hv_andxor3_1")
    netlist = (EXTRACTED / "hv_andxor3_1.spice").resolve()
    sequence = power.toggle_sequence(spec.name, pin, held, {"X": moves}, drivers_of(spec, EXTRACTED),
                                     before)
    name = f"hv_andxor3_1 {pin} toggling with " + ", ".join(f"{side}={value}" for side, value in held.items())
    found = power.compare(name, tmp_path, sequence, netlist, ports_of(spec, netlist), tt(), LIBERTY)
    print(found.line())
    assert found.agrees, found.line()


# ============================================================================
#  Input edges that move no output
# ============================================================================

NAND_EDGE = measure.StillEdge("A", (("B", 0),))


def level_at(wave, t):
    """Volts of a piecewise-linear wave at time t."""
    times, volts = wave
    for k in range(1, len(times)):
        if times[k - 1] <= t <= times[k]:
            if times[k] == times[k - 1]:
                return volts[k]
            share = (t - times[k - 1]) / (times[k] - times[k - 1])
            return volts[k - 1] + share * (volts[k] - volts[k - 1])
    return volts[-1]


def still_wave(folder, slew, output_edges=()):
    """A still run's wave: the input's two cycles, the output at 0 but for the given edges."""
    _, rise, fall, stop = measure.still_schedule(slew)
    period = fall - rise
    inputs = ramp_wave([(rise - 2 * period, True), (rise - period, False), (rise, True), (fall, False)],
                       stop)
    outputs = ramp_wave(list(output_edges), stop)
    times = sorted(set(inputs[0]) | set(outputs[0]))
    lines = ["time v(in) v(out_Y)"]
    for t in times:
        lines.append(f"{t:.6e} {level_at(inputs, t):.6f} {level_at(outputs, t):.6f}")
    (folder / measure.still_name(0, "Y")).write_text("\n".join(lines) + "\n")


def test_still_schedule_measures_the_second_cycle():
    ramp, rise, fall, stop = measure.still_schedule(0.08)
    period = fall - rise
    assert rise == pytest.approx(measure.T1 + 2 * period)
    assert stop - fall == pytest.approx(period)
    assert period == pytest.approx(ramp + measure.hold_time(ramp, 0.0))


def test_still_energy_is_read_from_the_second_cycle(tmp_path):
    still_wave(tmp_path, 0.08)
    energy = measure.still_energy([[0, 1e-14, -2e-14]], tmp_path, NAND_EDGE, ["Y"], tt(), (0.08,), 0.0)
    assert energy.rise_power == pytest.approx([-1e-14 * tt().vdd / power.PF])
    assert energy.fall_power == pytest.approx([2e-14 * tt().vdd / power.PF])


def test_still_energy_fails_when_the_output_moves(tmp_path):
    _, rise, _, _ = measure.still_schedule(0.08)
    still_wave(tmp_path, 0.08, [(rise + 0.5e-9, True)])
    with pytest.raises(SimulationError, match="moves"):
        measure.still_energy([[0, 1e-14, -2e-14]], tmp_path, NAND_EDGE, ["Y"], tt(), (0.08,), 0.0)


def test_still_energy_with_a_row_missing_fails(tmp_path):
    still_wave(tmp_path, 0.08)
    with pytest.raises(SimulationError):
        measure.still_energy([[0, 1e-14, -2e-14]], tmp_path, NAND_EDGE, ["Y"], tt(), (0.08, 0.25), 0.0)
