# ----------------------------------------------------------------------------
#  test_template_deck.py    the template deck on test cells and the build
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from cases import template_cases as tc
from conftest import CELLS
from decks import template as deck
from pcells import cellgen, layers
from pcells import template as tpl

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
LEF = ROOT / "build" / "lef" / "hvcells.lef"
SITE_LEF = ROOT / "lef" / "hvcells_site.lef"
BLOCK = ROOT / "build" / "block" / "6_final.gds"
FAULT = ROOT / "tests" / "faults" / "vddh_on_middle_rail.patch"

# bytes that no UTF-8 text holds and no GDS reader takes
BINARY = b"\xff\xfe\x00\x01 \x80\x81 not text"

KIT_CELLS = 84


@pytest.fixture(scope="module")
def kit(template):
    return tpl.neighbour_gds(template)


@pytest.fixture(scope="module")
def wells(kit):
    return deck.footprint(kit)[0]


@pytest.fixture(scope="module")
def site_size(template):
    return deck.read_lef(SITE_LEF)[1][template.site]


def cell_check(case, folder, t, wells, site_size):
    """Write a case, read it back as the deck does and run the cell checks on it."""
    gds, lef = tc.write(case, folder, t)
    layout = deck.read_gds(gds)
    macro = deck.read_lef(lef)[0][case.name]
    check = deck.CellCheck(layout, layout.cell(case.name), t, macro, site_size, wells)
    return check.run(), check


def rules(findings):
    return sorted(finding.rule for finding in findings)


def measured(finding):
    value = re.fullmatch(r"(-?[0-9.]+) um", finding.measured)
    assert value, f"no distance in {finding.line()}"
    return float(value[1])


def gap_at(limit, where):
    return limit if where == "at" else round(limit - tc.STEP, 3)


def expect_limit(findings, rule, gap, where):
    if where == "at":
        assert findings == [], [finding.line() for finding in findings]
    else:
        assert rules(findings) == [rule], [finding.line() for finding in findings]
        assert measured(findings[0]) == pytest.approx(gap, abs=1e-4)


WHERE = ["at", "under"]


# ============================================================================
#  Limits, one grid step either side
# ============================================================================

@pytest.mark.parametrize("where", WHERE)
@pytest.mark.parametrize("side", ["left", "right"])
def test_nwell_keepout_limit(tmp_path, template, wells, site_size, side, where):
    gap = gap_at(template.nwell_keepout, where)
    findings, check = cell_check(tc.nwell_keepout(template, side, gap), tmp_path, template, wells,
                                 site_size)
    expect_limit(findings, "nwell_keepout", gap, where)
    assert f"least HV NWell to kit NWell {gap:.3f} um" in check.note()

    # the well's near side lies at the island keep-out from the cell's side, or a step inside it
    if findings:
        x0, _, x1, _ = map(float, re.search(r"HV NWell \(([^)]*)\)", findings[0].what)[1].split(","))
        near = x0 if side == "left" else tc.WIDTH - x1
        assert near == pytest.approx(tpl.island_keepout(template) - tc.STEP)


def test_nwell_keepout_lands_at_island_keepout(template, wells):
    assert wells[0] == pytest.approx(0.30)
    assert wells[0] + template.nwell_keepout == pytest.approx(2.10)


@pytest.mark.parametrize("where", WHERE)
@pytest.mark.parametrize("side", ["left", "right"])
def test_tie_to_neighbour_limit(tmp_path, template, wells, site_size, side, where):
    gap = gap_at(template.tie_to_neighbour, where)
    findings, _ = cell_check(tc.tie_to_neighbour(template, side, gap), tmp_path, template, wells,
                             site_size)
    expect_limit(findings, "tie_to_neighbour", gap, where)


@pytest.mark.parametrize("where", WHERE)
@pytest.mark.parametrize("edge", ["left", "right", "lower", "upper"])
def test_thick_oxide_keepout_limit(tmp_path, template, wells, site_size, edge, where):
    gap = gap_at(template.tgo_keepout, where)
    findings, _ = cell_check(tc.thick_oxide_keepout(template, edge, gap), tmp_path, template, wells,
                             site_size)
    expect_limit(findings, "thick_oxide_keepout", gap, where)
    if findings:
        assert findings[0].what == f"ThickGateOx to the {edge} edge"


