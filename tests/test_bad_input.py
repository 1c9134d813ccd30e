# ----------------------------------------------------------------------------
#  test_bad_input.py    unreadable and malformed inputs of the builders
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from char import config
from pcells import cellgen
from pcells import template as tpl

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "cells" / "hv_inv_1" / "hv_inv_1.py"
WRITER = ROOT / "lef" / "abstract.py"
GDS = ROOT / "build" / "gds" / "hv_inv_1.gds"

# bytes that no UTF-8 text holds
BINARY = b"\xff\xfe\x00\x01 \x80\x81 not text"


def run(*command):
    return subprocess.run([sys.executable, *map(str, command)], cwd=ROOT, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))


def refused(done, path):
    """A clean refusal: non-zero exit, the file named, no traceback."""
    assert done.returncode != 0, done.stdout
    assert str(path) in done.stderr, done.stderr
    assert "Traceback" not in done.stderr, done.stderr


def binary(folder, name):
    path = folder / name
    path.write_bytes(BINARY)
    return path


def sources(folder, cell="hv_inv_1"):
    """A copy of one cell's sources, for a writer pointed at another folder."""
    shutil.copytree(ROOT / "cells" / cell, folder / cell)
    return folder


# ============================================================================
#  Binary text inputs
# ============================================================================

def test_binary_template_spec_is_named(tmp_path):
    path = binary(tmp_path, "template.toml")
    with pytest.raises(tpl.TemplateError, match="not UTF-8 text"):
        tpl.load(path)
    refused(run(GENERATOR, "--spec", path, "--out", tmp_path / "x.gds"), path)
    refused(run(WRITER, "hv_inv_1", "--spec", path, "--out", tmp_path, "--merged", tmp_path / "m.lef"),
            path)


def test_binary_cell_file_is_named(tmp_path):
    path = binary(sources(tmp_path) / "hv_inv_1", "cell.toml")
    with pytest.raises(config.ConfigError, match="not UTF-8 text"):
        config.cell("hv_inv_1", path.parent)
    refused(run(GENERATOR, "--cell-file", path, "--out", tmp_path / "x.gds"), path)
    refused(run(WRITER, "hv_inv_1", "--sources", tmp_path, "--out", tmp_path / "lef",
                "--merged", tmp_path / "m.lef"), path)


def test_binary_schematic_is_named(tmp_path):
    path = binary(sources(tmp_path) / "hv_inv_1", "hv_inv_1.spice")
    refused(run(GENERATOR, "--schematic", path, "--out", tmp_path / "x.gds"), path)
    refused(run(WRITER, "hv_inv_1", "--sources", tmp_path, "--out", tmp_path / "lef",
                "--merged", tmp_path / "m.lef"), path)
    assert not (tmp_path / "m.lef").exists()


def test_binary_extracted_netlist_is_named(tmp_path):
    path = binary(tmp_path, "hv_inv_1.spice")
    refused(run("-m", "char", "hv_inv_1", "--corner", "tt", "--extracted", tmp_path,
                "--out", tmp_path / "lib", "--runs", tmp_path / "runs", "--workers", "1"), path)
    assert not (tmp_path / "lib").exists() or not any((tmp_path / "lib").iterdir())


# ============================================================================
#  GDS given to the LEF writer
# ============================================================================

@pytest.mark.parametrize("size", [0, 1000], ids=["empty", "truncated"])
def test_unreadable_gds_is_named(tmp_path, size):
    assert GDS.is_file(), "run make gds first"
    (tmp_path / "gds").mkdir()
    path = tmp_path / "gds" / "hv_inv_1.gds"
    path.write_bytes(GDS.read_bytes()[:size])
    done = run(WRITER, "hv_inv_1", "--gds", path.parent, "--out", tmp_path / "lef",
               "--merged", tmp_path / "m.lef")
    refused(done, path)
    assert "can't read the GDS" in done.stderr
    assert not (tmp_path / "m.lef").exists() and not (tmp_path / "lef" / "hv_inv_1.lef").exists()


# ============================================================================
#  Schematic structure
# ============================================================================

INVERTER = """\
* inverter
.subckt hv_inv_1 A Y VDD VDDH VSS
XN0 Y A VSS VSS sg13_hv_nmos w=0.44u l=0.45u
XN1 Y A VSS VSS sg13_hv_nmos w=0.44u l=0.45u
XP0 Y A VDDH VDDH sg13_hv_pmos w=2.66u l=0.40u
.ends hv_inv_1
"""

