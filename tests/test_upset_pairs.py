# ----------------------------------------------------------------------------
#  test_upset_pairs.py    upset pair spacing check and hv_dfrbp_1
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

from pcells import cellgen, upset

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CELL = "hv_dfrbp_1"
GENERATOR = ROOT / "cells" / CELL / f"{CELL}.py"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.spice"
CELL_FILE = ROOT / "cells" / CELL / "cell.toml"

PAIR = [upset.Pair(("MA", "MB"), "both master nodes")]


def beside(gap):
    """MA and MB diffusions side by side, gap um apart."""
    return {"MA": [(0.0, 0.0, 0.4, 0.44)], "MB": [(0.4 + gap, 0.0, 0.8 + gap, 0.44)]}


def generate(tmp_path, *options):
    out = tmp_path / f"{CELL}.gds"
    done = subprocess.run([sys.executable, str(GENERATOR), "--out", str(out), *options],
                          capture_output=True, text=True)
    return done, out


# ============================================================================
#  Distance
# ============================================================================

def test_pair_at_the_distance_is_accepted():
    (result,) = upset.check(PAIR, beside(2.00), 2.0)
    assert result.distance == pytest.approx(2.00)


def test_pair_just_inside_the_distance_is_refused():
    with pytest.raises(upset.UpsetError, match=r"pair MA/MB: drains 1\.9900 um apart"):
        upset.check(PAIR, beside(1.99), 2.0)


def test_pair_one_grid_step_inside_the_distance_is_refused():
    with pytest.raises(upset.UpsetError, match=r"pair MA/MB: drains 1\.9990 um apart"):
        upset.check(PAIR, beside(1.999), 2.0)


def test_diagonal_just_inside_the_distance_is_refused():
    # 1.414 um in x and in y is 1.9997 um, which rounds to 2.000
    diffusions = {"MA": [(0.0, 0.0, 0.4, 0.44)], "MB": [(1.814, 1.854, 2.214, 2.294)]}
    with pytest.raises(upset.UpsetError, match=r"pair MA/MB: drains 1\.9997 um apart"):
        upset.check(PAIR, diffusions, 2.0)
    diffusions["MB"] = [(1.815, 1.855, 2.215, 2.295)]
    (result,) = upset.check(PAIR, diffusions, 2.0)
    assert result.distance == pytest.approx(2.0011, abs=1e-4)


def test_box_off_the_grid_is_refused():
    diffusions = {"MA": [(0.0, 0.0, 0.4, 0.44)], "MB": [(2.4004, 0.0, 2.8, 0.44)]}
    with pytest.raises(upset.UpsetError, match="off the 1 nm grid"):
        upset.check(PAIR, diffusions, 2.0)


def test_diagonal_distance_is_euclidean():
    diffusions = {"MA": [(0.0, 0.0, 0.4, 0.44)], "MB": [(1.6, 2.04, 2.0, 2.48)]}
    (result,) = upset.check(PAIR, diffusions, 2.0)
    assert result.distance == pytest.approx(2.0)
    diffusions["MB"] = [(1.6, 2.03, 2.0, 2.47)]
    with pytest.raises(upset.UpsetError, match="pair MA/MB"):
        upset.check(PAIR, diffusions, 2.0)


@pytest.mark.parametrize("reverse_boxes", [False, True])
@pytest.mark.parametrize("reverse_nets", [False, True])
def test_least_of_unequal_distances_is_reported(reverse_boxes, reverse_nets):
    far, near = (0.0, 0.0, 0.4, 0.44), (0.0, 4.0, 0.4, 4.44)
    mb = [(3.4, 0.0, 3.8, 0.44), (2.5, 4.0, 2.9, 4.44)]
    diffusions = {"MA": [near, far][::-1] if reverse_boxes else [far, near], "MB": mb}
    nets = ("MB", "MA") if reverse_nets else ("MA", "MB")
    (result,) = upset.check([upset.Pair(nets, "both master nodes")], diffusions, 2.0)
    assert result.distance == pytest.approx(2.1)
    with pytest.raises(upset.UpsetError, match=r"drains 2\.1000 um apart"):
        upset.check([upset.Pair(nets, "both master nodes")], diffusions, 2.2)


def test_net_with_no_drawn_diffusion_is_refused():
    with pytest.raises(upset.UpsetError, match="no diffusion of MB was drawn"):
        upset.check(PAIR, {"MA": [(0.0, 0.0, 0.4, 0.44)]}, 2.0)


# ============================================================================
#  Inputs
# ============================================================================

def test_cell_pairs_load():
    pairs = upset.load_pairs(CELL_FILE)
    assert [pair.nets for pair in pairs] == [("MA", "MB"), ("MF", "MB"), ("SA", "SB"),
                                            ("SF", "SB")]
    assert all(pair.reason for pair in pairs)


def test_spec_distance_loads():
    assert upset.load_distance() == 2.0


def test_net_missing_from_the_schematic_is_refused():
    with pytest.raises(upset.UpsetError, match="pair MA/MX: MX not in the schematic"):
        upset.check_cell(CELL, beside(2.5), CASES / "upset_unknown_net.toml", SCHEMATIC)


