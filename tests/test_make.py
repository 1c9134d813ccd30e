# ----------------------------------------------------------------------------
#  test_make.py    Makefile steps that need no build
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TT_LIB = ROOT / "lib" / "hvcells_tt_3p30V_25C.lib"


def copy_with_pending(folder, pending):
    (folder / "signoff").mkdir()
    shutil.copy(ROOT / "Makefile", folder)
    for name in ("hvcells.toml", "hvcells.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff")
    if pending is not None:
        (folder / "signoff" / "pending").write_text(pending)
    return folder


def make(folder, *targets, **environment):
    env = dict(os.environ, PYTHON_EXE=sys.executable)
    env.update(environment)
    env = {key: value for key, value in env.items() if value is not None}
    return subprocess.run(["make", "-s", "--no-print-directory", *targets], cwd=folder, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


# ============================================================================
#  Open items
# ============================================================================

def test_empty_pending_list_prints_none(tmp_path):
    done = make(copy_with_pending(tmp_path, "# Open items\n\n"), "pending")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "(none)"


def test_pending_rows_are_printed(tmp_path):
    done = make(copy_with_pending(tmp_path, "# Open items\nhvcells:routed   not built\n"), "pending")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "hvcells:routed   not built"


def test_missing_pending_list_fails(tmp_path):
    done = make(copy_with_pending(tmp_path, None), "pending")
    assert done.returncode != 0
    assert "signoff/pending is missing" in done.stderr


# ============================================================================
#  Environment
# ============================================================================

@pytest.mark.parametrize("name", ["PDK_ROOT", "PYTHON_EXE"])
def test_unset_environment_stops_make(tmp_path, name):
    done = make(copy_with_pending(tmp_path, ""), "pending", **{name: None})
    assert done.returncode != 0
    assert f"{name} is not set" in done.stderr


# ============================================================================
#  Verilog models
# ============================================================================

def specify(out, lib, *cells):
    return subprocess.run([sys.executable, "-m", "char.specify", "--lib", str(lib), "--out", str(out),
                           *cells], cwd=ROOT, capture_output=True, text=True)


def test_model_is_written_with_its_block(tmp_path):
    done = specify(tmp_path, TT_LIB, "hv_inv_1")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "hv_inv_1.v").read_text()
    assert text.count("  specify\n") == 1 and "(A => Y) = (" in text


def test_missing_liberty_stops_specify(tmp_path):
    done = specify(tmp_path / "out", tmp_path / "none.lib", "hv_inv_1")
    assert done.returncode != 0
    assert "none.lib" in done.stderr
    assert not (tmp_path / "out" / "hv_inv_1.v").exists()


def test_cell_missing_from_the_liberty_stops_specify(tmp_path):
    done = specify(tmp_path, TT_LIB, "hv_absent_1")
    assert done.returncode != 0
    assert "hv_absent_1" in done.stderr
