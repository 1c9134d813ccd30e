# ----------------------------------------------------------------------------
#  test_abstract.py    error handling and form of the LEF writer
# ----------------------------------------------------------------------------

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pcells import draw
from pcells import layers

ROOT = Path(__file__).resolve().parents[1]
WRITER = ROOT / "lef" / "abstract.py"

_spec = importlib.util.spec_from_file_location("abstract", WRITER)
abstract = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(abstract)

RAIL = (0.0, -0.22, 0.96, 0.22)
PAD_A = (0.20, 1.00, 0.50, 1.50)
PAD_Y = (0.50, 2.00, 0.80, 2.50)


def small_cell(pins=(), width=0.96):
    """Layout with a prBoundary and Metal1 pins given as (net, box)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tiny")
    draw.box(cell, "prBoundary", 0.0, 0.0, width, 7.56)
    for net, box in pins:
        draw.pin(cell, "Metal1", net, *box)
    return layout, cell


def pin_polygon(cell, net, points, label_at):
    """Metal1 pin of any outline, with its label at a given point."""
    layout = cell.layout()
    polygon = db.DPolygon([db.DPoint(x, y) for x, y in points])
    cell.shapes(layers.layer(layout, "Metal1")).insert(polygon)
    cell.shapes(layers.pin_layer(layout, "Metal1")).insert(polygon)
    cell.shapes(layers.label_layer(layout, "Metal1")).insert(db.DText(net, *label_at))


def ports_from_schematic(tmp_path, ports):
    path = tmp_path / "tiny.spice"
    path.write_text(f"* tiny\n\n.subckt tiny {' '.join(ports)}\n.ends tiny\n")
    return {port: "INOUT" for port in abstract.subckt_ports(path, "tiny")}


def pin_order(text):
    return re.findall(r"^  PIN (\S+)$", text, re.MULTILINE)


# ============================================================================
#  Refusals
# ============================================================================

def test_missing_gds_is_refused(tmp_path, template):
    merged = tmp_path / "lef" / "merged.lef"
    with pytest.raises(abstract.AbstractError, match="no GDS"):
        abstract.write(["tiny"], tmp_path, tmp_path / "lef", merged, template)
    assert not merged.exists()


def test_missing_gds_stops_the_command(tmp_path):
    merged = tmp_path / "merged.lef"
    result = subprocess.run([sys.executable, str(WRITER), "tiny", "--gds", str(tmp_path),
                             "--out", str(tmp_path), "--merged", str(merged)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no GDS" in result.stderr
    assert not merged.exists()


def test_label_off_every_pin_is_refused(template):
    layout, cell = small_cell([("A", PAD_A)])
    cell.shapes(layers.label_layer(layout, "Metal1")).insert(db.DText("A", 0.70, 5.00))
    with pytest.raises(abstract.AbstractError, match="label A lies on no Metal1 pin"):
        abstract.macro(layout, cell, template, {"A": "INPUT"})


def test_label_in_notch_of_pin_is_refused(template):
    layout, cell = small_cell()
    outline = [(0.2, 1.0), (0.8, 1.0), (0.8, 1.3), (0.5, 1.3), (0.5, 2.0), (0.2, 2.0)]
    pin_polygon(cell, "A", outline, (0.7, 1.8))
    with pytest.raises(abstract.AbstractError, match="label A lies on no Metal1 pin"):
        abstract.macro(layout, cell, template, {"A": "INPUT"})


def test_label_of_inner_net_is_left_out(template):
    layout, cell = small_cell([("A", PAD_A)])
    cell.shapes(layers.label_layer(layout, "Metal1")).insert(db.DText("Q", 0.70, 5.00))
    text = abstract.macro(layout, cell, template, {"A": "INPUT"})
    assert pin_order(text) == ["A"]


def test_port_without_pin_is_refused(tmp_path, template):
    layout, cell = small_cell([("A", PAD_A)])
    ports = ports_from_schematic(tmp_path, ["A", "Y"])
    with pytest.raises(abstract.AbstractError, match=re.escape("ports ['Y'] have no pin shape")):
        abstract.macro(layout, cell, template, ports)


def test_schematic_without_subckt_is_refused(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text("* other\n\n.subckt other A\n.ends other\n")
    with pytest.raises(abstract.AbstractError, match="no .subckt tiny"):
        abstract.subckt_ports(path, "tiny")


def test_port_on_two_nets_is_refused(template):
    layout, cell = small_cell([("A", PAD_A), ("A", (0.20, 4.00, 0.50, 4.50))])
    with pytest.raises(abstract.AbstractError, match="port A labels 2 nets that the cell does not join"):
        abstract.macro(layout, cell, template, {"A": "INPUT"})


def test_ground_on_both_outer_rails_is_one_port(template):
    top = (0.0, 7.34, 0.96, 7.78)
    layout, cell = small_cell([("VSS", RAIL), ("VSS", top), ("A", PAD_A)])
    text = abstract.macro(layout, cell, template, {"A": "INPUT", "VSS": "INOUT"})
    assert sorted(port_rects(text, "VSS", "Metal1")) == [(0.0, -0.22, 0.96, 0.22), (0.0, 7.34, 0.96, 7.78)]


def test_ground_label_off_the_rail_on_a_rail_net_is_kept(template):
    """The strap joins the top rail inside the cell, so its label names a rail's net."""
    top = (0.0, 7.34, 0.96, 7.78)
    layout, cell = small_cell([("VSS", (0.20, 6.00, 0.50, 7.50)), ("VSS", RAIL), ("VSS", top)])
    text = abstract.macro(layout, cell, template, {"VSS": "INOUT"})
    assert (0.0, -0.22, 0.96, 0.22) in port_rects(text, "VSS", "Metal1")


