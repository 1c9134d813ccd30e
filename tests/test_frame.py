# ----------------------------------------------------------------------------
#  test_frame.py    frame checks of the cell generators
# ----------------------------------------------------------------------------

import pytest

from pcells import hvcells_pcells as pc
from pcells import template as tpl


# ============================================================================
#  Island keep-out
# ============================================================================

def keepout(t):
    return tpl.island_keepout(t)


def test_island_keepout_is_kit_overhang_plus_nw_b1(template):
    assert tpl.neighbour_overhang(template) == pytest.approx(0.30)
    assert tpl.island_keepout(template) == pytest.approx(2.10)


# ============================================================================
#  Generator refusals
# ============================================================================

WIDTH = 7.20


def island(t, side, inset):
    edge = keepout(t) - inset
    return (edge, 2.0, 3.6, 5.0) if side == "left" else (3.6, 2.0, WIDTH - edge, 5.0)


def thick_oxide(side, gap):
    box = {"left": (gap, 2.0, 3.0, 5.0), "right": (3.0, 2.0, WIDTH - gap, 5.0),
           "bottom": (1.0, gap, 6.0, 3.0), "top": (1.0, 4.0, 6.0, 7.56 - gap)}
    return box[side]


@pytest.mark.parametrize("side", ["left", "right"])
def test_island_at_keepout_passes(template, side):
    assert pc.check_frame(template, WIDTH, islands=[island(template, side, 0.0)]) == 15


@pytest.mark.parametrize("side", ["left", "right"])
def test_island_inside_keepout_is_refused(template, side):
    with pytest.raises(tpl.TemplateError, match="NWell island"):
        pc.check_frame(template, WIDTH, islands=[island(template, side, 0.01)])


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_thick_oxide_at_keepout_passes(template, side):
    assert pc.check_frame(template, WIDTH, thick_oxide=[thick_oxide(side, 0.43)]) == 15


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_thick_oxide_inside_keepout_is_refused(template, side):
    with pytest.raises(tpl.TemplateError, match="ThickGateOx"):
        pc.check_frame(template, WIDTH, thick_oxide=[thick_oxide(side, 0.42)])


def test_neighbour_wells_span_both_rows(template):
    overhang, low, high = tpl.footprint(template)
    assert (overhang, low, high) == (0.30, 1.595, 4.17)
    wells = tpl.neighbour_wells(template, WIDTH)
    assert sorted((box[1], box[3]) for box in wells) == [(1.595, 5.965)] * 2
    assert {box[2] for box in wells if box[0] < 0} == {0.30}
    assert {box[0] for box in wells if box[0] > 0} == {WIDTH - 0.30}


def test_width_on_site_grid_passes(template):
    assert pc.check_frame(template, 7.20) == 15


def test_width_off_site_grid_is_refused(template):
    with pytest.raises(tpl.TemplateError, match="whole number"):
        pc.check_frame(template, 7.21)