@pytest.mark.parametrize("where", WHERE)
@pytest.mark.parametrize("kind, centre, side, metal", tc.BAND_CASES,
                         ids=[f"{kind}_{centre}_{side}" for kind, centre, side, _ in tc.BAND_CASES])
def test_band_clearance_limit(tmp_path, template, wells, site_size, kind, centre, side, metal, where):
    gap = gap_at(template.band_clearance, where)
    case = tc.band_clearance(template, kind, centre, side, metal, gap)
    findings, _ = cell_check(case, tmp_path, template, wells, site_size)
    expect_limit(findings, "band_clearance", gap, where)
    if findings:
        assert findings[0].what == f"{metal} beside the {kind} band at y = {centre:.2f} um"


@pytest.mark.parametrize("where", WHERE)
@pytest.mark.parametrize("side", ["left", "right"])
def test_placed_nwell_keepout_limit(tmp_path, template, side, where):
    gap = gap_at(template.nwell_keepout, where)
    case = tc.placed(template, side, gap)
    gds, _ = tc.write(case, tmp_path, template)
    layout = deck.read_gds(gds)
    findings, note = deck.check_placed(case.name, layout, layout.cell(case.name), template)
    expect_limit(findings, "placed_nwell_keepout", gap, where)
    assert f"least HV NWell to other NWell {gap:.3f} um" in note


def test_clean_case_is_clean(tmp_path, template, wells, site_size):
    findings, check = cell_check(tc.clean(template), tmp_path, template, wells, site_size)
    assert findings == []
    assert "least HV NWell to kit NWell 2.200 um" in check.note()


@pytest.mark.parametrize("metal", ["Metal2", "Metal3"])
def test_lower_metal_in_a_vddh_band_is_clear(tmp_path, template, wells, site_size, metal):
    layout, cell = tc.framed(f"case_{metal}_in_vddh_band", template)
    tc.draw.box(cell, metal, 1.00, 2.80, 1.30, 3.10)
    findings, _ = cell_check(tc.finish(layout, cell, template), tmp_path, template, wells, site_size)
    assert findings == [], [finding.line() for finding in findings]


def test_tie_outside_thick_oxide_is_not_held(tmp_path, template, wells, site_size):
    narrow = (1.50, 0.50, tc.WIDTH - 1.50, 7.06)
    layout, cell = tc.framed("case_tie_outside_oxide", template, thick_oxide=(narrow,))
    x0 = tpl.neighbour_overhang(template) + 0.10
    tc.place(cell, "HvSubTie", x0, 3.00, length=template.site_width, site_width=template.site_width)
    findings, _ = cell_check(tc.finish(layout, cell, template), tmp_path, template, wells, site_size)
    assert findings == [], [finding.line() for finding in findings]


def test_generator_refuses_what_the_deck_finds(template):
    cell = cellgen.Cell("case_generated", template)
    cell.place("HvFrame", 0.0, 0.0, width=tc.WIDTH)
    cellgen.check_drawn(cell, template)
    cell.box("Metal4", 1.00, 2.80, 1.30, 3.10)
    with pytest.raises(RuntimeError, match="1 findings of the template deck.* band "):
        cellgen.check_drawn(cell, template)


# ============================================================================
#  Least distances, whatever the order
# ============================================================================

def boxes(*corners):
    found = db.Region()
    for corner in corners:
        found.insert(db.Box(*corner))
    return found


NEAR = (2000, 0, 2100, 100)          # 400 from the reference
FAR = (300, 0, 400, 100)             # 600 from it
REFERENCE = (1000, 0, 1600, 100)


@pytest.mark.parametrize("reverse", [False, True], ids=["near first", "far first"])
def test_least_gap_of_two_polygons(reverse):
    first = boxes(*([FAR, NEAR] if reverse else [NEAR, FAR]))
    second = boxes(REFERENCE)
    assert deck.least_gap(first, second, 1000) == 400
    assert sorted(distance for _, distance, _ in deck.gaps(first, second, 1000)) == [400, 600]


@pytest.mark.parametrize("reverse", [False, True], ids=["near first", "far first"])
def test_gap_to_the_nearer_of_two(reverse):
    """One polygon between two others: its gap is the nearer one's, whichever is drawn first."""
    first = boxes(REFERENCE)
    second = boxes(*([FAR, NEAR] if reverse else [NEAR, FAR]))
    ((_, distance, marker),) = deck.gaps(first, second, 1000)
    assert distance == 400
    assert (marker.left, marker.right) == (1600, 2000)
    assert deck.least_gap(first, second, 1000) == 400