def test_high_supply_on_both_rails_is_one_port(template):
    layout, cell = small_cell([("A", PAD_A)])
    for centre in (2.94, 4.62):
        draw.pin(cell, "Metal3", "VDDH", 0.0, centre - 0.22, 0.96, centre + 0.22)
    text = abstract.macro(layout, cell, template, {"A": "INPUT", "VDDH": "INOUT"})
    assert sorted(port_rects(text, "VDDH", "Metal3")) == [(0.0, 2.72, 0.96, 3.16), (0.0, 4.4, 0.96, 4.84)]


def test_high_supply_island_off_its_rails_is_refused(template):
    layout, cell = small_cell([("A", PAD_A)])
    draw.pin(cell, "Metal3", "VDDH", 0.0, 2.72, 0.96, 3.16)
    draw.pin(cell, "Metal3", "VDDH", 0.2, 5.60, 0.6, 6.00)
    with pytest.raises(abstract.AbstractError, match="port VDDH labels 2 nets"):
        abstract.macro(layout, cell, template, {"A": "INPUT", "VDDH": "INOUT"})


@pytest.mark.parametrize("net", ["VSS", "A"])
def test_island_beside_a_rail_is_refused(template, net):
    """Only the ground's outer rails may be joined by the row; an inner island may not."""
    layout, cell = small_cell([(net, RAIL), (net, (0.20, 3.50, 0.50, 4.00))])
    with pytest.raises(abstract.AbstractError, match=f"port {net} labels 2 nets"):
        abstract.macro(layout, cell, template, {net: "INOUT"})


def test_refused_cell_leaves_the_old_abstracts(tmp_path, template):
    """The writer reads every cell before it writes, and writes through a renamed file."""
    out = tmp_path / "lef"
    out.mkdir()
    merged = out / "merged.lef"
    merged.write_text("old\n")
    (tmp_path / "hv_inv_1.gds").write_bytes(b"")
    with pytest.raises(abstract.AbstractError, match="can't read the GDS"):
        abstract.write(["hv_inv_1"], tmp_path, out, merged, template)
    assert merged.read_text() == "old\n"
    assert sorted(path.name for path in out.iterdir()) == ["merged.lef"]


