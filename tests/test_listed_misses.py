# ----------------------------------------------------------------------------
#  test_listed_misses.py    misses:case rows of the pending list
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT, listed_misses


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_miss_is_read_with_its_reason(tmp_path):
    path = pending(tmp_path, "# open items\n"
                             "hvcells:spec:template_clean   the deck is not written yet\n"
                             "misses:case:test_power.py::test_one[a]   over by 16 %\n")
    assert listed_misses(path) == {"test_power.py::test_one[a]": "over by 16 %"}


def test_list_without_misses_is_empty(tmp_path):
    assert listed_misses(pending(tmp_path, "unbuilt:deck:upset   not written yet\n")) == {}


@pytest.mark.parametrize("row", [
    "misses:case:test_power.py::test_one",
    "misses:case:test_power.py   a file alone",
    "misses:case:   no name",
])
def test_garbled_miss_fails(tmp_path, row):
    with pytest.raises(ValueError):
        listed_misses(pending(tmp_path, row + "\n"))


def test_miss_listed_twice_fails(tmp_path):
    row = "misses:case:test_power.py::test_one   reason\n"
    with pytest.raises(ValueError, match="twice"):
        listed_misses(pending(tmp_path, row + row))


def test_missing_list_fails(tmp_path):
    with pytest.raises(OSError):
        listed_misses(tmp_path / "pending")


# ============================================================================
#  Listed misses in a run
# ============================================================================

CASES = '''
from char.spice import SimulationError


def test_cannot_run():
    raise SimulationError("hv_inv_1.spice: no such netlist")


def test_still_misses():
    assert 6.213 == 7.389


def test_now_passes():
    assert True
'''


def test_only_an_assertion_is_a_listed_miss(tmp_path):
    """A listed case that can't run, or that passes, fails the run."""
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_cases.py").write_text(CASES)
    rows = "".join(f"misses:case:test_cases.py::{name}   listed\n"
                   for name in ("test_cannot_run", "test_still_misses", "test_now_passes"))
    path = pending(tmp_path, rows)

    # The generated folder lies outside tests/, so the project's conftest is loaded as a plugin
    done = subprocess.run([sys.executable, "-m", "pytest", "-p", "conftest", "-p", "no:cacheprovider", "-rfxX",
                           "--rootdir", str(tmp_path), "--pending", str(path), "tests"],
                          cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=dict(os.environ, PYTHONPATH=str(ROOT / "tests")))
    outcomes = {name: outcome for outcome, name in
                re.findall(r"^(FAILED|XFAIL|XPASS) tests/test_cases.py::(\w+)", done.stdout, re.M)}
    assert done.returncode == 1, done.stdout + done.stderr
    assert outcomes == {"test_cannot_run": "FAILED", "test_still_misses": "XFAIL",
                        "test_now_passes": "FAILED"}, done.stdout
