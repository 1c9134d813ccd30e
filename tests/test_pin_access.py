# ----------------------------------------------------------------------------
#  test_pin_access.py    router pin-access check and its log reader
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pinaccess.check import PinAccessError, read_round, report, tally

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def check(tmp_path, lef, **environment):
    env = dict(os.environ, **environment)
    report_path = tmp_path / "reports" / "pin_access.txt"
    done = subprocess.run([sys.executable, "-m", "pinaccess", "--lef", str(lef),
                           "--runs", str(tmp_path / "runs"), "--report", str(report_path)],
                          cwd=ROOT, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return done, report_path.read_text() if report_path.is_file() else ""


def case(name, returncode=0):
    path = CASES / name
    return read_round(path.read_text(), returncode, path.name)


# ============================================================================
#  Library LEF before the ports held their nets
# ============================================================================

def test_lef_before_ports_fails_on_the_unreached_pins(tmp_path):
    done, text = check(tmp_path, CASES / "hvcells_before_ports.lef")
    assert done.returncode != 0, done.stdout
    assert "FAIL" in done.stderr
    for cell, pin in (("hv_dfrbp_1", "CLK"), ("hv_andxor3_1", "A")):
        assert re.search(rf"no access point for {cell}/{pin} in R0 MY MX R180", done.stderr), done.stderr
    rows = {tuple(line.split()[:2]): line.split()[2:] for line in text.splitlines()[3:-1]}
    assert len(rows) == 20
    assert "CLK" in rows[("hv_dfrbp_1", "MX")][2:]
    assert "A" in rows[("hv_andxor3_1", "R180")][2:]
    assert rows[("hv_inv_1", "R0")] == ["2", "0"]
    assert text.splitlines()[-1].split()[:2] == ["total", "56"]


# ============================================================================
#  Inputs and tools
# ============================================================================

def test_missing_lef_fails(tmp_path):
    done, text = check(tmp_path, tmp_path / "absent.lef")
    assert done.returncode != 0
    assert "no such LEF" in done.stderr
    assert "not proven" in text


def test_unreadable_lef_fails(tmp_path):
    lef = tmp_path / "binary.lef"
    lef.write_bytes(b"MACRO \xff\xfe hv_inv_1\n")
    done, text = check(tmp_path, lef)
    assert done.returncode != 0
    assert "can't be read" in done.stderr
    assert "not proven" in text


def test_garbled_lef_fails(tmp_path):
    done, text = check(tmp_path, CASES / "pin_access_garbled.lef")
    assert done.returncode != 0
    assert "openroad stopped" in done.stderr and "ODB-" in done.stderr
    assert "not proven" in text


def test_missing_openroad_fails(tmp_path):
    (tmp_path / "bin").mkdir()
    done, text = check(tmp_path, CASES / "hvcells_before_ports.lef", PATH=str(tmp_path / "bin"))
    assert done.returncode != 0
    assert "openroad is not on PATH" in done.stderr
    assert "not proven" in text


# ============================================================================
#  Log reader
# ============================================================================

def test_passing_log_is_read_pin_by_pin():
    result = tally([case("pin_access_pass.out")], ["hv_inv_1"])
    assert (result.total, result.failures) == (8, 0)
    lines = report(result, "hv_inv_1.lef").splitlines()
    assert [line.split()[:2] for line in lines[3:7]] == [["hv_inv_1", orient] for orient in
                                                          ("R0", "MY", "MX", "R180")]
    assert lines[-1].split() == ["total", "8", "0"]


def test_log_without_summary_fails():
    with pytest.raises(PinAccessError, match="no #stdCellPinNoAp line"):
        case("pin_access_no_summary.out")


def test_unreadable_drt_0073_line_fails():
    with pytest.raises(PinAccessError, match="unparsed DRT-0073 line"):
        case("pin_access_drt_garbled.out", returncode=1)


def test_stopped_log_names_its_pin_and_is_no_verdict():
    stopped = case("pin_access_stopped.out", returncode=1)
    assert stopped.stopped and stopped.blocked == [("hv_inv_1_MX", "A")]
    with pytest.raises(PinAccessError, match="never ran to its end"):
        tally([stopped], ["hv_inv_1"])


def test_stop_without_exit_status_fails():
    with pytest.raises(PinAccessError, match="ended with 0 after stopping on DRT-0073"):
        case("pin_access_stopped.out", returncode=0)


def test_crash_fails():
    with pytest.raises(PinAccessError, match="killed by signal 11"):
        case("pin_access_pass.out", returncode=-11)


def test_exit_status_without_error_line_fails():
    with pytest.raises(PinAccessError, match="ended with 1 after 'pinaccess: done'"):
        case("pin_access_pass.out", returncode=1)


def test_cell_missing_from_log_fails():
    with pytest.raises(PinAccessError, match="not placed in the log: hv_nand2_1 R0"):
        tally([case("pin_access_pass.out")], ["hv_inv_1", "hv_nand2_1"])


@pytest.mark.parametrize("name, orient, pin", [
    ("pin_access_bad_first.out", "R0", "A"),
    ("pin_access_bad_last.out", "R180", "Y"),
])
def test_one_unreached_orientation_fails(name, orient, pin):
    result = tally([case(name)], ["hv_inv_1"])
    assert result.failures == 1
    assert result.failing[("hv_inv_1", orient)] == [pin]
    assert sum(len(pins) for pins in result.failing.values()) == 1


# ============================================================================
#  Make
# ============================================================================

def test_make_test_runs_pinaccess_after_lef():
    recipe = (ROOT / "Makefile").read_text().split("\ntest:\n", 1)[1].split("\n\n", 1)[0]
    steps = re.findall(r"timed,(\w+)\)", recipe)
    assert steps.index("pinaccess") == steps.index("lef") + 1