def test_abstracts_are_written_whole(tmp_path, template):
    gds = ROOT / "build" / "gds"
    assert (gds / "hv_inv_1.gds").is_file(), "run make gds first"
    merged = tmp_path / "merged.lef"
    abstract.write(["hv_inv_1"], gds, tmp_path, merged, template)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["hv_inv_1.lef", "merged.lef"]
    assert merged.read_text().endswith("END hv_inv_1\n\nEND LIBRARY\n")


def test_slanted_pin_is_refused(template):
    layout, cell = small_cell()
    pin_polygon(cell, "A", [(0.2, 1.0), (0.6, 1.0), (0.6, 1.4)], (0.5, 1.1))
    with pytest.raises(abstract.AbstractError, match="non-rectangular"):
        abstract.macro(layout, cell, template, {"A": "INPUT"})


def test_slanted_obstruction_is_refused(template):
    layout, cell = small_cell([("A", PAD_A)])
    triangle = db.DPolygon([db.DPoint(0.2, 3.0), db.DPoint(0.6, 3.0), db.DPoint(0.6, 3.4)])
    cell.shapes(layers.layer(layout, "Metal2")).insert(triangle)
    with pytest.raises(abstract.AbstractError, match="non-rectangular"):
        abstract.macro(layout, cell, template, {"A": "INPUT"})


# ============================================================================
#  Output form
# ============================================================================

@pytest.mark.parametrize("order", [["Y", "VSS", "A"], ["VSS", "A", "Y"], ["A", "Y", "VSS"]])
def test_pin_order_follows_subckt(tmp_path, template, order):
    layout, cell = small_cell([("VSS", RAIL), ("A", PAD_A), ("Y", PAD_Y)])
    text = abstract.macro(layout, cell, template, ports_from_schematic(tmp_path, order))
    assert pin_order(text) == order


def test_macro_form(template):
    layout, cell = small_cell([("VSS", RAIL), ("A", PAD_A)])
    lines = abstract.macro(layout, cell, template, {"A": "INPUT", "VSS": "INOUT"}).splitlines()
    assert lines[0] == "MACRO tiny" and lines[-1] == "END tiny"
    for line in ("  SIZE 0.960 BY 7.560 ;", "  SITE HvDoubleSite ;", "  SYMMETRY X Y ;",
                 "    DIRECTION INPUT ;", "    USE GROUND ;", "    SHAPE ABUTMENT ;",
                 "        RECT 0.000 -0.220 0.960 0.220 ;",
                 "        RECT 0.200 1.000 0.500 1.500 ;"):
        assert line in lines


def test_stepped_pin_is_written_as_rects(template):
    layout, cell = small_cell()
    outline = [(0.2, 1.0), (0.8, 1.0), (0.8, 1.3), (0.5, 1.3), (0.5, 2.0), (0.2, 2.0)]
    pin_polygon(cell, "A", outline, (0.3, 1.5))
    text = abstract.macro(layout, cell, template, {"A": "INPUT"})
    assert sorted(re.findall(r"RECT ([\d. -]+) ;", text)) == [
        "0.200 1.000 0.800 1.300", "0.200 1.300 0.500 2.000"]


# ============================================================================
#  Pin geometry
# ============================================================================

def stack(cell, x, y, top):
    """Vias from Metal1 up to top at (x, y), with a 0.30 um pad on each metal."""
    for via, (lower, upper) in layers.VIAS.items():
        draw.square(cell, via, x, y, 0.19)
        draw.square(cell, upper, x, y, 0.30)
        if upper == top:
            return


def port_rects(text, pin, metal):
    block = re.search(rf"^  PIN {pin}$(.*?)^  END {pin}$", text, re.MULTILINE | re.DOTALL)
    assert block, f"no PIN {pin}"
    return layer_rects(block.group(1), metal)


