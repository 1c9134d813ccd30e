# ----------------------------------------------------------------------------
#  hvcells_pcells.py    thick-oxide MOS, ties and double-height frame
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from . import draw
from . import rules as r
from . import template as tpl

LIBRARY = "hvcells_pcells"


# ============================================================================
#  Thick-oxide MOS stack
# ============================================================================

@dataclass
class MosGeometry:
    kind: str
    w: float
    l: float
    activ: tuple
    gates: list                      # (x0, x1) of each gate
    columns: list                    # (x0, x1, contacted) of each diffusion
    contact_spans: list = field(default_factory=list)   # y spans that hold contacts

    def column_centre(self, index):
        x0, x1, _ = self.columns[index]
        if index == 0:
            return x0 + r.ACT_OVER_CONT + r.CONT / 2
        if index == len(self.columns) - 1:
            return x1 - r.ACT_OVER_CONT - r.CONT / 2
        return (x0 + x1) / 2

    def runs(self):
        """(low, high) of the contacts placed in each span."""
        found = []
        for start, stop in self.contact_spans:
            rows = draw.contact_row(start, stop)
            if rows:
                found.append((rows[0], r.snap(rows[-1] + r.CONT)))
        return found

    def moved(self, dx, dy):
        def shift(b):
            return (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)
        return MosGeometry(
            self.kind, self.w, self.l, shift(self.activ),
            [(a + dx, b + dx) for a, b in self.gates],
            [(a + dx, b + dx, c) for a, b, c in self.columns],
            [(a + dy, b + dy) for a, b in self.contact_spans])


def mos_geometry(kind, w, l, gates=1, contacted="", skip_from=0.0, skip_to=0.0, stretch=()):
    """Device geometry with the active area's lower left corner at the origin.

    stretch widens each diffusion by the given amount, to hold two nets of an
    upset pair apart along one stack."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"unknown device kind {kind!r}")
    if gates < 1:
        raise ValueError("a stack has at least one gate")
    contacted = contacted or "c" * (gates + 1)
    if len(contacted) != gates + 1 or set(contacted) - {"c", "n"}:
        raise ValueError(f"contacted must name {gates + 1} diffusions as c or n, not {contacted!r}")
    stretch = tuple(stretch) or (0.0,) * (gates + 1)
    if len(stretch) != gates + 1 or min(stretch) < 0:
        raise ValueError(f"stretch must give {gates + 1} widths of zero or more, not {stretch!r}")
    end_contacted = r.ACT_OVER_CONT + r.CONT + r.CONT_TO_GATE
    mid_contacted = 2 * r.CONT_TO_GATE + r.CONT
    columns, gate_boxes, x = [], [], 0.0
    for index, mark in enumerate(contacted):
        end = index in (0, gates)
        if mark == "c":
            width = end_contacted if end else mid_contacted
        else:
            width = 0.23 if end else r.GAT_SPACE_HV
        width += stretch[index]
        columns.append((r.snap(x), r.snap(x + width), mark == "c"))
        x += width
        if index < gates:
            gate_boxes.append((r.snap(x), r.snap(x + l)))
            x += l
    spans = draw.split_span(r.ACT_OVER_CONT, w - r.ACT_OVER_CONT, [(skip_from, skip_to)])
    return MosGeometry(kind, w, l, (0.0, 0.0, r.snap(x), w), gate_boxes, columns, spans)


def draw_mos(cell, geometry, endcap_bottom=r.GAT_ENDCAP, endcap_top=r.GAT_ENDCAP,
             psd_y=r.PSD_OVER_PGATE_HV, metal=True):
    g = geometry
    draw.box(cell, "Activ", *g.activ)
    for x0, x1 in g.gates:
        draw.box(cell, "GatPoly", x0, g.activ[1] - endcap_bottom, x1, g.activ[3] + endcap_top)
    for index, (x0, x1, contacted) in enumerate(g.columns):
        if not contacted:
            continue
        centre = g.column_centre(index)
        placed = draw.contacts(cell, centre, g.contact_spans)
        if metal:
            for low, high in _runs(placed):
                half = r.CONT / 2 + 0.05
                draw.box(cell, "Metal1", centre - half, low - r.M1_ENDCAP,
                         centre + half, high + r.M1_ENDCAP)
    if g.kind == "pmos":
        draw.box(cell, "pSD", g.activ[0] - r.PSD_OVER_PACTIV_NW, g.activ[1] - psd_y,
                 g.activ[2] + r.PSD_OVER_PACTIV_NW, g.activ[3] + psd_y)


def _runs(placed):
    """Join contacts that share one span into a run (low, high)."""
    runs = []
    for low, high in sorted(placed):
        if runs and low - runs[-1][1] <= r.CONT_SPACE + 1e-6:
            runs[-1] = (runs[-1][0], high)
        else:
            runs.append((low, high))
    return runs


class HvMos(db.PCellDeclarationHelper):
    """sg13_hv_nmos or sg13_hv_pmos stack with shared diffusion."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Device kind", default="nmos",
                   choices=[["nmos", "nmos"], ["pmos", "pmos"]])
        self.param("w", self.TypeDouble, "Width (um)", default=1.0)
        self.param("l", self.TypeDouble, "Length (um)", default=0.45)
        self.param("gates", self.TypeInt, "Gates", default=1)
        self.param("contacted", self.TypeString, "Contacted diffusions (c or n)", default="")
        self.param("skip_from", self.TypeDouble, "No contacts from y (um)", default=0.0)
        self.param("skip_to", self.TypeDouble, "No contacts to y (um)", default=0.0)
        self.param("endcap_bottom", self.TypeDouble, "Poly below (um)", default=r.GAT_ENDCAP)
        self.param("endcap_top", self.TypeDouble, "Poly above (um)", default=r.GAT_ENDCAP)
        self.param("psd_y", self.TypeDouble, "pSD beyond Activ in y (um)", default=r.PSD_OVER_PGATE_HV)
        self.param("stretch", self.TypeString, "Extra width of each diffusion (um, comma list)",
                   default="")

    def display_text_impl(self):
        return f"HvMos({self.kind} w={self.w} l={self.l} x{self.gates})"

    def produce_impl(self):
        stretch = [float(value) for value in self.stretch.split(",") if value.strip()]
        geometry = mos_geometry(self.kind, self.w, self.l, self.gates, self.contacted,
                                self.skip_from, self.skip_to, stretch)
        draw_mos(self.cell, geometry, self.endcap_bottom, self.endcap_top, self.psd_y)


