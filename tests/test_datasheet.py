# ----------------------------------------------------------------------------
#  test_datasheet.py    datasheet figures from Liberty
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from char import datasheet
from char.libread import LibertyError, index, parse, table

ROOT = Path(__file__).resolve().parents[1]
HV_LIB = ROOT / "lib" / "hvcells_tt_3p30V_25C.lib"


def library(rise_a=0.2, rise_b=0.3, leak_a=1.0, leak_b=4.0, power_unit="1nW", time_unit="1ns"):
    timing = """
      timing () {{
        related_pin : "{pin}";
        cell_rise (t) {{ index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("{v}, {v}", "{v}, {v}"); }}
        cell_fall (t) {{ index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("0.1, 0.1", "0.1, 0.1"); }}
      }}"""
    return parse(f"""library (x) {{
  time_unit : "{time_unit}";
  leakage_power_unit : "{power_unit}";
  capacitive_load_unit (1, pf);
  cell (c) {{
    area : 2.5;
    cell_leakage_power : 9;
    leakage_power () {{ when : "A"; value : {leak_a}; }}
    leakage_power () {{ when : "!A"; value : {leak_b}; }}
    pin (Y) {{ {timing.format(pin="A", v=rise_a)} {timing.format(pin="B", v=rise_b)} }}
  }}
}}""")


def test_interpolation_hits_grid_points_and_midpoints():
    lib = parse(HV_LIB.read_text())
    group = lib.one("cell", "hv_inv_1").one("pin", "Y").one("timing").one("cell_fall")
    rows, slews, loads = table(group), index(group, 1), index(group, 2)
    assert datasheet.interpolate(group, slews[1], loads[3]) == pytest.approx(rows[1][3])
    middle = (rows[1][3] + rows[1][4]) / 2
    assert datasheet.interpolate(group, slews[1], (loads[3] + loads[4]) / 2) == pytest.approx(middle)
    corner = (rows[1][3] + rows[1][4] + rows[2][3] + rows[2][4]) / 4
    assert datasheet.interpolate(group, (slews[1] + slews[2]) / 2,
                                 (loads[3] + loads[4]) / 2) == pytest.approx(corner)


@pytest.mark.parametrize("a, b", [(0.2, 0.3), (0.3, 0.2)])
def test_delay_is_the_slowest_arc_in_either_order(a, b):
    _, delay, _ = datasheet.figures(library(rise_a=a, rise_b=b), "c")
    assert delay == pytest.approx(300.0)


@pytest.mark.parametrize("a, b", [(1.0, 4.0), (4.0, 1.0)])
def test_leakage_is_the_worst_state_in_either_order(a, b):
    _, _, leakage = datasheet.figures(library(leak_a=a, leak_b=b), "c")
    assert leakage == pytest.approx(4000.0)


def test_units_are_converted():
    """4 nW is 4000 pW, and 0.3 in a ps library is 0.3 ps."""
    nano = datasheet.figures(library(), "c")
    pico = datasheet.figures(library(leak_a=1000, leak_b=4000, power_unit="1pW"), "c")
    assert nano[2] == pytest.approx(pico[2])
    slow = datasheet.figures(library(rise_a=0.2, rise_b=0.3, time_unit="1ps"), "c")
    assert slow[1] == pytest.approx(0.3)


def test_hv_inv_1_delay_is_its_table_entry():
    """At the grid point both ways of reading agree with the table itself."""
    cell = parse(HV_LIB.read_text()).one("cell", "hv_inv_1")
    timing = cell.one("pin", "Y").one("timing")
    worst = max(table(timing.one("cell_rise"))[1][1], table(timing.one("cell_fall"))[1][1])
    assert datasheet.figures(parse(HV_LIB.read_text()), "hv_inv_1")[1] == pytest.approx(worst * 1000)


@pytest.mark.parametrize("text", [
    'library (x) { time_unit : "1ns"; capacitive_load_unit (1, pf); cell (c) { area : 1; } }',
    'library (x) { time_unit : "1s"; leakage_power_unit : "1nW"; capacitive_load_unit (1, pf); }',
    'library (x) { time_unit : "1ns"; leakage_power_unit : "1nW"; capacitive_load_unit (1, nf); }',
])
def test_missing_or_strange_units_fail(text):
    with pytest.raises(LibertyError):
        datasheet.units(parse(text))


def test_cell_without_tables_or_leakage_fails():
    lib = parse('library (x) { time_unit : "1ns"; leakage_power_unit : "1nW"; '
                'capacitive_load_unit (1, pf); cell (c) { area : 1; pin (Y) { } } }')
    with pytest.raises(LibertyError):
        datasheet.figures(lib, "c")
    with pytest.raises(LibertyError):
        datasheet.worst_leakage(lib.one("cell", "c"))


