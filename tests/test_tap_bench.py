# ----------------------------------------------------------------------------
#  test_tap_bench.py    untied body count of the tap bench
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BENCH = ROOT / "benches" / "tap.py"


def run(netlist):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        env["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, str(BENCH)], env=env,
                          capture_output=True, text=True)


@pytest.mark.parametrize("case, count", [
    ("tap_untied_1.spice", 1),
    ("tap_untied_2.spice", 2),
])
def test_untied_bodies_are_counted(case, count):
    result = run(CASES / case)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == f"untied_bodies = {count}"


@pytest.mark.parametrize("case, message", [
    ("tap_no_subckt.spice",          "no .subckt hv_tap_1"),
    ("tap_no_ends.spice",            "has no .ends"),
    ("tap_continuation_first.spice", "continuation line opens the netlist"),
    ("tap_short_element.spice",      "element Cw1 has no value"),
    ("tap_transistor.spice",         "unexpected element X0"),
])
def test_garbled_netlist_stops_the_bench(case, message):
    result = run(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "untied_bodies" not in result.stdout


def test_unset_netlist_stops_the_bench():
    result = run(None)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST is not set" in result.stderr


def test_missing_netlist_stops_the_bench(tmp_path):
    result = run(tmp_path / "none.spice")
    assert result.returncode != 0
    assert "none.spice" in result.stderr
    assert "untied_bodies" not in result.stdout


def test_binary_netlist_stops_the_bench(tmp_path):
    path = tmp_path / "hv_tap_1.spice"
    path.write_bytes(b"\xff\xfe\x00 not text")
    result = run(path)
    assert result.returncode != 0
    assert f"{path}: the netlist is not UTF-8 text" in result.stderr and "Traceback" not in result.stderr
    assert "untied_bodies" not in result.stdout