# ============================================================================
#  Ties
# ============================================================================

SUBTIE_HALF = 0.15           # half height of the rail tie's Activ, as the kit's cells


def draw_subtie(cell, length, site_width, y_centre=0.0):
    """Abutted substrate tie under a VSS rail: P+ Activ with a Cont on every site."""
    half = SUBTIE_HALF
    draw.box(cell, "Activ", 0.0, y_centre - half, length, y_centre + half)
    draw.box(cell, "pSD", -0.07, y_centre - half - r.PSD_OVER_PACTIV,
             length + 0.07, y_centre + half + r.PSD_OVER_PACTIV)
    sites = round(length / site_width)
    for index in range(sites):
        x = index * site_width + site_width / 2
        draw.box(cell, "Cont", x - r.CONT / 2, y_centre - r.CONT / 2,
                 x + r.CONT / 2, y_centre + r.CONT / 2)


def draw_ntie(cell, width, height, skip_from=0.0, skip_to=0.0):
    """NWell tie column (N+ Activ) with one row of contacts outside the skipped span."""
    draw.box(cell, "Activ", 0.0, 0.0, width, height)
    spans = draw.split_span(r.ACT_OVER_CONT, height - r.ACT_OVER_CONT, [(skip_from, skip_to)])
    centre = width / 2
    placed = draw.contacts(cell, centre, spans)
    half = r.CONT / 2 + 0.05
    for low, high in _runs(placed):
        draw.box(cell, "Metal1", centre - half, low - r.M1_ENDCAP, centre + half, high + r.M1_ENDCAP)


class HvSubTie(db.PCellDeclarationHelper):
    """Abutted substrate tie row for a VSS rail."""

    def __init__(self):
        super().__init__()
        self.param("length", self.TypeDouble, "Length (um)", default=0.48)
        self.param("site_width", self.TypeDouble, "Site width (um)", default=0.48)

    def display_text_impl(self):
        return f"HvSubTie({self.length})"

    def produce_impl(self):
        draw_subtie(self.cell, self.length, self.site_width)


