# ----------------------------------------------------------------------------
#  test_template.py    template spec reader and its faults
# ----------------------------------------------------------------------------

import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pcells import template as tpl

from conftest import CELLS

ROOT = Path(__file__).resolve().parents[1]
GARBLED = Path(__file__).resolve().parent / "cases" / "template_garbled.toml"


def variant(tmp_path, key, line):
    """Copy of the spec with the line of one key replaced, or dropped when line is None."""
    text = tpl.SPEC.read_text()
    pattern = re.compile(rf"^{key}\s*=.*\n", re.MULTILINE)
    assert len(pattern.findall(text)) == 1, f"the spec has no single line for {key}"
    path = tmp_path / "template.toml"
    path.write_text(pattern.sub("" if line is None else line + "\n", text))
    return path


# ============================================================================
#  Reader
# ============================================================================

def test_spec_loads():
    t = tpl.load()
    assert (t.height, t.row_height, t.site_width, t.rail_width) == (7.56, 3.78, 0.48, 0.44)
    assert t.vddh_centres == (2.94, 4.62)
    assert t.band_centres == (0.0, 3.78, 7.56)
    assert (t.vddh_band_layers, t.band_clearance) == (("Metal4", "Metal5"), 0.24)
    assert (t.strap_layers, t.tie_to_neighbour) == (("TopMetal1", "TopMetal2"), 0.62)


def test_rewritten_copy_loads(tmp_path):
    before = dataclasses.asdict(tpl.load())
    after = dataclasses.asdict(
        tpl.load(variant(tmp_path, "thick_oxide_keepout_um", "thick_oxide_keepout_um = 0.50")))
    assert {field for field in before if before[field] != after[field]} == {"tgo_keepout"}
    assert after["tgo_keepout"] == 0.50


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(tpl.TemplateError, match="can't read the template spec"):
        tpl.load(tmp_path / "none.toml")


def test_garbled_toml_is_refused():
    with pytest.raises(tpl.TemplateError, match="not valid TOML"):
        tpl.load(GARBLED)


FAULTS = {
    "key missing":         ("rail_width_um", None, "key rail_width_um is missing"),
    "string for number":   ("height_um", 'height_um = "7.56"', "height_um must be a number"),
    "bool for number":     ("site_width_um", "site_width_um = true", "site_width_um must be a number"),
    "VDDH in band":        ("vddh_rail_centres_um", "vddh_rail_centres_um = [2.94, 3.70]",
                            "VDDH rail at 3.7 um lies in a rail band"),
    "no VDDH band layers": ("vddh_band_layers", None, "key vddh_band_layers is missing"),
    "VDDH band layer":     ("vddh_band_layers", 'vddh_band_layers = ["Metal4", "Metal6"]',
                            "unknown layers ['Metal6']"),
    "VDDH band empty":     ("vddh_band_layers", "vddh_band_layers = []",
                            "vddh_band_layers must be a non-empty list"),
    "no clearance":        ("band_clearance_um", None, "key band_clearance_um is missing"),
    "clearance text":      ("band_clearance_um", 'band_clearance_um = "0.24um"',
                            "band_clearance_um must be a number"),
    "clearance zero":      ("band_clearance_um", "band_clearance_um = 0",
                            "band_clearance_um must be a finite positive number"),
    "no strap layers":     ("strap_layers", None, "key strap_layers is missing"),
    "strap on Metal4":     ("strap_layers", 'strap_layers = ["Metal4", "TopMetal1"]',
                            "unknown layers ['Metal4']"),
    "strap not list":      ("strap_layers", 'strap_layers = "TopMetal1"',
                            "strap_layers must be a non-empty list"),
    "no tie distance":     ("tie_to_neighbour_nwell_um", None,
                            "key tie_to_neighbour_nwell_um is missing"),
    "tie distance text":   ("tie_to_neighbour_nwell_um", "tie_to_neighbour_nwell_um = [0.62]",
                            "tie_to_neighbour_nwell_um must be a number"),
    "tie below zero":      ("tie_to_neighbour_nwell_um", "tie_to_neighbour_nwell_um = -0.62",
                            "tie_to_neighbour_nwell_um must be a finite positive number"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_faulty_spec_is_refused(tmp_path, fault):
    key, line, message = FAULTS[fault]
    with pytest.raises(tpl.TemplateError, match=re.escape(message)):
        tpl.load(variant(tmp_path, key, line))


def test_unknown_key_is_refused(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(tpl.SPEC.read_text() + "rail_pitch_um = 0.48\n")
    with pytest.raises(tpl.TemplateError, match=re.escape("unknown keys ['rail_pitch_um']")):
        tpl.load(path)


def test_zero_site_width_is_refused(tmp_path):
    with pytest.raises(tpl.TemplateError, match="site_width_um"):
        tpl.load(variant(tmp_path, "site_width_um", "site_width_um = 0.0"))


# ============================================================================
#  Cell generators
# ============================================================================

def generate(cell, spec, out):
    script = ROOT / "cells" / cell / f"{cell}.py"
    return subprocess.run([sys.executable, str(script), "--spec", str(spec), "--out", str(out)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("cell", CELLS)
def test_generator_writes_with_good_spec(tmp_path, cell):
    out = tmp_path / "x.gds"
    result = generate(cell, tpl.SPEC, out)
    assert result.returncode == 0, result.stderr
    assert out.is_file()


@pytest.mark.parametrize("spec", ["garbled", "missing"])
@pytest.mark.parametrize("cell", CELLS)
def test_generator_stops_on_bad_spec(tmp_path, cell, spec):
    path = GARBLED if spec == "garbled" else tmp_path / "none.toml"
    out = tmp_path / "x.gds"
    result = generate(cell, path, out)
    assert result.returncode != 0
    assert result.stderr.startswith(f"{cell}: {path}")
    assert not out.exists()
