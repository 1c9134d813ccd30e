# ----------------------------------------------------------------------------
#  test_block_masters.py    library-only check of the routed block
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))

import masters  # noqa: E402

LEF = ROOT / "lef" / "hvcells.lef"
NETLIST = ROOT / "build" / "block" / "crc8_rm.v"
ODB = ROOT / "build" / "block" / "6_final.odb"


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "block" / "masters.py"), "--lef", str(LEF),
                           *arguments], capture_output=True, text=True, cwd=ROOT)


def built(path):
    assert path.is_file(), f"{path} is not built; make block writes it"
    return path


# ============================================================================
#  Mapped netlist
# ============================================================================

def test_mapped_netlist_passes():
    done = run("--netlist", str(built(NETLIST)))
    assert done.returncode == 0, done.stderr
    assert "PASS" in done.stdout


def test_planted_kit_cell_in_the_netlist_fails(tmp_path):
    text = built(NETLIST).read_text()
    planted, count = re.subn(r"^(\s*)hv_inv_1(\s)", r"\1sg13g2_inv_1\2", text, count=1,
                             flags=re.MULTILINE)
    assert count == 1
    copy = tmp_path / "crc8_rm.v"
    copy.write_text(planted)
    done = run("--netlist", str(copy))
    assert done.returncode == 1
    assert "(sg13g2_inv_1)" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = run("--netlist", str(tmp_path / "crc8_rm.v"))
    assert done.returncode == 1
    assert "no such netlist" in done.stderr


def test_empty_netlist_fails(tmp_path):
    empty = tmp_path / "crc8_rm.v"
    empty.write_text("")
    done = run("--netlist", str(empty))
    assert done.returncode == 1
    assert "holds no module" in done.stderr


def test_module_without_instances_fails(tmp_path):
    hollow = tmp_path / "crc8_rm.v"
    hollow.write_text("module crc8_rm(a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n")
    with pytest.raises(masters.MastersError, match="holds no instance"):
        masters.netlist_instances(hollow)


def test_garbled_statement_fails(tmp_path):
    garbled = tmp_path / "crc8_rm.v"
    garbled.write_text("module crc8_rm(a, y);\n  input a;\n  hv_inv_1 (.A(a));\nendmodule\n")
    with pytest.raises(masters.MastersError, match="can't read the statement"):
        masters.netlist_instances(garbled)


def test_escaped_and_plain_names_are_read(tmp_path):
    netlist = tmp_path / "small.v"
    netlist.write_text("module small(a, y);\n  input a;\n  output y;\n  wire n;\n"
                       "  hv_inv_1 \\u_first[0]  (.A(a), .Y(n));\n"
                       "  // sg13g2_inv_1 u_comment (.A(n), .Y(y));\n"
                       "  hv_inv_1 u_second (\n    .A(n),\n    .Y(y)\n  );\nendmodule\n")
    assert masters.netlist_instances(netlist) == [("\\u_first[0]", "hv_inv_1"),
                                                  ("u_second", "hv_inv_1")]


def test_library_without_macros_fails(tmp_path):
    lef = tmp_path / "empty.lef"
    lef.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(masters.MastersError, match="empty.lef: no MACRO"):
        masters.library_cells(lef)


# ============================================================================
#  Routed database
# ============================================================================

def test_routed_database_passes():
    done = run("--odb", str(built(ODB)))
    assert done.returncode == 0, done.stderr
    assert "hv_tap_1" in done.stdout


def test_planted_kit_cell_in_the_database_fails(tmp_path):
    kit_lef = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef"
               / "sg13g2_stdcell.lef")
    copy = tmp_path / "planted.odb"
    script = tmp_path / "plant.tcl"
    script.write_text(
        f"read_db {built(ODB)}\n"
        f"read_lef {kit_lef}\n"
        "set master [[ord::get_db] findMaster sg13g2_inv_1]\n"
        "odb::dbInst_create [ord::get_db_block] $master planted_kit_inverter\n"
        f"write_db {copy}\n")
    done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0 and copy.is_file(), done.stdout + done.stderr
    checked = run("--odb", str(copy))
    assert checked.returncode == 1
    assert "planted_kit_inverter (sg13g2_inv_1)" in checked.stderr


def test_missing_database_fails(tmp_path):
    done = run("--odb", str(tmp_path / "6_final.odb"))
    assert done.returncode == 1
    assert "no such database" in done.stderr


def test_unreadable_database_fails(tmp_path):
    broken = tmp_path / "6_final.odb"
    broken.write_text("not a database\n")
    done = run("--odb", str(broken))
    assert done.returncode == 1
    assert "failed to list the instances" in done.stderr
