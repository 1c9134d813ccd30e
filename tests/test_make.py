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
#  Targets and corners
# ============================================================================

def value_of(folder, variable):
    done = make(folder, f"--eval=print-value: ; @echo $({variable})", "print-value")
    assert done.returncode == 0, done.stderr
    return done.stdout.split()


def test_spaced_corner_list_keeps_every_corner(tmp_path):
    copy_with_pending(tmp_path, "")
    limits = tmp_path / "signoff" / "hvcells.limits.toml"
    text = limits.read_text()
    libs = [line for line in text.splitlines() if line.startswith("lib ")]
    assert len(libs) == 3
    limits.write_text(text.replace('lib = ["', 'lib = [ "').replace('.lib"]', '.lib" ]'))
    assert limits.read_text() != text
    assert value_of(tmp_path, "LIBS") == [f"build/lib/hvcells_{name}.lib" for name in
                                          ("tt_3p30V_25C", "ss_2p97V_125C", "ff_3p63V_m40C")]


def test_corner_list_without_liberty_stops_make(tmp_path):
    copy_with_pending(tmp_path, "")
    limits = tmp_path / "signoff" / "hvcells.limits.toml"
    limits.write_text("\n".join(line for line in limits.read_text().splitlines()
                                if not line.startswith("lib ")))
    done = make(tmp_path, "pending")
    assert done.returncode != 0
    assert "names no Liberty file" in done.stderr


def stub_tree(folder):
    """Every source of the abstracts, older than the built GDS and LEF files."""
    copy_with_pending(folder, "")
    cells = value_of(folder, "CELLS")
    sources = [f"cells/{cell}/{name}" for cell in cells
               for name in (f"{cell}.py", f"{cell}.spice", "cell.toml")]
    sources += ["spec/upset.toml", "spec/template.toml", "char/config.py", "lef/abstract.py",
                "decks/template.py", "decks/report.py"]
    built = [f"build/gds/{cell}.gds" for cell in cells]
    built += [f"build/lef/{cell}.lef" for cell in cells] + ["build/lef/hvcells.lef"]
    for number, names in enumerate((sources, built), 1):
        for name in names:
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            (folder / name).touch()
            os.utime(folder / name, (number * 1000, number * 1000))
    return cells


def test_deleted_cell_abstract_is_built_again(tmp_path):
    cells = stub_tree(tmp_path)
    done = make(tmp_path, "-n", "lef")
    assert done.returncode == 0, done.stderr
    assert "lef/abstract.py" not in done.stdout
    (tmp_path / "build" / "lef" / f"{cells[0]}.lef").unlink()
    done = make(tmp_path, "-n", "lef")
    assert done.returncode == 0, done.stderr
    assert "lef/abstract.py" in done.stdout


FAKE_YOSYS = """\
#!/bin/sh
# Deliberate test stand-in for yosys: writes a netlist with a kit cell in it.
mkdir -p build/block
printf 'module crc8_rm(a, y);\\n  input a;\\n  output y;\\n  sg13g2_inv_1 u0 (.A(a), .Y(y));\\nendmodule\\n' \\
  > build/block/crc8_rm.v
"""


def test_refused_netlist_is_not_kept(tmp_path):
    """masters.py refuses the netlist after yosys wrote it, so make must delete it."""
    copy_with_pending(tmp_path, "")
    for name in ("block/crc8_rm.sv", "block/synth.ys", "lib/hvcells_tt_3p30V_25C.lib"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).touch()
    (tmp_path / "lef").mkdir()
    shutil.copy(ROOT / "lef" / "hvcells.lef", tmp_path / "lef")
    shutil.copytree(ROOT / "block", tmp_path / "block", dirs_exist_ok=True,
                    ignore=shutil.ignore_patterns("*.sv", "*.ys"))
    for package in ("pinaccess", "pcells"):
        shutil.copytree(ROOT / package, tmp_path / package)
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin" / "yosys").write_text(FAKE_YOSYS)
    (tmp_path / "bin" / "yosys").chmod(0o755)
    done = make(tmp_path, "build/block/crc8_rm.v",
                PATH=f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    assert done.returncode != 0
    assert "sg13g2_inv_1" in done.stdout + done.stderr
    assert not (tmp_path / "build" / "block" / "crc8_rm.v").exists()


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
