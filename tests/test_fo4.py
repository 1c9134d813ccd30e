# ----------------------------------------------------------------------------
#  test_fo4.py    FO4 bench against the Liberty tables
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from char.datasheet import interpolate
from char.libread import parse
from conftest import run_tt_bench

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
HV_LIB = ROOT / "lib" / "hvcells_tt_3p30V_25C.lib"
KIT_LIB = KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def fo4_from_liberty(path, name):
    """Mean of rise and fall delay into four copies of the cell, at its own output slew."""
    cell = parse(Path(path).read_text()).one("cell", name)
    load = 4 * float(cell.one("pin", "A").attributes["capacitance"])
    timing = cell.one("pin", "Y").one("timing")
    slew = 0.05
    for _ in range(20):
        slew = (interpolate(timing.one("rise_transition"), slew, load)
                + interpolate(timing.one("fall_transition"), slew, load)) / 2
    delay = (interpolate(timing.one("cell_rise"), slew, load)
             + interpolate(timing.one("cell_fall"), slew, load)) / 2
    return delay * 1000


def test_fo4_bench_agrees_with_both_liberty_files(tmp_path):
    bench = run_tt_bench(tmp_path, "fo4", ("hv_fo4_ps", "kit_fo4_ps", "fo4_ratio"))
    hv = fo4_from_liberty(HV_LIB, "hv_inv_1")
    kit = fo4_from_liberty(KIT_LIB, "sg13g2_inv_1")

    # the bench's stages also drive their own wiring, so allow 20 %
    assert bench["hv_fo4_ps"] == pytest.approx(hv, rel=0.20)
    assert bench["kit_fo4_ps"] == pytest.approx(kit, rel=0.20)
    assert bench["fo4_ratio"] == pytest.approx(hv / kit, rel=0.25)
