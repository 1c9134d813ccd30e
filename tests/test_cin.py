# ----------------------------------------------------------------------------
#  test_cin.py    input capacitance bench against both Liberty files
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from char.libread import parse
from conftest import run_tt_bench

ROOT = Path(__file__).resolve().parents[1]
KIT_LIB = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
           / "sg13g2_stdcell_typ_1p20V_25C.lib")
HV_LIB = ROOT / "lib" / "hvcells_tt_3p30V_25C.lib"
FIGURES = ("hv_cin_ff", "kit_cin_ff", "cin_ratio")


def capacitance_ff(path, cell):
    return float(parse(Path(path).read_text()).one("cell", cell).one("pin", "A").attributes["capacitance"]) * 1000


def test_cin_bench_agrees_with_both_liberty_files(tmp_path):
    bench = run_tt_bench(tmp_path, "cin", FIGURES)

    # char takes the same charge over other windows, so 2 % holds
    assert bench["hv_cin_ff"] == pytest.approx(capacitance_ff(HV_LIB, "hv_inv_1"), rel=0.02)
    # the kit's Liberty comes from another method, which reads 7 to 8 % lower
    assert bench["kit_cin_ff"] == pytest.approx(capacitance_ff(KIT_LIB, "sg13g2_inv_1"), rel=0.15)
    assert bench["cin_ratio"] == pytest.approx(bench["hv_cin_ff"] / bench["kit_cin_ff"], rel=1e-3)
