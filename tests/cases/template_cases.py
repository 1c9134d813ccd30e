# ----------------------------------------------------------------------------
#  template_cases.py    small test cells for the template deck
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pcells import draw, layers                      # noqa: E402
from pcells import hvcells_pcells as pc              # noqa: E402
from pcells import rules                             # noqa: E402
from pcells import template as tpl                   # noqa: E402

STEP      = rules.GRID
WIDTH     = 7.20
ISLAND    = (2.50, 1.60, WIDTH - 2.50, 5.96)
OXIDE     = (0.50, 0.50, WIDTH - 0.50, 7.06)
PIECE     = 0.40             # height of a metal box beside a band
KIT_WIDTH = 1.92             # a kit-like neighbour of four kit sites


@dataclass
class Case:
    name: str
    layout: db.Layout
    cell: db.Cell
    width: float
    height: float


def tag(value):
    return f"{value:.3f}".replace(".", "p")


# ============================================================================
#  Drawing
# ============================================================================

def new_cell(name):
    pc.library()
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def place(cell, pcell, x, y, **params):
    sub = cell.layout().create_cell(pcell, pc.LIBRARY, params)
    if sub is None:
        raise RuntimeError(f"PCell {pcell} is not in {pc.LIBRARY}")
    cell.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(x, y))))


def finish(layout, cell, t, width=WIDTH):
    cell.flatten(True)
    layout.cleanup()
    return Case(cell.name, layout, cell, width, t.height)


def framed(name, t, width=WIDTH, islands=(ISLAND,), thick_oxide=(OXIDE,)):
    """A cell with the frame, its islands and ThickGateOx, and a floating PMOS
    and well tie in the first island, left flat by finish()."""
    layout, cell = new_cell(name)
    place(cell, "HvFrame", 0.0, 0.0, width=width, islands=pc.format_boxes(islands),
          thick_oxide=pc.format_boxes(thick_oxide))
    if islands:
        x0, _, x1, _ = islands[0]
        place(cell, "HvMos", x0 + 0.50, 4.70, kind="pmos", w=0.60, l=0.40)
        place(cell, "HvNTie", x1 - 0.40, 4.70, width=0.30, height=0.60)
    return layout, cell


# ============================================================================
#  Cases about one limit
# ============================================================================

def clean(t):
    layout, cell = framed("case_clean", t)
    return finish(layout, cell, t)


def nwell_keepout(t, side, gap):
    """An HV NWell gap um from the kit's NWell footprint beside one side."""
    reach = tpl.neighbour_overhang(t) + gap
    layout, cell = framed(f"case_nwell_{side}_{tag(gap)}", t)
    x0 = reach if side == "left" else WIDTH - reach - 0.30
    draw.box(cell, "NWell", x0, 2.40, x0 + 0.30, 3.20)
    return finish(layout, cell, t)


def tie_to_neighbour(t, side, gap):
    """A substrate tie inside ThickGateOx gap um from the kit's NWell footprint."""
    reach = tpl.neighbour_overhang(t) + gap
    layout, cell = framed(f"case_tie_{side}_{tag(gap)}", t)
    length = t.site_width
    x0 = reach if side == "left" else WIDTH - reach - length
    place(cell, "HvSubTie", x0, 3.00, length=length, site_width=t.site_width)
    return finish(layout, cell, t)


def tie_below_corner(t, across, down):
    """A substrate tie across um beside and down um below the lower corner of
    the footprint on the left, so that its distance is the diagonal."""
    overhang, low, _ = tpl.footprint(t)
    layout, cell = framed(f"case_tie_corner_{tag(across)}_{tag(down)}", t)
    length = t.site_width
    top = low - down
    place(cell, "HvSubTie", overhang + across, top - pc.SUBTIE_HALF, length=length,
          site_width=t.site_width)
    return finish(layout, cell, t)