def test_least_gap_beyond_search_is_none():
    assert deck.least_gap(boxes(NEAR), boxes(REFERENCE), 400) is None
    assert deck.least_gap(boxes(NEAR), boxes(REFERENCE), 401) == 400


def test_touching_gap_is_zero():
    ((_, distance, _),) = deck.gaps(boxes((0, 0, 100, 100)), boxes((100, 0, 200, 100)), 50)
    assert distance == 0


MARGINS = {"nwell": "least HV NWell to kit NWell", "tie": "tie to kit NWell",
           "thick_oxide": "ThickGateOx to edge", "band": "band metal to band"}


@pytest.mark.parametrize("kind", tc.NEAR_FAR)
def test_margin_is_the_least_in_either_order(tmp_path, template, wells, site_size, kind):
    near, far = tc.NEAR_FAR[kind]
    notes = []
    for reverse in (False, True):
        case = tc.two_candidates(template, kind, near, far, reverse)
        findings, check = cell_check(case, tmp_path, template, wells, site_size)
        assert findings == []
        notes.append(check.note())
        assert check.margins[kind] == check.u(near)
    assert notes[0] == notes[1]
    assert f"{MARGINS[kind]} {near:.3f} um" in notes[0]


def test_diagonal_is_measured_corner_to_corner(tmp_path, template, wells, site_size):
    across, down = 0.35, 0.45
    overhang, low, _ = wells
    findings, check = cell_check(tc.tie_below_corner(template, across, down), tmp_path, template,
                                 wells, site_size)
    assert rules(findings) == ["tie_to_neighbour"]
    assert measured(findings[0]) == pytest.approx(math.hypot(across, down), abs=0.001)

    x0, y0, x1, y1 = findings[0].box
    assert x0 <= overhang < overhang + across <= x1
    assert y0 <= low - down < low <= y1


# ============================================================================
#  Refusals
# ============================================================================

@pytest.fixture
def inputs(tmp_path, template, kit):
    """Arguments of a run on the clean case that writes a report, as a dict."""
    gds, lef = tc.write(tc.clean(template), tmp_path / "cases", template)
    spec = tmp_path / "template.toml"
    shutil.copyfile(tpl.SPEC, spec)
    site = tmp_path / "site.lef"
    shutil.copyfile(SITE_LEF, site)
    return {"--cells": gds, "--lef": lef, "--site-lef": site, "--spec": spec, "--kit": kit,
            "--out": tmp_path / "report" / "template.txt",
            "--database": tmp_path / "report" / "template.lyrdb"}


def argv(inputs):
    return [str(word) for key, value in inputs.items() for word in (key, value)]


def test_clean_case_writes_a_report(inputs, capsys):
    assert deck.main(argv(inputs) + ["--figure"]) == 0
    assert "findings = 0" in capsys.readouterr().out
    assert inputs["--out"].is_file() and inputs["--database"].is_file()


def refused(inputs, capsys, named):
    """A run that must stop: non-zero exit, the file named, and no report, not even an old one."""
    for path in (inputs["--out"], inputs["--database"]):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("left by an earlier run\n")
    assert deck.main(argv(inputs)) != 0
    error = capsys.readouterr().err
    assert str(named) in error, error
    assert not inputs["--out"].exists()
    assert not inputs["--database"].exists()
    return error


def truncated(source, folder, cut=None):
    """The first part of a file: up to the text cut where given, else half its bytes."""
    data = Path(source).read_bytes()
    end = data.index(cut.encode()) if cut else len(data) // 2
    path = folder / f"truncated_{Path(source).name}"
    path.write_bytes(data[:end])
    return path


def spoil(inputs, key, how, folder):
    """A missing, binary or truncated copy of one input."""
    source = Path(inputs[key])
    if how == "missing":
        return folder / f"missing_{source.name}"
    if how == "binary":
        path = folder / f"binary_{source.name}"
        path.write_bytes(BINARY)
        return path

    # a LEF is cut inside its last block, so that the part left is well formed up to there
    cut = {"--lef": "END case_clean", "--site-lef": "END HvDoubleSite"}.get(key)
    return truncated(source, folder, cut)


