# ----------------------------------------------------------------------------
#  test_frame.py    built cells and frame checks against the template
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from pcells import hvcells_pcells as pc
from pcells import layers
from pcells import template as tpl

from conftest import CELLS

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"


def built(name):
    """Fresh copy of a built cell and its layout, read from build/gds.

    The caller must hold the layout, because KLayout frees its cells with it."""
    path = GDS / f"{name}.gds"
    assert path.is_file(), f"{path} is missing; run make first"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    assert cell is not None, f"{path} holds no cell {name}"
    return layout, cell


# ============================================================================
#  Measurements
# ============================================================================

def units(cell, value):
    return round(value / cell.layout().dbu)


def um(cell, value):
    return f"{value * cell.layout().dbu:.3f}"


def region(cell, name):
    index = cell.layout().find_layer(*layers.DRAWING[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def outline(cell):
    polygons = list(region(cell, "prBoundary").each())
    assert len(polygons) == 1, f"{cell.name} has {len(polygons)} prBoundary polygons"
    return polygons[0].bbox()


def span(cell):
    return outline(cell).width() * cell.layout().dbu


def full_width_bands(cell, name):
    """(y0, y1) spans in which the layer covers the whole cell width."""
    frame = outline(cell)
    shapes = region(cell, name)
    heights = sorted({y for edge in shapes.edges().each() for y in (edge.y1, edge.y2)})
    bands = []
    for low, high in zip(heights, heights[1:]):
        strip = db.Region(db.Box(frame.left, low, frame.right, high))
        if not (strip - shapes).is_empty():
            continue
        if bands and bands[-1][1] == low:
            bands[-1] = (bands[-1][0], high)
        else:
            bands.append((low, high))
    return bands


def rail_findings(cell, name, centres, width):
    half = units(cell, width) // 2
    wanted = [(units(cell, centre) - half, units(cell, centre) + half) for centre in centres]
    found = full_width_bands(cell, name)
    return ([f"{name} rail {um(cell, low)} to {um(cell, high)} is missing"
             for low, high in wanted if (low, high) not in found]
            + [f"{name} spans the cell from {um(cell, low)} to {um(cell, high)}"
               for low, high in found if (low, high) not in wanted])


def outline_findings(cell, t):
    polygons = list(region(cell, "prBoundary").each())
    if len(polygons) != 1 or not polygons[0].is_box():
        return [f"prBoundary is not one box ({len(polygons)} polygons)"]
    frame = polygons[0].bbox()
    findings = []
    if frame.left != 0 or frame.bottom != 0:
        findings.append(f"prBoundary starts at {frame.p1}")
    if frame.height() != units(cell, t.height):
        findings.append(f"height {um(cell, frame.height())}")
    if frame.width() == 0 or frame.width() % units(cell, t.site_width):
        findings.append(f"width {um(cell, frame.width())} is off the site grid")
    return findings


def metal1_rail_findings(cell, t):
    return rail_findings(cell, "Metal1", t.band_centres, t.rail_width)


def vddh_rail_findings(cell, t):
    return rail_findings(cell, "Metal3", t.vddh_centres, t.vddh_width)


def middle_rail_findings(cell, t):
    frame = outline(cell)
    half = units(cell, t.rail_width) // 2
    centre = units(cell, t.row_height)
    rail = db.Region(db.Box(frame.left, centre - half, frame.right, centre + half))
    findings = []
    joined = region(cell, "Metal1").interacting(rail)
    if not (joined ^ rail).is_empty():
        findings.append(f"Metal1 joined to the VDD rail: {joined}")
    for name in ("Cont", "Via1"):
        touching = region(cell, name).interacting(rail)
        if not touching.is_empty():
            findings.append(f"{name} on the VDD rail: {touching}")
    return findings


def island_findings(cell, t):
    frame = outline(cell)
    limit = units(cell, tpl.island_keepout(t))
    return [f"NWell island {polygon.bbox()} within {um(cell, limit)} of a side"
            for polygon in region(cell, "NWell").each()
            if polygon.bbox().left - frame.left < limit
            or frame.right - polygon.bbox().right < limit]


def thick_oxide_findings(cell, t):
    frame = outline(cell)
    limit = units(cell, t.tgo_keepout)
    findings = []
    for polygon in region(cell, "ThickGateOx").each():
        box = polygon.bbox()
        gaps = (box.left - frame.left, frame.right - box.right,
                box.bottom - frame.bottom, frame.top - box.top)
        if min(gaps) < limit:
            findings.append(f"ThickGateOx {box} within {um(cell, limit)} of an edge")
    return findings


def band_findings(cell, t):
    """Shapes of a band's layers in the band or within the band clearance of it."""
    extent = cell.bbox()
    clearance = units(cell, t.band_clearance)
    findings = []
    for kind, centre, half, names in tpl.bands(t):
        y, half = units(cell, centre), units(cell, half)
        zone = db.Region(db.Box(extent.left, y - half - clearance, extent.right,
                                y + half + clearance))
        for name in names:
            inside = region(cell, name) & zone
            if not inside.is_empty():
                findings.append(f"{name} within {t.band_clearance} um of the {kind} band "
                                f"at y = {centre}: {inside}")
    return findings


def tie_findings(cell, t):
    """Substrate ties inside ThickGateOx nearer than NW.f1 to a kit neighbour's NWell."""
    ties = (region(cell, "Activ") & region(cell, "pSD")) - region(cell, "NWell")
    inside = ties & region(cell, "ThickGateOx")
    wells = db.Region()
    for box in tpl.neighbour_wells(t, span(cell)):
        wells.insert(db.DBox(*box).to_itype(cell.layout().dbu))
    near = inside.separation_check(wells, units(cell, t.tie_to_neighbour))
    return [f"substrate tie within {t.tie_to_neighbour} um of a neighbour's NWell: {pair}"
            for pair in near.each()]


MEASUREMENTS = [outline_findings, metal1_rail_findings, middle_rail_findings,
                vddh_rail_findings, island_findings, thick_oxide_findings, band_findings,
                tie_findings]


# ============================================================================
#  Built cells
# ============================================================================

def test_every_built_cell_is_measured():
    assert {path.stem for path in GDS.glob("*.gds")} == set(CELLS)


def test_island_keepout_is_kit_overhang_plus_nw_b1(template):
    assert tpl.neighbour_overhang(template) == pytest.approx(0.30)
    assert tpl.island_keepout(template) == pytest.approx(2.10)


@pytest.mark.parametrize("measure", MEASUREMENTS, ids=lambda measure: measure.__name__)
@pytest.mark.parametrize("name", CELLS)
def test_built_cell_meets_template(template, name, measure):
    layout, cell = built(name)
    assert measure(cell, template) == []


# ============================================================================
#  Planted violations
# ============================================================================

def add(cell, name, x0, y0, x1, y1):
    cell.shapes(layers.layer(cell.layout(), name)).insert(db.DBox(x0, y0, x1, y1))


def stretch_boundary(cell, dx, dy):
    shapes = cell.shapes(layers.layer(cell.layout(), "prBoundary"))
    frame = outline(cell)
    shapes.clear()
    shapes.insert(db.Box(frame.left, frame.bottom,
                         frame.right + units(cell, dx), frame.top + units(cell, dy)))


def move_rail(cell, name, centre, dy=0.0, trim=0.0):
    """Move a full-width rail box by dy and cut trim off its right end."""
    frame = outline(cell)
    shapes = cell.shapes(layers.layer(cell.layout(), name))
    rails = [shape for shape in shapes.each() if shape.is_box()
             and (shape.box.left, shape.box.right) == (frame.left, frame.right)
             and shape.box.center().y == units(cell, centre)]
    assert len(rails) == 1, f"{cell.name} has no single {name} rail at y = {centre}"
    box = rails[0].box
    shapes.erase(rails[0])
    shapes.insert(db.Box(box.left, box.bottom + units(cell, dy),
                         box.right - units(cell, trim), box.top + units(cell, dy)))


def keepout(t):
    return tpl.island_keepout(t)


def island_plant(cell, t, side):
    """NWell box reaching 0.01 um into the keep-out of one side."""
    if side == "left":
        return (keepout(t) - 0.01, 3.0, keepout(t) + 0.5, 3.5)
    return (span(cell) - keepout(t) - 0.5, 3.0, span(cell) - keepout(t) + 0.01, 3.5)


PLANTS = {
    "height 0.01 over":    (outline_findings,     lambda c, t: stretch_boundary(c, 0.0, 0.01)),
    "width 0.01 off grid": (outline_findings,     lambda c, t: stretch_boundary(c, 0.01, 0.0)),
    "VSS rail 0 high":     (metal1_rail_findings, lambda c, t: move_rail(c, "Metal1", 0.0, 0.01)),
    "VSS rail 7.56 low":   (metal1_rail_findings, lambda c, t: move_rail(c, "Metal1", 7.56, -0.01)),
    "VSS rail 0.45 wide":  (metal1_rail_findings, lambda c, t: add(c, "Metal1", 0.0, 0.22, span(c), 0.23)),
    "VDD rail high":       (metal1_rail_findings, lambda c, t: move_rail(c, "Metal1", 3.78, 0.01)),
    "VDD rail short":      (metal1_rail_findings, lambda c, t: move_rail(c, "Metal1", 3.78, trim=0.01)),
    "Metal1 stub on VDD":  (middle_rail_findings, lambda c, t: add(c, "Metal1", 1.00, 4.00, 1.30, 4.40)),
    "Cont on VDD":         (middle_rail_findings, lambda c, t: add(c, "Cont", 1.00, 3.70, 1.16, 3.86)),
    "Via1 on VDD":         (middle_rail_findings, lambda c, t: add(c, "Via1", 1.00, 3.69, 1.19, 3.88)),
    "VDDH rail 2.94 high": (vddh_rail_findings,   lambda c, t: move_rail(c, "Metal3", 2.94, 0.01)),
    "VDDH rail 4.62 low":  (vddh_rail_findings,   lambda c, t: move_rail(c, "Metal3", 4.62, -0.01)),
    "VDDH rail short":     (vddh_rail_findings,   lambda c, t: move_rail(c, "Metal3", 4.62, trim=0.01)),
    "NWell left":          (island_findings,      lambda c, t: add(c, "NWell", *island_plant(c, t, "left"))),
    "NWell right":         (island_findings,      lambda c, t: add(c, "NWell", *island_plant(c, t, "right"))),
    "ThickGateOx left":    (thick_oxide_findings, lambda c, t: add(c, "ThickGateOx", 0.42, 3.0, 1.0, 4.0)),
    "ThickGateOx right":   (thick_oxide_findings, lambda c, t: add(c, "ThickGateOx", span(c) - 1.0, 3.0,
                                                                  span(c) - 0.42, 4.0)),
    "ThickGateOx bottom":  (thick_oxide_findings, lambda c, t: add(c, "ThickGateOx", 2.0, 0.42, 3.0, 1.0)),
    "ThickGateOx top":     (thick_oxide_findings, lambda c, t: add(c, "ThickGateOx", 2.0, 6.56, 3.0, 7.14)),
}

# Metal2 to Metal5 boxes reaching 0.01 um into each rail band, and boxes
# 0.23 um from it, from inside the cell
BAND_BOXES = {
    "0":    ((1.0, 0.21, 1.3, 0.60), (1.0, 0.45, 1.3, 0.80)),
    "3.78": ((1.0, 3.99, 1.3, 4.38), (1.0, 2.90, 1.3, 3.33)),
    "7.56": ((1.0, 6.96, 1.3, 7.35), (1.0, 6.70, 1.3, 7.11)),
}
PLANTS.update({
    f"{metal} {where} band {band}": (band_findings, lambda c, t, m=metal, b=boxes[index]: add(c, m, *b))
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5") for band, boxes in BAND_BOXES.items()
    for index, where in enumerate(("in", "0.23 um from"))})

# Metal4 and Metal5 reaching 0.01 um into each VDDH band, and 0.23 um from it
VDDH_BOXES = {
    "2.94": ((1.0, 2.20, 1.3, 2.73), (1.0, 3.39, 1.3, 3.80)),
    "4.62": ((1.0, 4.83, 1.3, 5.30), (1.0, 3.80, 1.3, 4.17)),
}
PLANTS.update({
    f"{metal} {where} VDDH band {band}": (band_findings,
                                          lambda c, t, m=metal, b=boxes[index]: add(c, m, *b))
    for metal in ("Metal4", "Metal5") for band, boxes in VDDH_BOXES.items()
    for index, where in enumerate(("in", "0.23 um from"))})

# a substrate tie in ThickGateOx 0.61 um from the kit's NWell beside each side
PLANTS.update({
    f"tie near {side} neighbour": (tie_findings, lambda c, t, side=side: plant_tie(c, t, side))
    for side in ("left", "right")})


def plant_tie(cell, t, side):
    overhang = tpl.neighbour_overhang(t)
    x0 = overhang + t.tie_to_neighbour - 0.01
    if side == "right":
        x0 = span(cell) - x0 - 0.30
    box = (x0, 2.0, x0 + 0.30, 2.3)
    for name in ("Activ", "pSD", "ThickGateOx"):
        add(cell, name, *box)


@pytest.mark.parametrize("fault", PLANTS)
@pytest.mark.parametrize("name", CELLS)
def test_planted_violation_is_found(template, name, fault):
    measure, plant = PLANTS[fault]
    layout, cell = built(name)
    assert measure(cell, template) == []
    plant(cell, template)
    assert measure(cell, template) != []


@pytest.mark.parametrize("name", CELLS)
def test_metal_at_band_clearance_is_clear(template, name):
    layout, cell = built(name)
    add(cell, "Metal2", 1.0, 0.46, 1.3, 0.80)
    add(cell, "Metal2", 1.0, 2.90, 1.3, 3.32)
    add(cell, "Metal4", 1.0, 2.00, 1.3, 2.48)
    add(cell, "Metal4", 1.0, 5.08, 1.3, 5.50)
    assert band_findings(cell, template) == []


@pytest.mark.parametrize("name", CELLS)
def test_tie_at_nw_f1_is_clear(template, name):
    layout, cell = built(name)
    x0 = tpl.neighbour_overhang(template) + template.tie_to_neighbour
    for name in ("Activ", "pSD", "ThickGateOx"):
        add(cell, name, x0, 2.0, x0 + 0.30, 2.3)
    assert tie_findings(cell, template) == []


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