BROKEN = {
    "no_length":    (INVERTER.replace("w=2.66u l=0.40u", "w=2.66u"), "XP0 gives no l"),
    "no_width":     (INVERTER.replace("w=0.44u l=0.45u\nXN1", "l=0.45u\nXN1"), "XN0 gives no w"),
    "bad_length":   (INVERTER.replace("l=0.40u", "l=0.4x"), "XP0 has the size '0.4x'"),
    "unterminated": (INVERTER.replace(".ends hv_inv_1\n", ""), ".subckt hv_inv_1 has no .ends"),
    "after_ends":   (INVERTER + "XP1 Y A VDDH VDDH sg13_hv_pmos w=2.66u l=0.40u\n",
                     "element XP1 lies outside every .subckt"),
    "other_ends":   (INVERTER.replace(".ends hv_inv_1", ".ends hv_other"),
                     "'.ends hv_other' closes .subckt hv_inv_1"),
    "nested":       (INVERTER.replace("XN1", ".subckt inner A\nXN1"), ".subckt inner opens inside"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_schematic_is_refused_by_the_generator(tmp_path, case):
    text, message = BROKEN[case]
    path = tmp_path / "hv_inv_1.spice"
    path.write_text(text)
    with pytest.raises(cellgen.NetlistError, match=message.replace(".", r"\.")):
        cellgen.schematic_devices(path, "hv_inv_1")
    refused(run(GENERATOR, "--schematic", path, "--out", tmp_path / "x.gds"), path)
    assert not (tmp_path / "x.gds").exists()


@pytest.mark.parametrize("case", ["unterminated", "after_ends", "other_ends", "nested"])
def test_broken_subckt_is_refused_by_the_lef_writer(tmp_path, case):
    path = sources(tmp_path) / "hv_inv_1" / "hv_inv_1.spice"
    path.write_text(BROKEN[case][0])
    refused(run(WRITER, "hv_inv_1", "--sources", tmp_path, "--out", tmp_path / "lef",
                "--merged", tmp_path / "m.lef"), path)


def test_whole_schematic_is_read(tmp_path):
    path = tmp_path / "hv_inv_1.spice"
    path.write_text(INVERTER)
    assert cellgen.schematic_devices(path, "hv_inv_1") == [
        ("XN0", "sg13_hv_nmos", 0.44, 0.45), ("XN1", "sg13_hv_nmos", 0.44, 0.45),
        ("XP0", "sg13_hv_pmos", 2.66, 0.4)]
    assert cellgen.subckt_ports(path, "hv_inv_1") == ["A", "Y", "VDD", "VDDH", "VSS"]


# ============================================================================
#  Functions of cell.toml
# ============================================================================

def cell_file(folder, function):
    (folder / "hv_x").mkdir()
    (folder / "hv_x" / "cell.toml").write_text(
        f'[pins]\nA = "input"\nB = "input"\nY = "output"\n\n[function]\n{function}\n')
    return folder / "hv_x"


@pytest.mark.parametrize("function, message", [
    ("Y = 1", "the function of Y must be a string, not 1"),
    ('Y = "!A"\nZ = "A"', r"\[function\] names \['Z'\], which are no outputs"),
    ('Y = "!(A & C)"', r"the function of Y names \['C'\], which are no inputs"),
    ('Y = "A &"', "function of Y: operand missing"),
    ('Y = "IQ"', r"the function of Y names \['IQ'\]"),
], ids=["number", "not_a_pin", "not_an_input", "garbled", "state_of_a_gate"])
def test_bad_function_is_refused(tmp_path, function, message):
    with pytest.raises(config.ConfigError, match=message):
        config.cell("hv_x", cell_file(tmp_path, function))


def test_good_function_is_read(tmp_path):
    spec = config.cell("hv_x", cell_file(tmp_path, 'Y = "!(A & B)"'))
    assert spec.functions == {"Y": "!(A & B)"}


# ============================================================================
#  Liberty readers
# ============================================================================

def test_binary_liberty_is_named(tmp_path):
    path = binary(tmp_path, "x.lib")
    refused(run("-m", "char.specify", "--lib", path, "--out", tmp_path / "v", "hv_inv_1"), path)
    refused(run("-m", "char.datasheet", "--lib", path, "--kit", path, "hv_inv_1=sg13g2_inv_1"), path)


# ============================================================================
#  Routed block readers
# ============================================================================

def test_binary_block_inputs_are_named(tmp_path):
    path = binary(tmp_path, "crc8_rm.v")
    refused(run("block/masters.py", "--lef", "lef/hvcells.lef", "--netlist", path), path)
    path = binary(tmp_path, "flow.log")
    refused(run("block/report.py", "--log", path, "--out", tmp_path / "block.txt"), path)
    assert not (tmp_path / "block.txt").exists()
    path = binary(tmp_path, "sta_tt.rpt")
    refused(run("block/timing.py", "--reports", tmp_path, "--out", tmp_path / "timing.txt"), path)