@pytest.mark.parametrize("how", ["missing", "binary", "truncated"])
@pytest.mark.parametrize("key", ["--cells", "--lef", "--site-lef", "--spec", "--kit", "--placed"])
def test_unreadable_input_is_refused(tmp_path, inputs, capsys, template, key, how):
    if key == "--placed":
        case = tc.placed(template, "left", 2.0)
        inputs[key] = tc.write(case, tmp_path / "placed", template)[0]
    inputs[key] = spoil(inputs, key, how, tmp_path)
    refused(inputs, capsys, inputs[key])


SPEC_KEYS = re.findall(r"^(\w+)\s*=", tpl.SPEC.read_text(), re.MULTILINE)


@pytest.mark.parametrize("key", SPEC_KEYS)
def test_spec_without_a_key_is_refused(inputs, capsys, key):
    pattern = re.compile(rf"^{key}\s*=.*\n", re.MULTILINE)
    text = tpl.SPEC.read_text()
    assert len(pattern.findall(text)) == 1, f"the spec has no single line for {key}"
    inputs["--spec"].write_text(pattern.sub("", text))
    assert key in refused(inputs, capsys, inputs["--spec"])


@pytest.mark.parametrize("build", [tc.no_boundary, tc.stray_label], ids=["no prBoundary", "stray label"])
def test_unusable_cell_is_refused(tmp_path, inputs, capsys, template, build):
    case = build(template)
    inputs["--cells"], inputs["--lef"] = tc.write(case, tmp_path / "bad", template)
    error = refused(inputs, capsys, inputs["--cells"])
    assert ("no prBoundary" if build is tc.no_boundary else "lies on no Metal2 shape") in error


def test_placed_layout_with_no_placed_cell_is_refused(inputs, capsys):
    inputs["--placed"] = inputs["--cells"]
    assert "no placed cell" in refused(inputs, capsys, inputs["--placed"])


GARBLED = {
    "size is no number": {"size": "7.2O BY 7.560"},
    "macro with no end": {"end": False},
    "macro given twice": {"twice": True},
}


@pytest.mark.parametrize("garble", GARBLED)
def test_garbled_lef_is_refused(inputs, capsys, template, garble):
    lef = inputs["--lef"]
    lef.write_text(tc.lef_text("case_clean", tc.WIDTH, template.height, template.site,
                               **GARBLED[garble]))
    refused(inputs, capsys, lef)


def test_site_lef_with_no_site_is_refused(inputs, capsys):
    inputs["--site-lef"].write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    assert "defines no SITE" in refused(inputs, capsys, inputs["--site-lef"])


def test_wrong_command_line_leaves_no_report(inputs, capsys):
    for path in (inputs["--out"], inputs["--database"]):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("left by an earlier run\n")
    words = [word for word in argv(inputs) if word not in ("--cells", str(inputs["--cells"]))]
    with pytest.raises(SystemExit) as stop:
        deck.main(words)
    assert stop.value.code != 0
    assert "--cells" in capsys.readouterr().err
    assert not inputs["--out"].exists()
    assert not inputs["--database"].exists()


def test_cell_missing_from_lef_is_refused(tmp_path, inputs, capsys, template):
    inputs["--lef"].write_text(tc.lef_text("case_other", tc.WIDTH, template.height, template.site))
    assert "no MACRO case_clean" in refused(inputs, capsys, inputs["--lef"])


# ============================================================================
#  Planted violations on the built cells
# ============================================================================

@pytest.fixture(scope="module")
def macros():
    return deck.read_lef(LEF)[0]


def built(name):
    """A fresh copy of a built cell and its layout, which the caller must hold."""
    path = GDS / f"{name}.gds"
    assert path.is_file(), f"{path} is missing; run make first"
    layout = deck.read_gds(path)
    return layout, layout.cell(name)


def span(cell):
    return deck.boundary(cell.layout(), cell).width() * cell.layout().dbu


def add(cell, name, x0, y0, x1, y1):
    cell.shapes(layers.layer(cell.layout(), name)).insert(db.DBox(x0, y0, x1, y1))