@pytest.mark.parametrize("arguments", [["--lib", "none.lib", "--kit", "none.lib", "a=b"],
                                       ["--lib", str(HV_LIB), "--kit", str(HV_LIB), "hv_inv_1"],
                                       ["--lib", str(HV_LIB), "--kit", str(HV_LIB), "hv_inv_1=nocell"]])
def test_command_fails_on_bad_input(arguments):
    done = subprocess.run([sys.executable, "-m", "char.datasheet", *arguments], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "datasheet:" in done.stderr


# ============================================================================
#  Flip-flops
# ============================================================================

def flop(setup_rise=0.1, setup_fall=0.2, hold_rise=-0.05, hold_fall=0.03, clock_to_q=0.5, reset_to_q=0.9):
    def check(kind, rise, fall):
        table = 'index_1 ("0.02, 2.0"); index_2 ("0.02, 2.0"); values ("{v}, {v}", "{v}, {v}");'
        return f"""
      timing () {{
        related_pin : "CLK";
        timing_type : {kind};
        rise_constraint (c) {{ {table.format(v=rise)} }}
        fall_constraint (c) {{ {table.format(v=fall)} }}
      }}"""

    def arc(related, kind, delay):
        table = f'index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("{delay}, {delay}", "{delay}, {delay}");'
        return f"""
      timing () {{
        related_pin : "{related}";
        timing_type : {kind};
        cell_rise (t) {{ {table} }}
        cell_fall (t) {{ {table} }}
      }}"""
    return parse(f"""library (x) {{
  time_unit : "1ns";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (f) {{
    area : 9.5;
    ff (IQ, IQN) {{ clocked_on : "CLK"; next_state : "D"; }}
    leakage_power () {{ when : "Q"; value : 2.0; }}
    pin (D) {{ {check("setup_rising", setup_rise, setup_fall)} {check("hold_rising", hold_rise, hold_fall)} }}
    pin (Q) {{ {arc("CLK", "rising_edge", clock_to_q)} {arc("RESET_B", "clear", reset_to_q)} }}
  }}
}}""")


@pytest.mark.parametrize("rise, fall", [(0.1, 0.2), (0.2, 0.1)])
def test_flop_setup_is_the_worse_edge_in_either_order(rise, fall):
    area, delay, setup, hold, leakage = datasheet.flop_figures(flop(setup_rise=rise, setup_fall=fall), "f")
    assert setup == pytest.approx(200.0)
    assert (area, leakage) == (9.5, pytest.approx(2.0e3))


@pytest.mark.parametrize("rise, fall", [(-0.05, 0.03), (0.03, -0.05)])
def test_flop_hold_is_the_worse_edge_in_either_order(rise, fall):
    assert datasheet.flop_figures(flop(hold_rise=rise, hold_fall=fall), "f")[3] == pytest.approx(30.0)


def test_flop_clock_to_output_leaves_out_the_reset_arc():
    assert datasheet.flop_figures(flop(clock_to_q=0.5, reset_to_q=0.9), "f")[1] == pytest.approx(500.0)


def test_flop_without_a_hold_table_fails():
    text = flop()
    for pin in text.one("cell", "f").find("pin"):
        pin.groups = [g for g in pin.groups if g.attributes.get("timing_type") != "hold_rising"]
    with pytest.raises(LibertyError, match="hold_rising"):
        datasheet.flop_figures(text, "f")


def test_one_row_constraint_table_is_read_along_its_index():
    group = parse("""library (x) { cell (f) { pin (CLK) { timing () {
        timing_type : min_pulse_width;
        rise_constraint (w) { index_1 ("0.02, 0.25, 2.0"); values ("0.3, 0.4, 0.9"); } } } } }""")
    table = group.one("cell", "f").one("pin", "CLK").one("timing").one("rise_constraint")
    assert datasheet.constraint(table, 0.135, 99.0) == pytest.approx(0.35)
    assert datasheet.constraint(table, 5.0, 0.0) == pytest.approx(0.9)


def test_committed_flop_row_names_the_kit_cell():
    kit = Path(__import__("os").environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" \
        / "sg13g2_stdcell_typ_1p20V_25C.lib"
    lines = datasheet.flop_rows(parse(HV_LIB.read_text()), parse(kit.read_text()),
                                [("hv_dfrbp_1", "sg13g2_dfrbp_1")])
    assert lines[-1].startswith("| hv_dfrbp_1 | 156.04 |") and "| sg13g2_dfrbp_1 | 52.62 |" in lines[-1]