class HvNTie(db.PCellDeclarationHelper):
    """NWell tie column in N+ Activ."""

    def __init__(self):
        super().__init__()
        self.param("width", self.TypeDouble, "Width (um)", default=0.30)
        self.param("height", self.TypeDouble, "Height (um)", default=1.0)
        self.param("skip_from", self.TypeDouble, "No contacts from y (um)", default=0.0)
        self.param("skip_to", self.TypeDouble, "No contacts to y (um)", default=0.0)

    def display_text_impl(self):
        return f"HvNTie({self.width} x {self.height})"

    def produce_impl(self):
        draw_ntie(self.cell, self.width, self.height, self.skip_from, self.skip_to)


# ============================================================================
#  Guard ring
# ============================================================================

RING_BAR = 0.30              # holds a row of contacts


def ring_bars(width, height, bar):
    """Left, right, bottom and top bars of a ring with its lower left corner at the origin."""
    return [(0.0, 0.0, bar, height), (width - bar, 0.0, width, height),
            (bar, 0.0, width - bar, bar), (bar, height - bar, width - bar, height)]


def draw_guard_ring(cell, kind, width, height, bar=RING_BAR, contacts="b", skip_from=0.0,
                    skip_to=0.0):
    """Closed ring of tie Activ: P+ for a substrate ring, N+ for a ring inside NWell.

    Contacts and Metal1 go on the sides that contacts names (l, r, b, t); the
    vertical sides leave out the span from skip_from to skip_to."""
    if kind not in ("p", "n"):
        raise ValueError(f"ring kind must be p or n, not {kind!r}")
    if set(contacts) - set("lrbt"):
        raise ValueError(f"contacts must name sides as l, r, b or t, not {contacts!r}")
    inner = 2 * (r.ACT_SPACE + r.ACT_WIDTH)
    if bar < r.ACT_WIDTH or width - 2 * bar < inner or height - 2 * bar < inner:
        raise ValueError(f"ring {width} x {height} with {bar} um bars is too small")
    for box in ring_bars(width, height, bar):
        draw.box(cell, "Activ", *box)
    if kind == "p":
        grow = r.PSD_OVER_PACTIV
        for x0, y0, x1, y1 in ring_bars(width + 2 * grow, height + 2 * grow, bar + 2 * grow):
            draw.box(cell, "pSD", x0 - grow, y0 - grow, x1 - grow, y1 - grow)

    half = r.CONT / 2 + 0.05
    middle = bar / 2
    if bar < r.CONT + 2 * r.ACT_OVER_CONT - 1e-9 and contacts:
        raise ValueError(f"{bar} um bars can't hold contacts")
    runs = []
    for side in "bt":
        if side not in contacts:
            continue
        y = middle if side == "b" else height - middle
        placed = draw.contact_row(r.ACT_OVER_CONT, width - r.ACT_OVER_CONT)
        for x in placed:
            draw.box(cell, "Cont", x, y - r.CONT / 2, x + r.CONT, y + r.CONT / 2)
        if placed:
            runs.append((placed[0] - r.M1_ENDCAP, y - half, placed[-1] + r.CONT + r.M1_ENDCAP,
                         y + half))
    low = bar + r.CONT_SPACE - r.ACT_OVER_CONT if "b" in contacts else r.ACT_OVER_CONT
    high = height - (bar + r.CONT_SPACE - r.ACT_OVER_CONT if "t" in contacts else r.ACT_OVER_CONT)
    for side in "lr":
        if side not in contacts:
            continue
        x = middle if side == "l" else width - middle
        spans = draw.split_span(low, high, [(skip_from, skip_to)])
        for start, stop in _runs(draw.contacts(cell, x, spans)):
            runs.append((x - half, start - r.M1_ENDCAP, x + half, stop + r.M1_ENDCAP))
    for box in runs:
        draw.box(cell, "Metal1", *box)