def stretch(dx, dy):
    """Widen and heighten the prBoundary."""
    def change(cell, t):
        layout = cell.layout()
        frame = deck.boundary(layout, cell)
        shapes = cell.shapes(layers.layer(layout, "prBoundary"))
        shapes.clear()
        shapes.insert(db.Box(frame.left, frame.bottom, frame.right + round(dx / layout.dbu),
                             frame.top + round(dy / layout.dbu)))
    return change


def move_rail(name, centre, dy=0.0, trim=0.0):
    """Move a full-width rail box by dy and cut trim off its right end."""
    def change(cell, t):
        layout = cell.layout()
        frame = deck.boundary(layout, cell)
        shapes = cell.shapes(layers.layer(layout, name))
        rails = [shape for shape in shapes.each() if shape.is_box()
                 and (shape.box.left, shape.box.right) == (frame.left, frame.right)
                 and shape.box.center().y == round(centre / layout.dbu)]
        assert len(rails) == 1, f"{cell.name} has no single {name} rail at y = {centre}"
        box = rails[0].box
        shapes.erase(rails[0])
        shapes.insert(db.Box(box.left, box.bottom + round(dy / layout.dbu),
                             box.right - round(trim / layout.dbu), box.top + round(dy / layout.dbu)))
    return change


def shape(name, x0, y0, x1, y1, mirrored=False):
    """A box, or where mirrored its image about the cell's middle in x."""
    def change(cell, t):
        width = span(cell)
        add(cell, name, *((width - x1, y0, width - x0, y1) if mirrored else (x0, y0, x1, y1)))
    return change


def full_width(name, y0, y1):
    return lambda cell, t: add(cell, name, 0.0, y0, span(cell), y1)


def island(mirrored=False):
    """NWell reaching 0.01 um into the island keep-out of one side."""
    def change(cell, t):
        keepout = tpl.island_keepout(t)
        shape("NWell", keepout - 0.01, 3.0, keepout + 0.5, 3.5, mirrored)(cell, t)
    return change


def tie(gap, mirrored=False):
    """A substrate tie in ThickGateOx gap um from the kit's NWell beside one side."""
    def change(cell, t):
        x0 = tpl.neighbour_overhang(t) + gap
        for name in ("Activ", "pSD", "ThickGateOx"):
            shape(name, x0, 2.0, x0 + 0.30, 2.3, mirrored)(cell, t)
    return change


# plant: (rule the deck must report, change to the cell); a plant with no
# rule lies at its limit and must be clear
PLANTS = {
    "height 0.01 over":         ("height",              stretch(0.0, 0.01)),
    "width 0.01 off grid":      ("site_grid",           stretch(0.01, 0.0)),
    "VSS rail 0 high":          ("ground_rail",         move_rail("Metal1", 0.0, 0.01)),
    "VSS rail 7.56 low":        ("ground_rail",         move_rail("Metal1", 7.56, -0.01)),
    "VSS rail 0.45 wide":       ("ground_rail",         full_width("Metal1", 0.22, 0.23)),
    "VSS rail 7.56 0.45 wide":  ("ground_rail",         full_width("Metal1", 7.33, 7.34)),
    "VDD rail 0.45 wide":       ("middle_rail",         full_width("Metal1", 4.00, 4.01)),
    "VDD rail high":            ("middle_rail",         move_rail("Metal1", 3.78, 0.01)),
    "VDD rail short":           ("middle_rail",         move_rail("Metal1", 3.78, trim=0.01)),
    "Metal1 stub on VDD":       ("middle_rail_touched", shape("Metal1", 1.00, 4.00, 1.30, 4.40)),
    "Cont on VDD":              ("middle_rail_touched", shape("Cont", 1.00, 3.70, 1.16, 3.86)),
    "Via1 on VDD":              ("middle_rail_touched", shape("Via1", 1.00, 3.69, 1.19, 3.88)),
    "VDDH rail 2.94 high":      ("vddh_rail",           move_rail("Metal3", 2.94, 0.01)),
    "VDDH rail 4.62 low":       ("vddh_rail",           move_rail("Metal3", 4.62, -0.01)),
    "VDDH rail short":          ("vddh_rail",           move_rail("Metal3", 4.62, trim=0.01)),
    "NWell left":               ("nwell_keepout",       island()),
    "NWell right":              ("nwell_keepout",       island(mirrored=True)),
    "ThickGateOx left":         ("thick_oxide_keepout", shape("ThickGateOx", 0.42, 3.0, 1.0, 4.0)),
    "ThickGateOx right":        ("thick_oxide_keepout", shape("ThickGateOx", 0.42, 3.0, 1.0, 4.0, True)),
    "ThickGateOx bottom":       ("thick_oxide_keepout", shape("ThickGateOx", 2.0, 0.42, 3.0, 1.0)),
    "ThickGateOx top":          ("thick_oxide_keepout", shape("ThickGateOx", 2.0, 6.56, 3.0, 7.14)),
    "tie near left neighbour":  ("tie_to_neighbour",    tie(0.61)),
    "tie near right neighbour": ("tie_to_neighbour",    tie(0.61, mirrored=True)),
    "tie at NW.f1 left":        (None,                  tie(0.62)),
    "tie at NW.f1 right":       (None,                  tie(0.62, mirrored=True)),
}