def test_missing_spec_is_refused(tmp_path):
    with pytest.raises(upset.UpsetError, match="can't read the upset spec"):
        upset.check_cell(CELL, beside(2.5), CELL_FILE, SCHEMATIC, tmp_path / "none.toml")


def test_missing_cell_file_is_refused(tmp_path):
    with pytest.raises(upset.UpsetError, match="can't read the cell file"):
        upset.load_pairs(tmp_path / "cell.toml")


SPEC_FAULTS = {
    "garbled":    ("upset_garbled.toml", "the upset spec is not valid TOML"),
    "not number": ("upset_not_number.toml", "pair_distance_um must be a number"),
    "no key":     ("upset_no_distance.toml", "key pair_distance_um is missing"),
}


@pytest.mark.parametrize("fault", SPEC_FAULTS)
def test_faulty_spec_is_refused(fault):
    name, message = SPEC_FAULTS[fault]
    with pytest.raises(upset.UpsetError, match=re.escape(message)):
        upset.load_distance(CASES / name)


CELL_FAULTS = {
    "garbled":   ("upset_cell_garbled.toml", "the cell file is not valid TOML"),
    "no reason": ("upset_no_reason.toml", "upset_pair 2 has no reason"),
    "one net":   ("upset_one_net.toml", "upset_pair 1 must name exactly two nets"),
    "misspelt":  ("upset_misspelt_pairs.toml", "unknown keys ['upset_pairs']"),
    "no pairs":  ("upset_no_pairs.toml", "has [storage] but lists no [[upset_pair]]"),
}


@pytest.mark.parametrize("fault", CELL_FAULTS)
def test_faulty_cell_file_is_refused(fault):
    name, message = CELL_FAULTS[fault]
    with pytest.raises(upset.UpsetError, match=re.escape(message)):
        upset.load_pairs(CASES / name)


def test_schematic_nets_include_inner_nodes():
    nets = upset.schematic_nets(SCHEMATIC, CELL)
    assert {"MA", "MB", "MF", "SA", "SB", "SF", "MN", "SN", "CLK_N", "CLK_P"} <= nets


# ============================================================================
#  Continuation lines
# ============================================================================

def test_schematic_nets_read_continuation_lines():
    nets = upset.schematic_nets(CASES / "upset_continued.spice", "hv_cont")
    assert nets == {"A", "Y", "VDD", "VDDH", "VSS", "MX"}


def test_subckt_ports_read_continuation_lines():
    assert cellgen.subckt_ports(CASES / "upset_continued.spice", "hv_cont") == \
        ["A", "Y", "VDD", "VDDH", "VSS"]


def test_schematic_devices_read_continuation_lines():
    assert sorted(cellgen.schematic_devices(CASES / "upset_continued.spice", "hv_cont")) == [
        ("XN0", "sg13_hv_nmos", 0.44, 0.45), ("XP0", "sg13_hv_pmos", 2.66, 0.4)]


def test_continuation_line_first_is_refused():
    path = CASES / "upset_continuation_first.spice"
    with pytest.raises(upset.UpsetError, match="continuation line opens the netlist"):
        upset.schematic_nets(path, "hv_cont")
    with pytest.raises(cellgen.NetlistError, match="continuation line opens the netlist"):
        cellgen.subckt_ports(path, "hv_cont")
    with pytest.raises(cellgen.NetlistError, match="continuation line opens the netlist"):
        cellgen.schematic_devices(path, "hv_cont")


# ============================================================================
#  Generator
# ============================================================================

def test_generator_holds_every_pair_apart(tmp_path):
    done, out = generate(tmp_path)
    assert done.returncode == 0, done.stderr
    assert out.is_file()
    printed = re.findall(rf"{CELL}: upset pair (\w+)/(\w+) drains ([\d.]+) um apart", done.stdout)
    found = {tuple(match[:2]): float(match[2]) for match in printed}
    wanted = [pair.nets for pair in upset.load_pairs(CELL_FILE)]
    assert wanted, f"{CELL_FILE} lists no pairs"
    assert len(printed) == len(wanted) and sorted(found) == sorted(wanted), done.stdout
    distance = upset.load_distance()
    assert all(value >= distance for value in found.values()), found


@pytest.mark.parametrize("options, message", [
    (["--upset-spec", str(CASES / "upset_far.toml")], "under the 2.50 um of the upset spec"),
    (["--upset-spec", str(CASES / "upset_garbled.toml")], "not valid TOML"),
    (["--cell-file", str(CASES / "upset_no_reason.toml")], "has no reason"),
    (["--cell-file", str(CASES / "upset_unknown_net.toml")], "MX not in the schematic"),
    (["--cell-file", str(CASES / "upset_misspelt_pairs.toml")], "unknown keys ['upset_pairs']"),
    (["--cell-file", str(CASES / "upset_no_pairs.toml")], "lists no [[upset_pair]]"),
])
def test_generator_refuses_and_writes_nothing(tmp_path, options, message):
    done, out = generate(tmp_path, *options)
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()
