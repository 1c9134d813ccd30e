# ----------------------------------------------------------------------------
#  test_frame.py    frame checks of the cell generators
# ----------------------------------------------------------------------------

import dataclasses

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


def band_box(centre, half, side, gap):
    """Box whose near edge lies gap um outside the band, or inside it where gap < 0."""
    low, high = centre - half - gap, centre + half + gap
    return (1.0, high, 1.3, high + 0.4) if side == "above" else (1.0, low - 0.4, 1.3, low)


RAIL_CASES = [(metal, centre) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")
              for centre in (0.0, 3.78, 7.56)]
VDDH_CASES = [(metal, centre) for metal in ("Metal4", "Metal5") for centre in (2.94, 4.62)]
BAND_CASES = ([("rail", metal, centre, 0.22) for metal, centre in RAIL_CASES]
              + [("VDDH", metal, centre, 0.22) for metal, centre in VDDH_CASES])


def one_band_kind(t, kind):
    """The template with the other kind of band emptied, so that one rule is tried alone.

    Metal4 beside the middle rail band lies near a VDDH band too, and would
    be refused by that band before the rail band's own rule is reached."""
    if kind == "rail":
        return dataclasses.replace(t, vddh_band_layers=())
    return dataclasses.replace(t, band_layers=())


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


@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("kind, metal, centre, half", BAND_CASES)
def test_metal_at_clearance_passes(template, kind, metal, centre, half, side):
    template = one_band_kind(template, kind)
    box = (metal,) + band_box(centre, half, side, 0.24)
    assert pc.check_frame(template, WIDTH, metals=[box]) == 15


@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("kind, metal, centre, half", BAND_CASES)
def test_metal_under_clearance_is_refused(template, kind, metal, centre, half, side):
    template = one_band_kind(template, kind)
    box = (metal,) + band_box(centre, half, side, 0.23)
    with pytest.raises(tpl.TemplateError, match=f"0.230 um from the {kind} band"):
        pc.check_frame(template, WIDTH, metals=[box])


@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("kind, metal, centre, half", BAND_CASES)
def test_metal_in_band_is_refused(template, kind, metal, centre, half, side):
    template = one_band_kind(template, kind)
    box = (metal,) + band_box(centre, half, side, -0.01)
    with pytest.raises(tpl.TemplateError, match=f"in the {kind} band"):
        pc.check_frame(template, WIDTH, metals=[box])


@pytest.mark.parametrize("metal", ["Metal2", "Metal3"])
def test_lower_metal_in_vddh_band_passes(template, metal):
    assert pc.check_frame(template, WIDTH, metals=[(metal, 1.0, 2.80, 1.3, 3.10)]) == 15


@pytest.mark.parametrize("order", ["clear first", "near first"])
def test_any_shape_under_clearance_is_refused(template, order):
    boxes = [("Metal4", 1.0, 1.60, 1.3, 2.48), ("Metal4", 2.0, 1.60, 2.3, 2.49)]
    if order == "near first":
        boxes.reverse()
    with pytest.raises(tpl.TemplateError, match="0.230 um from the VDDH band"):
        pc.check_frame(template, WIDTH, metals=boxes)


# ThickGateOx over the whole tie zone, so that only the tie moves
OXIDE = (0.43, 0.43, WIDTH - 0.43, 7.56 - 0.43)


def tie(t, side, gap, y=2.0):
    """Substrate tie box whose side lies gap um from the kit's NWell beside the cell."""
    x0 = tpl.neighbour_overhang(t) + gap
    return (x0, y, x0 + 0.30, y + 0.30) if side == "left" else (WIDTH - x0 - 0.30, y, WIDTH - x0, y + 0.30)


@pytest.mark.parametrize("side", ["left", "right"])
def test_tie_at_nw_f1_passes(template, side):
    assert pc.check_frame(template, WIDTH, thick_oxide=[OXIDE],
                          ties=[tie(template, side, 0.62)]) == 15


@pytest.mark.parametrize("side", ["left", "right"])
def test_tie_under_nw_f1_is_refused(template, side):
    with pytest.raises(tpl.TemplateError, match="0.610 um from a neighbour's NWell"):
        pc.check_frame(template, WIDTH, thick_oxide=[OXIDE], ties=[tie(template, side, 0.61)])


def test_tie_outside_thick_oxide_is_not_held(template):
    oxide = (1.50, 0.43, WIDTH - 1.50, 7.13)
    assert pc.check_frame(template, WIDTH, thick_oxide=[oxide],
                          ties=[tie(template, "left", 0.10)]) == 15


def test_tie_distance_is_taken_across_the_corner(template):
    t = template
    overhang, low, high = tpl.footprint(t)
    # 0.40 um across and 0.49 um down from the footprint's corner is 0.633 um
    x0 = overhang + 0.40
    y1 = low - 0.49
    ties = [(x0, y1 - 0.30, x0 + 0.30, y1)]
    assert pc.check_frame(t, WIDTH, thick_oxide=[OXIDE], ties=ties) == 15
    ties = [(x0, y1 - 0.30 + 0.02, x0 + 0.30, y1 + 0.02)]
    with pytest.raises(tpl.TemplateError, match="0.617 um"):
        pc.check_frame(t, WIDTH, thick_oxide=[OXIDE], ties=ties)


@pytest.mark.parametrize("order", ["clear first", "near first"])
def test_any_tie_under_nw_f1_is_refused(template, order):
    ties = [tie(template, "left", 0.62), tie(template, "right", 0.61, y=4.0)]
    if order == "near first":
        ties.reverse()
    with pytest.raises(tpl.TemplateError, match="0.610 um"):
        pc.check_frame(template, WIDTH, thick_oxide=[OXIDE], ties=ties)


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