def obs_rects(text, metal):
    block = re.search(r"^  OBS$(.*?)^  END$", text, re.MULTILINE | re.DOTALL)
    return layer_rects(block.group(1), metal) if block else []


def layer_rects(text, metal):
    found, layer = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == metal:
            found.append(tuple(float(value) for value in words[1:5]))
    return found


def test_pin_net_on_metal4_is_in_its_port(template):
    layout, cell = small_cell([("A", PAD_A)])
    stack(cell, 0.35, 1.25, "Metal4")
    draw.box(cell, "Metal4", 0.20, 1.10, 0.90, 1.40)
    text = abstract.macro(layout, cell, template, {"A": "INPUT"})
    assert port_rects(text, "A", "Metal4") == [(0.20, 1.10, 0.90, 1.40)]
    assert port_rects(text, "A", "Metal2") == [(0.20, 1.10, 0.50, 1.40)]
    assert obs_rects(text, "Metal4") == [] and obs_rects(text, "Metal2") == []


def test_vias_of_a_pin_are_in_its_port_and_others_in_obs(template):
    layout, cell = small_cell([("A", PAD_A)])
    stack(cell, 0.35, 1.25, "Metal2")
    draw.box(cell, "Metal1", 0.10, 3.00, 0.80, 3.20)
    stack(cell, 0.45, 3.10, "Metal2")
    text = abstract.macro(layout, cell, template, {"A": "INPUT"})
    assert port_rects(text, "A", "Via1") == [(0.255, 1.155, 0.445, 1.345)]
    assert obs_rects(text, "Via1") == [(0.355, 3.005, 0.545, 3.195)]


def test_via_left_out_of_the_text_is_refused(template):
    layout, cell = small_cell([("A", PAD_A)])
    stack(cell, 0.35, 1.25, "Metal2")
    text = abstract.macro(layout, cell, template, {"A": "INPUT"})
    line = "        RECT 0.255 1.155 0.445 1.345 ;"
    assert line in text.splitlines()
    drawn = {name: abstract.db.Region(cell.begin_shapes_rec(layers.layer(layout, name)))
             for name in abstract.ROUTING}
    abstract.uncovered(cell.name, text, drawn, layout.dbu)
    with pytest.raises(abstract.AbstractError, match="Via1 at .* is in no PORT and no OBS"):
        abstract.uncovered(cell.name, text.replace(line + "\n", ""), drawn, layout.dbu)


def test_other_net_over_a_pin_stays_an_obstruction(template):
    layout, cell = small_cell([("A", PAD_A)])
    draw.box(cell, "Metal2", 0.10, 1.20, 0.80, 1.40)
    text = abstract.macro(layout, cell, template, {"A": "INPUT"})
    assert port_rects(text, "A", "Metal2") == []
    assert obs_rects(text, "Metal2") == [(0.10, 1.20, 0.80, 1.40)]


def test_net_through_poly_is_one_port(template):
    layout, cell = small_cell([("A", PAD_A)])
    draw.box(cell, "GatPoly", 0.25, 1.20, 0.45, 3.30)
    draw.square(cell, "Cont", 0.35, 1.30, 0.16)
    draw.square(cell, "Cont", 0.35, 3.20, 0.16)
    draw.box(cell, "Metal1", 0.20, 3.05, 0.60, 3.35)
    text = abstract.macro(layout, cell, template, {"A": "INPUT"})
    assert (0.20, 3.05, 0.60, 3.35) in port_rects(text, "A", "Metal1")
    assert obs_rects(text, "Metal1") == []