# Metal2 to Metal5 boxes reaching 0.01 um into each rail band, and boxes
# 0.23 um from it, from inside the cell
BAND_BOXES = {
    "0":    ((1.0, 0.21, 1.3, 0.60), (1.0, 0.45, 1.3, 0.80)),
    "3.78": ((1.0, 3.99, 1.3, 4.38), (1.0, 2.90, 1.3, 3.33)),
    "7.56": ((1.0, 6.96, 1.3, 7.35), (1.0, 6.70, 1.3, 7.11)),
}
PLANTS.update({
    f"{metal} {where} band {band}": (rule, shape(metal, *boxes[index]))
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5") for band, boxes in BAND_BOXES.items()
    for index, (where, rule) in enumerate((("in", "band"), ("0.23 um from", "band_clearance")))})

# Metal4 and Metal5 reaching 0.01 um into each VDDH band, and 0.23 um from it
VDDH_BOXES = {
    "2.94": ((1.0, 2.20, 1.3, 2.73), (1.0, 3.39, 1.3, 3.80)),
    "4.62": ((1.0, 4.83, 1.3, 5.30), (1.0, 3.80, 1.3, 4.17)),
}
PLANTS.update({
    f"{metal} {where} VDDH band {band}": (rule, shape(metal, *boxes[index]))
    for metal in ("Metal4", "Metal5") for band, boxes in VDDH_BOXES.items()
    for index, (where, rule) in enumerate((("in", "band"), ("0.23 um from", "band_clearance")))})

# metal at the band clearance from a rail band and a VDDH band
PLANTS.update({
    "Metal2 at clearance above band 0":    (None, shape("Metal2", 1.0, 0.46, 1.3, 0.80)),
    "Metal2 at clearance below band 3.78": (None, shape("Metal2", 1.0, 2.90, 1.3, 3.32)),
    "Metal4 at clearance below VDDH 2.94": (None, shape("Metal4", 1.0, 2.00, 1.3, 2.48)),
    "Metal4 at clearance above VDDH 4.62": (None, shape("Metal4", 1.0, 5.08, 1.3, 5.50)),
})


@pytest.mark.parametrize("plant", PLANTS)
@pytest.mark.parametrize("name", CELLS)
def test_planted_violation_is_found(template, wells, site_size, macros, name, plant):
    expected, change = PLANTS[plant]
    layout, cell = built(name)
    assert deck.CellCheck(layout, cell, template, macros[name], site_size, wells).run() == []
    change(cell, template)
    findings = deck.CellCheck(layout, cell, template, macros[name], site_size, wells).run()
    lines = [finding.line() for finding in findings]

    # a plant may trip more rules than its own, as a stub that joins a rail to another net does
    if expected:
        assert expected in rules(findings), lines
    else:
        assert findings == [], lines


# ============================================================================
#  The build
# ============================================================================