def thick_oxide_keepout(t, edge, gap):
    """ThickGateOx gap um from one edge of the cell."""
    layout, cell = framed(f"case_oxide_{edge}_{tag(gap)}", t)
    box = {"left":  (gap, 2.00, 1.00, 3.00),
           "right": (WIDTH - 1.00, 2.00, WIDTH - gap, 3.00),
           "lower": (2.00, gap, 3.00, 1.00),
           "upper": (2.00, t.height - 1.00, 3.00, t.height - gap)}[edge]
    draw.box(cell, "ThickGateOx", *box)
    return finish(layout, cell, t)


# (kind, band centre, side, metal) of each band clearance case; Metal4 and
# Metal5 between the middle rail band and a VDDH band would lie in one of them
BAND_CASES = [
    ("rail", 0.00, "above", "Metal4"),
    ("rail", 3.78, "below", "Metal2"),
    ("rail", 3.78, "above", "Metal2"),
    ("rail", 7.56, "below", "Metal3"),
    ("VDDH", 2.94, "below", "Metal4"),
    ("VDDH", 4.62, "above", "Metal5"),
]


def band_piece(t, kind, centre, side, gap):
    half = (t.rail_width if kind == "rail" else t.vddh_width) / 2
    if side == "above":
        low = centre + half + gap
        return (1.00, low, 1.30, low + PIECE)
    high = centre - half - gap
    return (1.00, high - PIECE, 1.30, high)


def band_clearance(t, kind, centre, side, metal, gap):
    """A box of a band's layer gap um beside the band."""
    layout, cell = framed(f"case_band_{kind}_{tag(centre)}_{side}_{tag(gap)}", t)
    draw.box(cell, metal, *band_piece(t, kind, centre, side, gap))
    return finish(layout, cell, t)


# ============================================================================
#  Cases with two candidates
# ============================================================================

# near and far distance of two candidates, both clear of the limit and
# nearer than anything the frame draws
NEAR_FAR = {
    "nwell":       (1.85, 1.95),
    "tie":         (0.70, 0.80),
    "thick_oxide": (0.45, 0.47),
    "band":        (0.30, 0.35),
}


def two_candidates(t, kind, near, far, reverse=False):
    """Two shapes of one kind at near and far um from their limit's reference,
    drawn nearer first, or further first where reverse is set."""
    order = "far_first" if reverse else "near_first"

    # ThickGateOx candidates are drawn alone, so that the frame's box does not join them
    oxide = () if kind == "thick_oxide" else (OXIDE,)
    layout, cell = framed(f"case_two_{kind}_{order}", t, thick_oxide=oxide)
    reach = tpl.neighbour_overhang(t)
    gaps = [far, near] if reverse else [near, far]
    for index, gap in enumerate(gaps):
        # the nearer one lies on the left whichever is drawn first
        side = "left" if gap == near else "right"
        if kind == "nwell":
            x0 = reach + gap if side == "left" else WIDTH - reach - gap - 0.20
            draw.box(cell, "NWell", x0, 2.40, x0 + 0.20, 3.20)
        elif kind == "tie":
            x0 = reach + gap if side == "left" else WIDTH - reach - gap - t.site_width
            place(cell, "HvSubTie", x0, 3.00, length=t.site_width, site_width=t.site_width)
        elif kind == "thick_oxide":
            y0 = 2.00 + index
            x0, x1 = (gap, 1.00) if side == "left" else (WIDTH - 1.00, WIDTH - gap)
            draw.box(cell, "ThickGateOx", x0, y0, x1, y0 + 0.50)
        elif kind == "band":
            box = band_piece(t, "rail", 0.0, "above", gap)
            draw.box(cell, "Metal2", box[0] + 2.0 * index, box[1], box[2] + 2.0 * index, box[3])
        else:
            raise ValueError(f"no candidates of kind {kind!r}")
    return finish(layout, cell, t)


# ============================================================================
#  Cells that the deck refuses
# ============================================================================