def test_diffusion_is_cut_by_the_gate(template):
    layout, cell = small_cell([("Y", (0.10, 1.00, 0.30, 1.40))])
    draw.box(cell, "Activ", 0.05, 1.05, 0.85, 1.35)
    draw.box(cell, "GatPoly", 0.40, 0.90, 0.50, 1.50)
    draw.square(cell, "Cont", 0.20, 1.20, 0.16)
    draw.square(cell, "Cont", 0.70, 1.20, 0.16)
    draw.box(cell, "Metal1", 0.60, 1.00, 0.80, 1.40)
    text = abstract.macro(layout, cell, template, {"Y": "OUTPUT"})
    assert port_rects(text, "Y", "Metal1") == [(0.10, 1.00, 0.30, 1.40)]
    assert obs_rects(text, "Metal1") == [(0.60, 1.00, 0.80, 1.40)]


def test_two_ports_on_one_net_are_refused(template):
    layout, cell = small_cell([("A", PAD_A), ("Y", PAD_Y)])
    draw.box(cell, "Metal1", 0.30, 1.40, 0.60, 2.10)
    with pytest.raises(abstract.AbstractError, match="ports A and Y are one net"):
        abstract.macro(layout, cell, template, {"A": "INPUT", "Y": "OUTPUT"})


@pytest.mark.parametrize("dropped", ["PORT", "OBS"])
def test_metal_left_out_of_the_text_is_refused(template, dropped):
    layout, cell = small_cell([("A", PAD_A)])
    draw.box(cell, "Metal2", 0.10, 3.00, 0.80, 3.20)
    text = abstract.macro(layout, cell, template, {"A": "INPUT"})
    line = {"PORT": "        RECT 0.200 1.000 0.500 1.500 ;",
            "OBS": "      RECT 0.100 3.000 0.800 3.200 ;"}[dropped]
    assert line in text.splitlines()
    drawn = {metal: abstract.db.Region(cell.begin_shapes_rec(layers.layer(layout, metal)))
             for metal in layers.METALS}
    abstract.uncovered(cell.name, text, drawn, layout.dbu)
    with pytest.raises(abstract.AbstractError, match="in no PORT and no OBS"):
        abstract.uncovered(cell.name, text.replace(line + "\n", ""), drawn, layout.dbu)


def test_directions_come_from_the_cell_description():
    assert abstract.directions("hv_inv_1") == {"A": "INPUT", "Y": "OUTPUT"}
    assert abstract.directions("hv_tap_1") == {}


def test_cell_without_description_is_refused():
    with pytest.raises(abstract.AbstractError, match="cell.toml"):
        abstract.directions("nosuchcell")


# ============================================================================
#  Antenna areas against the schematics
# ============================================================================

def schematic_gate_areas(cell):
    """Gate area in um2 on each net, summed over w * l of the cell's schematic."""
    areas = {}
    for line in (ROOT / "cells" / cell / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 8:
            continue
        sizes = dict(word.split("=") for word in words[6:] if "=" in word)
        width, length = (float(sizes[key].rstrip("u")) for key in ("w", "l"))
        areas[words[2]] = areas.get(words[2], 0.0) + width * length
    return areas


def lef_gate_areas(text, cell):
    macro = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}$", text, flags=re.MULTILINE | re.DOTALL)
    return {pin: float(area) for pin, area in
            re.findall(r"^  PIN (\S+)\n(?:    .*\n)*?    ANTENNAGATEAREA (\S+)", macro.group(1),
                       flags=re.MULTILINE)}


@pytest.mark.parametrize("cell", ["hv_inv_1", "hv_nand2_1", "hv_andxor3_1", "hv_dfrbp_1"])
def test_gate_area_of_each_input_matches_the_schematic(cell):
    text = (ROOT / "build" / "lef" / "hvcells.lef").read_text()
    written = lef_gate_areas(text, cell)
    expected = schematic_gate_areas(cell)
    inputs = [pin for pin, direction in abstract.directions(cell).items() if direction == "INPUT"]
    assert sorted(written) == sorted(inputs)
    for pin in inputs:
        assert written[pin] == pytest.approx(expected[pin], abs=5e-4), pin
