# ----------------------------------------------------------------------------
#  test_cin.py    input capacitance bench and the kit's Liberty
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from char.libread import parse
from conftest import corner, run_tt_bench

KIT_LIB = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
           / "sg13g2_stdcell_typ_1p20V_25C.lib")
CHARGES = ("hv_q_rise", "hv_q_fall", "kit_q_rise", "kit_q_fall")
FIGURES = ("hv_cin_ff", "kit_cin_ff", "cin_ratio", *CHARGES)


def capacitance_ff(path, cell):
    return float(parse(Path(path).read_text()).one("cell", cell).one("pin", "A").attributes["capacitance"]) * 1000


def cin_ff(rise_charge, fall_charge, supply):
    """The bench's rule: the larger of the two edges' charge over the swing."""
    return max(-rise_charge / supply, fall_charge / supply) * 1e15


@pytest.mark.parametrize("rise, fall, larger", [(-2e-15, 1e-15, 2.0), (-1e-15, 2e-15, 2.0)])
def test_larger_edge_is_taken_in_either_order(rise, fall, larger):
    assert cin_ff(rise, fall, 1.0) == pytest.approx(larger)


def test_cin_bench_figures_follow_its_charges(tmp_path):
    bench = run_tt_bench(tmp_path, "cin", FIGURES)
    tt = corner("tt")

    # recomputed from the four charges the bench integrates
    hv = cin_ff(bench["hv_q_rise"], bench["hv_q_fall"], tt.vdd)
    kit = cin_ff(bench["kit_q_rise"], bench["kit_q_fall"], tt.vdd_core)
    assert hv > 0 and kit > 0, bench
    assert bench["hv_cin_ff"] == pytest.approx(hv, rel=1e-4)
    assert bench["kit_cin_ff"] == pytest.approx(kit, rel=1e-4)
    assert bench["cin_ratio"] == pytest.approx(hv / kit, rel=1e-4)

    # the kit's Liberty comes from another method, which reads 7 to 8 % lower
    assert bench["kit_cin_ff"] == pytest.approx(capacitance_ff(KIT_LIB, "sg13g2_inv_1"), rel=0.15)
    print(f"hv_cin_ff {hv:.4f}  kit_cin_ff {kit:.4f}  cin_ratio {hv / kit:.4f}")
