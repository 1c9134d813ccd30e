# ----------------------------------------------------------------------------
#  test_block_report.py    figures read from the block's flow log
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))

import report  # noqa: E402

CASE = ROOT / "tests" / "cases" / "block_flow.log"


def without(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


def test_case_log_is_read():
    figures = report.read_log(CASE.read_text())
    assert figures["cells"]["hv_dfrbp_1"] == 8
    assert figures["iterations"][0][2] > figures["iterations"][-1][2] == 0
    assert figures["antenna_net"] == 0 and figures["antenna_pin"] == 0
    assert figures["tracks"][1] < figures["tracks"][0]
    assert [name for name, _ in figures["steps"]][0] == "read"


@pytest.mark.parametrize("start, missing", [
    ("[INFO ANT-0002]", "antenna net count"),
    ("[INFO ANT-0001]", "antenna pin count"),
    ("block: metal3", "Metal3 tracks"),
    ("block: area", "area"),
    ("block: step", "step times"),
    ("block: done", "the end of the flow"),
])
def test_missing_section_fails(start, missing):
    with pytest.raises(report.ReportError, match=f"the log has no {missing}"):
        report.read_log(without(CASE.read_text(), start))


def test_iteration_without_its_count_fails():
    text = CASE.read_text()
    last = text.rindex("[INFO DRT-0199]")
    cut = text[:last] + text[text.index("\n", last) + 1:]
    with pytest.raises(report.ReportError, match="has no violation count"):
        report.read_log(cut)


def test_garbled_flow_line_fails():
    text = CASE.read_text().replace("block: metal3 tracks", "block: metal3 track count", 1)
    with pytest.raises(report.ReportError, match="can't read the line"):
        report.read_log(text)


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "block" / "report.py"), "--log",
                           str(tmp_path / "flow.log"), "--out", str(tmp_path / "block.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "no such log" in done.stderr
    assert not (tmp_path / "block.txt").exists()