class HvGuardRing(db.PCellDeclarationHelper):
    """Closed guard ring of tied Activ round upset-critical devices."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Ring kind (p substrate, n well)", default="p",
                   choices=[["p", "p"], ["n", "n"]])
        self.param("width", self.TypeDouble, "Outer width (um)", default=2.0)
        self.param("height", self.TypeDouble, "Outer height (um)", default=2.0)
        self.param("bar", self.TypeDouble, "Bar width (um)", default=RING_BAR)
        self.param("contacts", self.TypeString, "Contacted sides (l, r, b, t)", default="b")
        self.param("skip_from", self.TypeDouble, "No side contacts from y (um)", default=0.0)
        self.param("skip_to", self.TypeDouble, "No side contacts to y (um)", default=0.0)

    def display_text_impl(self):
        return f"HvGuardRing({self.kind} {self.width} x {self.height})"

    def produce_impl(self):
        draw_guard_ring(self.cell, self.kind, self.width, self.height, self.bar, self.contacts,
                        self.skip_from, self.skip_to)


# ============================================================================
#  Double-height frame
# ============================================================================

def parse_boxes(text):
    """'x0,y0,x1,y1;...' into a list of boxes."""
    boxes = []
    for part in filter(None, (item.strip() for item in text.split(";"))):
        values = [float(value) for value in part.split(",")]
        if len(values) != 4:
            raise tpl.TemplateError(f"box {part!r} needs four numbers")
        boxes.append(tuple(values))
    return boxes


def format_boxes(boxes):
    return ";".join(",".join(f"{value:.3f}" for value in b) for b in boxes)


def check_frame(template, width, islands=(), thick_oxide=()):
    """Refuse a frame that breaks the template; returns its number of sites."""
    count = tpl.sites(template, width)
    tpl.check_islands(template, width, islands)
    tpl.check_thick_oxide(template, width, thick_oxide)
    return count


def draw_frame(cell, template, width, islands=(), thick_oxide=()):
    """Boundary, rails with their ties, VDDH rails, pins, NWell islands and ThickGateOx."""
    check_frame(template, width, islands, thick_oxide)
    t = template
    half = t.rail_width / 2
    draw.box(cell, "prBoundary", 0.0, 0.0, width, t.height)

    # ground rails and their ties
    for y in (0.0, t.height):
        draw.pin(cell, "Metal1", t.ground, 0.0, y - half, width, y + half)
        draw_subtie(cell, width, t.site_width, y)

    # pass-through rail
    draw.pin(cell, "Metal1", t.pass_through, 0.0, t.row_height - half, width, t.row_height + half)

    # high supply rails
    for y in t.vddh_centres:
        draw.pin(cell, "Metal3", t.high_supply, 0.0, y - t.vddh_width / 2,
                 width, y + t.vddh_width / 2)

    for x0, y0, x1, y1 in islands:
        draw.box(cell, "NWell", x0, y0, x1, y1)
    for x0, y0, x1, y1 in thick_oxide:
        draw.box(cell, "ThickGateOx", x0, y0, x1, y1)


class HvFrame(db.PCellDeclarationHelper):
    """Double-height frame of spec/template.toml."""

    def __init__(self):
        super().__init__()
        self.param("width", self.TypeDouble, "Width (um)", default=4.80)
        self.param("islands", self.TypeString, "NWell islands x0,y0,x1,y1;...", default="")
        self.param("thick_oxide", self.TypeString, "ThickGateOx x0,y0,x1,y1;...", default="")
        self.param("spec", self.TypeString, "Template spec", default=str(tpl.SPEC))

    def display_text_impl(self):
        return f"HvFrame({self.width})"

    def produce_impl(self):
        template = tpl.load(self.spec)
        draw_frame(self.cell, template, self.width, parse_boxes(self.islands),
                   parse_boxes(self.thick_oxide))


# ============================================================================
#  Library
# ============================================================================

class HvCellsPCells(db.Library):

    def __init__(self):
        super().__init__()
        self.description = "hvcells thick-oxide PCells"
        self.layout().register_pcell("HvMos", HvMos())
        self.layout().register_pcell("HvSubTie", HvSubTie())
        self.layout().register_pcell("HvNTie", HvNTie())
        self.layout().register_pcell("HvGuardRing", HvGuardRing())
        self.layout().register_pcell("HvFrame", HvFrame())
        self.register(LIBRARY)


_library = None


def library():
    global _library
    if _library is None:
        _library = HvCellsPCells()
    return _library
