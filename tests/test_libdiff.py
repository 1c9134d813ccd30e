# ----------------------------------------------------------------------------
#  test_libdiff.py    largest change of each figure between Liberty files
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from char import libdiff
from char.libread import LibertyError, parse

ROOT = Path(__file__).resolve().parents[1]


def library(delay=("0.1, 0.2", "0.3, 0.4"), energy="0.05", cap="0.0060", leakage="0.0011", extra="",
            cells=("hv_a",)):
    rows = ", ".join(f'"{row}"' for row in delay)
    return "library (x) {\n" + "".join(f"""
  cell ({name}) {{
    cell_leakage_power : {leakage};
    leakage_power () {{ when : "A"; value : {leakage}; }}
    pin (A) {{ direction : input; capacitance : {cap}; }}
    pin (Y) {{
      timing () {{
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t) {{ values ({rows}); }}
        rise_transition (t) {{ values ("0.1, 0.2", "0.3, 0.4"); }}
      }}
      internal_power () {{
        related_pin : "A";
        rise_power (p) {{ values ("{energy}"); }}
      }}
      {extra}
    }}
  }}
""" for name in cells) + "}\n"


def changes(old, new):
    return libdiff.largest_changes(libdiff.figures(parse(old)), libdiff.figures(parse(new)))


def test_same_files_have_no_change():
    found = changes(library(), library())
    assert set(found) == {"delay", "slew", "energy", "capacitance", "leakage"}
    assert all(relative.share == scaled.share == 0 for relative, scaled in found.values())


@pytest.mark.parametrize("kind, new", [
    ("energy", library(energy="0.0505001")),
    ("capacitance", library(cap="0.0060601")),
    ("leakage", library(leakage="0.0011111")),
])
def test_change_just_past_one_percent_is_found(kind, new):
    relative, scaled = changes(library(), new)[kind]
    assert relative.share > libdiff.LIMIT and relative.share == pytest.approx(0.01, rel=0.01)
    assert scaled.share == relative.share
    assert relative.cell == "hv_a" and relative.old != relative.new


def test_largest_change_is_found_in_either_order():
    """Two delays move, by 2 % and by 5 %, in both places of the table."""
    old = library(delay=("0.1, 0.2", "0.3, 0.4"))
    first = library(delay=("0.102, 0.2", "0.3, 0.42"))
    second = library(delay=("0.105, 0.2", "0.3, 0.408"))
    relative, _ = changes(old, first)["delay"]
    assert relative.share == pytest.approx(0.05) and relative.place.endswith("cell_rise[1][1]")
    relative, _ = changes(old, second)["delay"]
    assert relative.share == pytest.approx(0.05) and relative.place.endswith("cell_rise[0][0]")


def test_change_near_zero_is_also_taken_against_its_table():
    """0.001 to 0.002 doubles, but moves by a quarter of a per cent of the table's 0.4."""
    old = library(delay=("0.001, 0.2", "0.3, 0.4"))
    new = library(delay=("0.002, 0.2", "0.3, 0.4"))
    relative, scaled = changes(old, new)["delay"]
    assert relative.share == pytest.approx(1.0)
    assert scaled.share == pytest.approx(0.0025) and scaled.place.endswith("cell_rise[0][0]")


def test_largest_change_against_its_table_is_found_in_either_order():
    """Against the table's 0.4, 0.004 is 1 % and 0.002 is 0.5 %, at either end of the table."""
    first = library(delay=("0.104, 0.2", "0.3, 0.402"))
    second = library(delay=("0.102, 0.2", "0.3, 0.404"))
    relative, scaled = changes(library(), first)["delay"]
    assert scaled.share == pytest.approx(0.01) and scaled.place.endswith("cell_rise[0][0]")
    relative, scaled = changes(library(), second)["delay"]
    assert scaled.share == pytest.approx(0.01) and scaled.place.endswith("cell_rise[1][1]")
    assert relative.share == pytest.approx(0.02) and relative.place.endswith("cell_rise[0][0]")


def test_change_from_zero_is_infinite():
    assert libdiff.change(0.0, 1e-6) == float("inf")
    assert libdiff.change(0.0, 0.0) == 0.0


def test_figure_in_one_file_only_fails():
    extra = 'timing () { related_pin : "B"; cell_fall (t) { values ("0.1"); } }'
    with pytest.raises(LibertyError, match="1 figures are in one file only"):
        changes(library(), library(extra=extra))
    with pytest.raises(LibertyError, match="missing from the new one"):
        changes(library(extra=extra), library())


@pytest.mark.parametrize("new", [library(cap="abc"), library(leakage="nan")])
def test_garbled_figure_fails(new):
    with pytest.raises(LibertyError):
        changes(library(), new)


def command(tmp_path, old, new):
    """char.libdiff on two folders holding the given {name: text} files (None: no old folder)."""
    for side, files in (("old", old), ("new", new)):
        if files is None:
            continue
        (tmp_path / side).mkdir()
        for name, text in files.items():
            (tmp_path / side / name).write_text(text)
    return subprocess.run([sys.executable, "-m", "char.libdiff", str(tmp_path / "old"), str(tmp_path / "new")],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_command_fails_when_a_held_figure_moves(tmp_path):
    done = command(tmp_path, {"x.lib": library()}, {"x.lib": library(energy="0.0506")})
    assert done.returncode == 1 and "x.lib energy moved" in done.stderr
    assert "1.200 %  hv_a pin Y internal_power (related_pin=A) rise_power[0][0]" in done.stdout


def test_command_fails_on_a_missing_file(tmp_path):
    done = command(tmp_path, None, {"x.lib": library()})
    assert done.returncode == 1 and "can't read" in done.stderr


def test_command_passes_on_the_same_files(tmp_path):
    both = {"x.lib": library(cells=("hv_a", "hv_b")), "y.lib": library()}
    done = command(tmp_path, both, both)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "x.lib:" and "y.lib:" in lines
    assert done.stdout.count(" 0.000 %") == 2 * 2 * 5


@pytest.mark.parametrize("old, new, lacking", [
    (("hv_a", "hv_b"), ("hv_a",), "new"),
    (("hv_a",), ("hv_a", "hv_b"), "old"),
], ids=["only_old", "only_new"])
def test_cell_in_one_file_only_fails(tmp_path, old, new, lacking):
    done = command(tmp_path, {"x.lib": library(cells=old)}, {"x.lib": library(cells=new)})
    assert done.returncode == 1
    assert f"{tmp_path / lacking / 'x.lib'}: no cell hv_b, which" in done.stderr, done.stderr


@pytest.mark.parametrize("old, new, lacking", [
    (("x.lib", "y.lib"), ("x.lib",), "new"),
    (("x.lib",), ("x.lib", "y.lib"), "old"),
], ids=["only_old", "only_new"])
def test_file_in_one_folder_only_fails(tmp_path, old, new, lacking):
    done = command(tmp_path, dict.fromkeys(old, library()), dict.fromkeys(new, library()))
    assert done.returncode == 1
    assert f"{tmp_path / lacking}: no y.lib, which" in done.stderr, done.stderr
