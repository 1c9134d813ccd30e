# ----------------------------------------------------------------------------
#  test_char.py    characteriser against a second simulation and bad input
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from char import config, liberty, logic, measure, spice
from char.libread import parse as parse_liberty, table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
TT_LIB = ROOT / "lib" / "hvcells_tt_3p30V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / "hv_inv_1.spice"


# ============================================================================
#  Index grids and picks
# ============================================================================

@pytest.mark.parametrize("values", [(0.02, 0.08, 0.08, 0.7), (0.02, 0.25, 0.08), (0.0, 0.1), (0.1,)])
def test_bad_index_refused(values):
    with pytest.raises(config.ConfigError):
        config.check_index(values, "slew")


def test_rising_index_kept():
    assert config.check_index((0.02, 0.021), "slew") == (0.02, 0.021)


@pytest.mark.parametrize("values", [(1.0, 3.0, 2.0), (3.0, 1.0, 2.0), (2.0, 1.0, 3.0)])
def test_worst_is_the_largest_in_any_order(values):
    assert liberty.worst(values) == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        liberty.worst([])


def _cell_text(leakage, rise, fall):
    spec = config.CellSpec("hv_x", "logic", ["A"], ["Y"], {"Y": "!A"})
    arc = logic.Arc("A", "Y", "negative_unate", ())
    tables = measure.ArcTables(arc, (0.1, 0.2), (0.01, 0.02),
                               [[1, 1], [1, 1]], [[1, 1], [1, 1]], [[1, 1], [1, 1]],
                               [[1, 1], [1, 1]], [[0, 0], [0, 0]], [[0, 0], [0, 0]], rise, fall)
    return "\n".join(liberty.cell(spec, 1.0, leakage, [tables], (0.01, 0.02)))


@pytest.mark.parametrize("order", [1, -1])
def test_cell_leakage_is_the_largest_state(order):
    states = [("!A", 1e-12), ("A", 5e-12)][::order]
    text = _cell_text(states, 0.004, 0.006)
    assert "cell_leakage_power : 0.005000;" in text


@pytest.mark.parametrize("rise, fall", [(0.004, 0.006), (0.006, 0.004)])
def test_pin_capacitance_is_the_larger_edge(rise, fall):
    text = _cell_text([("", 1e-12)], rise, fall)
    assert "capacitance : 0.006000;" in text


# ============================================================================
#  Functions and arcs
# ============================================================================

def test_nand_arcs_have_one_side_state_each():
    found = logic.arcs(["A", "B"], "Y", "!(A & B)")
    assert [(a.related, a.sense, a.when) for a in found] == [
        ("A", "negative_unate", "B"), ("B", "negative_unate", "A")]


def test_and_xor_arcs_split_by_side_state():
    found = logic.arcs(["A", "B", "C"], "X", "(A & B) ^ C")
    c_arcs = [(a.sense, a.when) for a in found if a.related == "C"]
    assert ("positive_unate", "!A & !B") in c_arcs
    assert ("negative_unate", "A & B") in c_arcs
    assert len(c_arcs) == 4


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A B", "A + B", "!(A) )"])
def test_garbled_function_refused(text):
    with pytest.raises(logic.FunctionError):
        logic.arcs(["A", "B"], "Y", text)


def test_function_of_an_unknown_pin_refused():
    with pytest.raises(logic.FunctionError):
        logic.arcs(["A"], "Y", "!(A & Q)")


# ============================================================================
#  Bad simulator output and missing input
# ============================================================================

@pytest.mark.parametrize("text", [
    "RESULT 0 0 1e-10 abc",
    "RESULT 0 0 nan",
    "Error: measure d1 failed\nRESULT 0 0 1",
    " meas tran d1 trig v(in) val=1.65 rise=1 failed!\nRESULT 0 0 1",
    "no result here",
    "",
])
def test_garbled_ngspice_output_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.parse(text)


def test_result_rows_read():
    assert spice.parse("x\nRESULT 0 1 2.5e-10\n") == [[0.0, 1.0, 2.5e-10]]


def test_deck_error_fails_the_run(tmp_path):
    with pytest.raises(spice.SimulationError, match="unknown subckt: xq a b nosuchcell"):
        spice.run(tmp_path / "run", "* broken\nxq a b nosuchcell\n.control\nop\n"
                  "echo RESULT 1\n.endc\n.end\n")


def test_unset_kit_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SimulationError, match="PDK_ROOT is not set"):
        spice.run(tmp_path / "run", "* empty\n.end\n")


def test_missing_extracted_netlist_fails(tmp_path):
    done = subprocess.run(
        [sys.executable, "-m", "char", "hv_inv_1", "--corner", "tt",
         "--extracted", str(tmp_path / "none"), "--out", str(tmp_path / "lib"),
         "--runs", str(tmp_path / "runs")],
        cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no extracted netlist" in done.stderr
    assert not (tmp_path / "lib").exists() or not any((tmp_path / "lib").iterdir())


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = 'tt'\nlib = ['x.lib']\n")
    with pytest.raises(config.ConfigError):
        config.corners(path)
    path.write_text("[[corner\n")
    with pytest.raises(config.ConfigError):
        config.corners(path)


# ============================================================================
#  Verilog delays from Liberty
# ============================================================================

def test_specify_reads_the_middle_of_the_tables():
    from char import specify
    timing = parse_liberty(TT_LIB.read_text()).one("cell", "hv_inv_1").one("pin", "Y").one("timing")
    lines = specify.block(parse_liberty(TT_LIB.read_text()).one("cell", "hv_inv_1"), TT_LIB.name)
    rise = table(timing.one("cell_rise"))[2][2]
    fall = table(timing.one("cell_fall"))[2][2]
    assert f"    (A => Y) = ({rise:.3f}, {fall:.3f});" in lines


@pytest.mark.parametrize("text", ["library (x) {", "library (x) { a : 1; } }", "library x { }",
                                  'library (x) { cell (y) { area : 1 ; }'])
def test_garbled_liberty_refused(text):
    from char.libread import LibertyError
    with pytest.raises(LibertyError):
        parse_liberty(text)


@pytest.mark.parametrize("power, text", [(0.0, "0.000000"), (-1e-20, "0.000000"), (1.121e-12, "0.001121")])
def test_leakage_written_in_nanowatts(power, text):
    assert liberty.nanowatts(power) == text


def test_negative_leakage_refused():
    with pytest.raises(ValueError):
        liberty.nanowatts(-2e-15)