def no_boundary(t):
    layout, cell = framed("case_no_boundary", t)
    cell.flatten(True)
    cell.shapes(layers.layer(layout, "prBoundary")).clear()
    return finish(layout, cell, t)


def stray_label(t):
    """A VSS label on Metal2 where the cell has no Metal2."""
    layout, cell = framed("case_stray_label", t)
    draw.label(cell, "Metal2", t.ground, 1.20, 1.20)
    return finish(layout, cell, t)


# ============================================================================
#  Placed layout
# ============================================================================

def placed(t, side, gap):
    """An HV cell with its island at the island keep-out, and beside it a
    kit-like cell whose plain NWell lies gap um from that island."""
    keepout = tpl.island_keepout(t)
    layout, hv = framed("case_hv", t, islands=((keepout, 1.60, WIDTH - keepout, 5.96),))
    kit = layout.create_cell("case_kit_like")
    draw.box(kit, "prBoundary", 0.0, 0.0, KIT_WIDTH, t.row_height)
    _, low, high = tpl.footprint(t)
    reach = keepout - gap
    draw.box(kit, "NWell", -reach, low, KIT_WIDTH + reach, high)
    hv.flatten(True)
    top = layout.create_cell(f"case_placed_{side}_{tag(gap)}")
    hv_x = KIT_WIDTH if side == "left" else 0.0
    kit_x = 0.0 if side == "left" else WIDTH
    top.insert(db.DCellInstArray(hv.cell_index(), db.DTrans(db.DVector(hv_x, 0.0))))
    top.insert(db.DCellInstArray(kit.cell_index(), db.DTrans(db.DVector(kit_x, 0.0))))
    layout.cleanup()
    return Case(top.name, layout, top, WIDTH + KIT_WIDTH, t.height)


# ============================================================================
#  Output
# ============================================================================

def lef_text(name, width, height, site, size=None, end=True, twice=False):
    """A LEF macro of the cell's size and site; size, end and twice garble it."""
    size = size or f"{width:.3f} BY {height:.3f}"
    block = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  SIZE {size} ;",
             "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    if end:
        block.append(f"END {name}")
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    lines += (block + [""]) * (2 if twice else 1)
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def write(case, folder, t):
    """The case's GDS, and for a cell its LEF, in folder; returns both paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{case.name}.gds"
    case.layout.write(str(gds))
    lef = None
    if case.cell.child_cells() == 0:
        lef = folder / f"{case.name}.lef"
        lef.write_text(lef_text(case.name, case.width, case.height, t.site))
    return gds, lef


def catalogue(t):
    """Every case, with its limits one grid step either side."""
    cases = [clean(t), no_boundary(t), stray_label(t), tie_below_corner(t, 0.35, 0.45)]
    for side in ("left", "right"):
        for gap in (t.nwell_keepout, t.nwell_keepout - STEP):
            cases += [nwell_keepout(t, side, gap), placed(t, side, gap)]
        for gap in (t.tie_to_neighbour, t.tie_to_neighbour - STEP):
            cases.append(tie_to_neighbour(t, side, gap))
    for edge in ("left", "right", "lower", "upper"):
        for gap in (t.tgo_keepout, t.tgo_keepout - STEP):
            cases.append(thick_oxide_keepout(t, edge, gap))
    for kind, centre, side, metal in BAND_CASES:
        for gap in (t.band_clearance, t.band_clearance - STEP):
            cases.append(band_clearance(t, kind, centre, side, metal, gap))
    for kind, (near, far) in NEAR_FAR.items():
        for reverse in (False, True):
            cases.append(two_candidates(t, kind, near, far, reverse))
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the template deck's test cells")
    parser.add_argument("out", help="folder for the GDS and LEF files")
    parser.add_argument("--spec", default=str(tpl.SPEC))
    args = parser.parse_args(argv)
    t = tpl.load(args.spec)
    for case in catalogue(t):
        gds, lef = write(case, args.out, t)
        print(f"{case.name}: {gds}" + (f", {lef}" if lef else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