def run_deck(*words):
    return subprocess.run([sys.executable, "-m", "decks.template", *map(str, words)], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


@pytest.fixture(scope="module")
def build_report(tmp_path_factory, kit):
    for path in [GDS / f"{name}.gds" for name in CELLS] + [LEF, BLOCK]:
        assert path.is_file(), f"{path} is missing; run make first"
    folder = tmp_path_factory.mktemp("build_report")
    text, database = folder / "template.txt", folder / "template.lyrdb"
    done = run_deck("--cells", *[GDS / f"{name}.gds" for name in CELLS], "--lef", LEF,
                    "--site-lef", SITE_LEF, "--spec", tpl.SPEC, "--kit", kit, "--placed", BLOCK,
                    "--foreign", kit, "--figure", "--out", text, "--database", database)
    assert done.returncode == 0, done.stderr
    return done.stdout, text.read_text(), database


def targets(text):
    """{name: (verdict, kind, note)} of a report's target lines."""
    found = {}
    for line in text.splitlines():
        words = line.split("  ")
        if words[0] in ("checked", "not-checked"):
            assert words[1] not in found, f"{words[1]} is listed twice"
            found[words[1]] = (words[0], words[2], "  ".join(words[3:]))
    return found


def database_items(path):
    data = rdb.ReportDatabase("")
    data.load(str(path))
    return data.num_items()


def test_every_built_cell_is_given():
    assert {path.stem for path in GDS.glob("*.gds")} == set(CELLS)


def test_build_checks_every_cell_and_layout(build_report):
    _, text, _ = build_report
    found = targets(text)
    checked = {name for name, (verdict, _, _) in found.items() if verdict == "checked"}
    assert checked == set(CELLS) | {"template_array", "crc8_rm"}
    for name in CELLS:
        assert found[name][1] == "library cell"
    assert found["template_array"][1] == found["crc8_rm"][1] == "placed layout"


def test_build_names_kit_cells_not_applicable(build_report):
    _, text, _ = build_report
    kit = {name: note for name, (verdict, kind, note) in targets(text).items()
           if kind == "cell of sg13g2_stdcell"}
    assert len(kit) == KIT_CELLS
    for name, note in kit.items():
        assert name.startswith("sg13g2_")
        assert note.startswith("not applicable: single-height, 3.780 um high"), note
    assert all(targets(text)[name][0] == "not-checked" for name in kit)


def test_build_has_no_findings(build_report):
    stdout, text, database = build_report
    assert "findings = 0" in stdout.splitlines()
    assert text.splitlines()[-1] == "findings 0"
    lines = [line for line in text.splitlines() if line.startswith("finding ")]
    assert database_items(database) == len(lines) == 0


def test_database_holds_every_finding(tmp_path, template, kit):
    """A run with findings: one marker for each finding line."""
    case = tc.nwell_keepout(template, "left", template.nwell_keepout - tc.STEP)
    gds, lef = tc.write(case, tmp_path, template)
    text, database = tmp_path / "template.txt", tmp_path / "template.lyrdb"
    assert deck.main(["--cells", str(gds), "--lef", str(lef), "--site-lef", str(SITE_LEF),
                      "--spec", str(tpl.SPEC), "--kit", str(kit), "--out", str(text),
                      "--database", str(database)]) == 0
    lines = [line for line in text.read_text().splitlines() if line.startswith("finding ")]
    assert any(f"  {case.name}  nwell_keepout  " in line for line in lines)
    assert any("  template_array  placed_nwell_keepout  " in line for line in lines)
    assert database_items(database) == len(lines)
    assert text.read_text().splitlines()[-1] == f"findings {len(lines)}"


# ============================================================================
#  Planted fault
# ============================================================================

def test_vddh_on_middle_rail_is_found(tmp_path, template, kit):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "pcells", copy / "pcells", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "char", copy / "char", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "decks", copy / "decks", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "spec", copy / "spec")
    shutil.copytree(ROOT / "cells" / "hv_inv_1", copy / "cells" / "hv_inv_1")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True,
                             text=True, stdin=subprocess.DEVNULL)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    gds = tmp_path / "hv_inv_1.gds"
    built = subprocess.run([sys.executable, "cells/hv_inv_1/hv_inv_1.py", "--out", str(gds)], cwd=copy,
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert built.returncode == 0, built.stderr
    text = tmp_path / "template.txt"
    done = run_deck("--cells", gds, "--lef", LEF, "--site-lef", SITE_LEF, "--spec", tpl.SPEC,
                    "--kit", kit, "--out", text, "--database", tmp_path / "template.lyrdb")
    assert done.returncode == 0, done.stderr
    found = {line.split()[2] for line in text.read_text().splitlines()
             if line.startswith("finding ") and line.split()[1] == "hv_inv_1"}
    assert {"middle_rail", "middle_rail_touched", "vddh_on_rail"} <= found, found
