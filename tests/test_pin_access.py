# ----------------------------------------------------------------------------
#  test_pin_access.py    router pin-access check and its log reader
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import pinaccess.__main__ as runner
from pinaccess.check import PinAccessError, Round, read_round, report, tally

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
    assert f"{lef}: the LEF is not UTF-8 text" in done.stderr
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


def test_short_log_is_read():
    run = case("pin_access_one_pass.out")
    assert run.finished and run.access == {("hv_inv_1_R0", "A"): 1, ("hv_inv_1_R0", "Y"): 1}


@pytest.mark.parametrize("name, message", [
    ("pin_access_no_pin_count.out", "no #stdCellPinCnt line"),
    ("pin_access_no_scan_count.out", "no #scanned instances line"),
    ("pin_access_no_end.out", "pin_access.tcl did not reach its end"),
    ("pin_access_pin_count.out", "the router counted 1 pins, the design holds 2"),
    ("pin_access_scan_count.out", "the router scanned 2 instances, the design holds 1"),
])
def test_garbled_log_fails(name, message):
    with pytest.raises(PinAccessError, match=message):
        case(name)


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
#  Rounds
# ============================================================================

INVERTER = {"hv_inv_1_R0": ("hv_inv_1", "R0")}


def fake_rounds(monkeypatch, stops, instances=INVERTER, echo=lambda left_off: left_off):
    """run_round replaced by rounds of one inverter that stop on a pin `stops` times, then finish.

    instances is the design of every round after the first, and echo gives
    the pins that such a round reports as left off."""
    def run_round(lef, technology, folder, number, left_off):
        placed = INVERTER if number == 1 else instances
        pins = [(name, pin) for name in placed for pin in ("A", "Y") if (name, pin) not in left_off]
        run = Round(instances=dict(placed), pins=pins, left_off=list(echo(left_off)))
        if number <= stops:
            run.stopped, run.blocked = True, [("hv_inv_1_R0", "A" if number % 2 else "Y")]
        else:
            run.done, run.access = True, {pin: 1 for pin in pins}
        return run

    monkeypatch.setattr(runner, "run_round", run_round)


def test_rounds_up_to_the_limit_pass(tmp_path, monkeypatch):
    """Two pins allow three rounds, the last of them with both pins left off."""
    fake_rounds(monkeypatch, stops=2)
    rounds = runner.run_rounds("hv_inv_1.lef", "tech.lef", tmp_path)
    assert len(rounds) == 3 and rounds[-1].finished
    assert rounds[-1].left_off == [("hv_inv_1_R0", "A"), ("hv_inv_1_R0", "Y")]


def test_round_past_the_limit_fails(tmp_path, monkeypatch):
    fake_rounds(monkeypatch, stops=3)
    with pytest.raises(PinAccessError, match="still stops after 3 rounds"):
        runner.run_rounds("hv_inv_1.lef", "tech.lef", tmp_path)


@pytest.mark.parametrize("instances, echo", [
    ({"hv_nand2_1_R0": ("hv_nand2_1", "R0")}, lambda left_off: left_off),
    (INVERTER, lambda left_off: []),
], ids=["other_design", "other_left_off"])
def test_round_of_another_design_fails(tmp_path, monkeypatch, instances, echo):
    fake_rounds(monkeypatch, stops=1, instances=instances, echo=echo)
    with pytest.raises(PinAccessError, match="round 2 placed another design"):
        runner.run_rounds("hv_inv_1.lef", "tech.lef", tmp_path)


# ============================================================================
#  Make
# ============================================================================

def test_make_test_runs_pinaccess_after_lef():
    recipe = (ROOT / "Makefile").read_text().split("\ntest:\n", 1)[1].split("\n\n", 1)[0]
    steps = re.findall(r"timed,(\w+)\)", recipe)
    assert steps.index("pinaccess") == steps.index("lef") + 1
