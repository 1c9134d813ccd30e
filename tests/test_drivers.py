# ----------------------------------------------------------------------------
#  test_drivers.py    side inputs held through a driving cell
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from char import config, logic, measure, spice
from conftest import corner

PORTS = ["A", "B", "C", "X", "VDD", "VDDH", "VSS"]


def tt():
    return corner("tt")


def inverter(pin, load=0.005):
    return measure.Driver(pin, "hv_inv_1", Path("/x/hv_inv_1.spice"), ("A", "Y", "VDD", "VDDH", "VSS"),
                          "A", "Y", logic.parse("!A"), load)


def write_cell(tmp_path, char_table):
    folder = tmp_path / "hv_x"
    folder.mkdir()
    (folder / "cell.toml").write_text(
        '[pins]\nA = "input"\nB = "input"\nX = "output"\n[function]\nX = "A & B"\n' + char_table)
    return folder


# ============================================================================
#  cell.toml
# ============================================================================

def test_drivers_read_with_their_load(tmp_path):
    folder = write_cell(tmp_path, '[char]\nside_drivers = {B = "hv_inv_1"}\nside_net_load_ff = 5\n')
    spec = config.cell("hv_x", folder)
    assert spec.drivers == {"B": "hv_inv_1"}
    assert spec.driver_load == pytest.approx(0.005)


def test_no_char_table_means_ideal_sources(tmp_path):
    spec = config.cell("hv_x", write_cell(tmp_path, ""))
    assert spec.drivers == {} and spec.driver_load == 0.0


@pytest.mark.parametrize("table", [
    '[char]\nside_drivers = {X = "hv_inv_1"}\nside_net_load_ff = 5\n',
    '[char]\nside_drivers = {Q = "hv_inv_1"}\nside_net_load_ff = 5\n',
    '[char]\nside_drivers = {B = "hv_inv_1"}\n',
    '[char]\nside_drivers = {B = "hv_inv_1"}\nside_net_load_ff = -0.001\n',
    '[char]\nside_drivers = {B = "hv_inv_1"}\nside_net_load_ff = "5f"\n',
    '[char]\nside_drivers = {B = "hv_inv_1"}\nside_net_load_ff = true\n',
    '[char]\nside_drivers = {B = 1}\nside_net_load_ff = 5\n',
    '[char]\nside_drivers = "hv_inv_1"\nside_net_load_ff = 5\n',
    '[char]\nside_net_load_ff = 5\n',
    '[char]\nside_drivers = {B = "hv_inv_1"}\nside_net_load_ff = 5\nside_slew = 1\n',
    '[char\nside_drivers = {B = "hv_inv_1"}\n',
])
def test_bad_driver_table_refused(tmp_path, table):
    with pytest.raises(config.ConfigError):
        config.cell("hv_x", write_cell(tmp_path, table))


def test_driver_without_its_netlist_fails(tmp_path):
    from char import arcs
    spec = config.CellSpec("hv_x", "logic", ["A", "B"], ["X"], {"X": "A & B"}, {"B": "hv_inv_1"}, 0.005)
    with pytest.raises(spice.SimulationError, match="no extracted netlist of the driver hv_inv_1"):
        arcs.drivers_of(spec, tmp_path)


# ============================================================================
#  Deck lines
# ============================================================================

@pytest.mark.parametrize("value, level", [(1, "0"), (0, "{vdd}")])
def test_inverter_input_is_the_opposite_level(value, level):
    lines = measure.driver_lines(inverter("B"), value)
    assert lines[0] == f"vside_B drive_B 0 {level}"
    assert lines[1] == "xdrive_B drive_B side_B vdd vddh_drive vss hv_inv_1"
    assert lines[2] == "cnet_B side_B 0 5e-15"


def test_constant_cell_can_not_drive():
    tie = measure.Driver("B", "hv_tiehi", Path("x"), ("Y", "VDDH", "VSS"), "A", "Y", logic.parse("A | !A"), 0.0)
    with pytest.raises(spice.SimulationError, match="can't drive B to 0"):
        tie.input_level(0)


def test_driver_with_a_strange_port_fails():
    odd = measure.Driver("B", "hv_odd", Path("x"), ("A", "Y", "VPB"), "A", "Y", logic.parse("!A"), 0.0)
    with pytest.raises(spice.SimulationError, match="VPB"):
        measure.driver_lines(odd, 1)


def test_only_side_inputs_are_driven():
    """A to X at B = 1, C = 0: B and C through their inverters, A from the ramp."""
    arc = logic.Arc("A", "X", "positive_unate", (("B", 1), ("C", 0)))
    deck = measure.arc_deck("hv_andxor3_1", PORTS, Path("/x/cell.spice"), tt(), arc, (0.25,), (0.002,),
                            {(0, 0): 1e-11}, (inverter("B"), inverter("C"), inverter("A")))
    lines = deck.splitlines()
    assert "vside_B drive_B 0 0" in lines and "vside_C drive_C 0 {vdd}" in lines
    assert not any(line.startswith(("vside_A", "xdrive_A", "cnet_A")) for line in lines)
    assert lines.count('.include "/x/hv_inv_1.spice"') == 1
    assert "vvddh_drive vddh_drive 0 {vdd}" in lines
    assert "xdut in side_B side_C out_X vdd vddh vss hv_andxor3_1" in lines


def test_drivers_keep_off_the_cells_supply():
    """The cell's energy is read from vvddh alone, so no driver may share it."""
    arc = logic.Arc("A", "X", "positive_unate", (("B", 1), ("C", 0)))
    deck = measure.arc_deck("hv_andxor3_1", PORTS, Path("/x/cell.spice"), tt(), arc, (0.25,), (0.002,),
                            {(0, 0): 1e-11}, (inverter("B"), inverter("C")))
    drivers = [line for line in deck.splitlines() if line.startswith("xdrive_")]
    assert len(drivers) == 2 and all(" vddh " not in f" {line} " for line in drivers)
