# ----------------------------------------------------------------------------
#  template.py    the double-height template deck
# ----------------------------------------------------------------------------
# Checks each library cell and each placed layout against spec/template.toml:
# what the kit's DRC and LVS can't tell, because they know neither the nets
# of the template's rails nor which NWell holds thick-oxide devices.
#
#   python -m decks.template --cells build/gds/*.gds --lef build/lef/hvcells.lef \
#       --site-lef lef/hvcells_site.lef --spec spec/template.toml \
#       --kit $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds \
#       --placed build/block/6_final.gds
#
# The size of a LEF macro against its layout, pins and obstructions are
# signoff's lef check, and spacing rules are the kit's DRC; this deck makes
# neither.

import argparse
import sys
from contextlib import contextmanager
from pathlib import Path

import klayout.db as db

from pcells import connect, gdsfile, layers, leffile
from pcells import template as tpl
from pcells.textfile import read_toml

from .report import DeckError, Finding, Report, remove

ROOT = tpl.ROOT
TEXT = ROOT / "build" / "reports" / "template.txt"
DATABASE = ROOT / "build" / "reports" / "template.lyrdb"
ARRAY = "template_array"

RULES = {
    "height":              "prBoundary and LEF SIZE are the template's height",
    "site":                "the LEF macro names the template's site, which the site LEF sizes as the spec",
    "site_grid":           "prBoundary and LEF SIZE are a whole number of sites wide",
    "ground_rail":         "the ground net's Metal1 covers both outer rails across the full width, "
                           "and full-width Metal1 there is exactly the rail's width",
    "middle_rail":         "the pass-through net's Metal1 covers the middle rail across the full width, "
                           "full-width Metal1 there is exactly the rail's width, and no other net's "
                           "label is on it",
    "middle_rail_touched": "no Cont, Via1 or other Metal1 touches the middle rail",
    "vddh_layer":          "every label of the high supply is on one of the spec's high layers",
    "vddh_rail":           "the high supply's Metal3 covers each of its rails across the full width",
    "vddh_on_rail":        "the high supply's net, traced from its labels, is on no Metal1 rail",
    "band":                "the rail bands and the VDDH bands hold none of their layers",
    "band_clearance":      "other metal of a band's layers keeps the band clearance from the band",
    "thick_oxide_keepout": "ThickGateOx keeps the keep-out from every edge of the cell",
    "nwell_keepout":       "NWell that touches ThickGateOx keeps the keep-out from the kit's NWell "
                           "footprint beside the cell, in both flips",
    "tie_to_neighbour":    "a substrate tie inside ThickGateOx keeps NW.f1 from the kit's NWell "
                           "footprint beside the cell",
    "placed_nwell_keepout": "in a placed layout, NWell of a cell that touches its ThickGateOx keeps "
                           "the keep-out from every NWell of a cell that does not",
    "placed_vddh_on_rail": "in a placed layout, no Metal1 rail of a placed cell's row is on the high "
                           "supply's net",
}

# orientations of a cell in a double row whose lower edge is a ground rail
ORIENTATIONS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


# ============================================================================
#  Inputs
# ============================================================================

def read_lef(path):
    return leffile.read_lef(path, DeckError)


def read_limit(path, figure="template.findings"):
    """The max of the [[spec]] row of a limits file that bounds the deck's figure."""
    data = read_toml(path, DeckError, "limits file")
    rows = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("figure") == figure]
    if len(rows) != 1:
        raise DeckError(f"{path}: {len(rows)} [[spec]] rows bound {figure}, not one")
    limit = rows[0].get("max")
    if isinstance(limit, bool) or not isinstance(limit, int) or limit < 0:
        raise DeckError(f"{path}: row {rows[0].get('name')} gives no whole max for {figure}")
    return rows[0].get("name"), limit


def read_gds(path):
    layout = gdsfile.read_gds(path, DeckError)
    if not layout.top_cells():
        raise DeckError(f"{path}: the GDS holds no cell")
    return layout


@contextmanager
def within(path):
    """Name the file in an error about one of its cells."""
    try:
        yield
    except DeckError as error:
        raise DeckError(f"{path}: {error}") from None


def load_spec(path):
    try:
        return tpl.load(path)
    except tpl.TemplateError as error:
        raise DeckError(str(error)) from None


def footprint(path):
    """The kit's NWell footprint (overhang, low, high) and its widest cells."""
    try:
        return tpl.read_footprint(path), tpl.widest(path)
    except tpl.TemplateError as error:
        raise DeckError(str(error)) from None


# ============================================================================
#  Geometry
# ============================================================================

def region(layout, cell, name):
    index = layout.find_layer(*layers.DRAWING[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def boundary(layout, cell):
    return gdsfile.boundary(layout, cell, DeckError)


class Units:
    """um to database units and back, for one layout."""

    def __init__(self, layout):
        self.dbu = layout.dbu

    def __call__(self, value):
        return round(value / self.dbu)

    def um(self, value):
        return value * self.dbu

    def box(self, box):
        return tuple(round(value * self.dbu, 4) for value in (box.left, box.bottom, box.right, box.top))


def gaps(first, second, limit):
    """(polygon of first, least distance in database units, marker box) for each
    merged polygon of first nearer than limit to second; touching is 0."""
    found = []
    for polygon in first.merged().each():
        one = db.Region(polygon)
        touching = one.interacting(second)
        if not touching.is_empty():
            joined = (one & second)
            found.append((polygon, 0, (joined if not joined.is_empty() else one).bbox()))
            continue
        pairs = one.separation_check(second, limit)
        if pairs.is_empty():
            continue
        least = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().left,
                                                     pair.bbox().bottom))
        found.append((polygon, least.distance(), least.bbox()))
    return found


def least_gap(first, second, search):
    """Least distance in database units between two regions, or None beyond search."""
    found = gaps(first, second, search)
    return min((distance for _, distance, _ in found), default=None)


# ============================================================================
#  Nets from labels
# ============================================================================

class Nets:
    """Nets of a flat cell through every metal and via, named by their labels.

    A label that lies on no shape of its metal is an error, because its net
    can't be told."""

    def __init__(self, layout, cell, devices=False):
        self.units = Units(layout)
        self.extractor, self.metals, _, self.parts = connect.extract(
            layout, cell, layers.ALL_METALS, layers.ALL_VIAS, devices)
        self.labels = []           # (name, metal, point, cluster id)
        self.by_name = {}
        for metal, numbers in layers.LABEL.items():
            index = layout.find_layer(*numbers)
            if index is None:
                continue
            shapes = cell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    point = shapes.trans() * shape.text_trans.disp
                    point = db.Point(point.x, point.y)
                    net = self.extractor.probe_net(self.metals[metal], point)
                    if net is None:
                        at = f"({self.units.um(point.x):.3f}, {self.units.um(point.y):.3f})"
                        raise DeckError(f"{cell.name}: label {shape.text_string} at {at} "
                                        f"lies on no {metal} shape")
                    self.labels.append((shape.text_string, metal, point, net.cluster_id))
                    self.by_name.setdefault(shape.text_string, {})[net.cluster_id] = net
                shapes.next()

    def _shapes(self, name, layer):
        found = db.Region()
        for net in self.by_name.get(name, {}).values():
            found += self.extractor.shapes_of_net(net, layer, True)
        return found.merged()

    def region(self, name, metal):
        return self._shapes(name, self.metals[metal])

    def diffusion(self, name):
        """Diffusion that contacts join to a named net (built with devices)."""
        return self._shapes(name, self.parts["diffusion"])

    def names_at(self, metal, point):
        net = self.extractor.probe_net(self.metals[metal], point)
        if net is None:
            return None
        return sorted({name for name, _, _, key in self.labels if key == net.cluster_id})


# ============================================================================
#  Library cells
# ============================================================================

class CellCheck:
    """The template's items on one library cell."""

    def __init__(self, layout, cell, t, macro=None, site_size=None, wells=None):
        self.layout, self.cell, self.t = layout, cell, t
        self.macro, self.site_size, self.wells = macro, site_size, wells
        self.u = Units(layout)
        self.frame = boundary(layout, cell)
        self.findings = []
        self.margins = {}
        self.nets = None

    def finding(self, rule, box, measured, spec, what):
        if isinstance(box, db.Box):
            box = self.u.box(box)
        self.findings.append(Finding(self.cell.name, rule, box, measured, spec, what))

    def strip(self, centre, width):
        """A full-width box about a height above the cell's lower edge."""
        half = self.u(width) // 2
        y = self.frame.bottom + self.u(centre)
        return db.Box(self.frame.left, y - half, self.frame.right, y + half)

    def run(self):
        self.outline()
        self.nets = Nets(self.layout, self.cell, devices=True)
        self.rails()
        self.high_supply()
        return self.drawn()

    def drawn(self):
        """The rules on drawn shapes alone: the bands, ThickGateOx, and the wells
        and ties against the kit's footprint. The cell generators run these
        before they write a cell, and the rest only here."""
        if self.nets is None:
            self.nets = Nets(self.layout, self.cell, devices=True)
        self.bands()
        self.thick_oxide()
        self.wells_and_ties()
        return self.findings

    # -- size and site -------------------------------------------------------
    def outline(self):
        t, u, frame = self.t, self.u, self.frame
        if frame.height() != u(t.height):
            self.finding("height", frame, f"{u.um(frame.height()):.3f} um", f"{t.height:.3f} um",
                         "prBoundary height")
        if frame.width() % u(t.site_width):
            self.finding("site_grid", frame, f"{u.um(frame.width()):.3f} um",
                         f"n x {t.site_width} um", "prBoundary width")
        macro = self.macro
        if u(macro.height) != u(t.height):
            self.finding("height", frame, f"{macro.height:.3f} um", f"{t.height:.3f} um", "LEF SIZE height")
        if u(macro.width) % u(t.site_width) or u(macro.width) == 0:
            self.finding("site_grid", frame, f"{macro.width:.3f} um", f"n x {t.site_width} um",
                         "LEF SIZE width")
        if macro.site != t.site:
            self.finding("site", frame, macro.site or "none", t.site, "LEF SITE")
        if self.site_size is None:
            self.finding("site", frame, "none", t.site, "the site LEF does not define the site")
        elif tuple(map(u, self.site_size)) != (u(t.site_width), u(t.height)):
            self.finding("site", frame, "{:.3f} x {:.3f} um".format(*self.site_size),
                         f"{t.site_width:.3f} x {t.height:.3f} um", "site LEF SIZE")

    # -- rails ---------------------------------------------------------------
    def covered(self, rule, name, metal, rail, what):
        missing = db.Region(rail) - self.nets.region(name, metal)
        for piece in missing.each():
            self.finding(rule, piece.bbox(), f"{self.u.um(self.u.um(piece.area())):.4f} um2 not {name}",
                         f"{name} across the full width", what)

    def full_width(self):
        """(y0, y1) spans in which Metal1 covers the whole width of the cell."""
        metal = region(self.layout, self.cell, "Metal1").merged()
        heights = sorted({y for edge in metal.edges().each() for y in (edge.y1, edge.y2)})
        spans = []
        for low, high in zip(heights, heights[1:]):
            strip = db.Region(db.Box(self.frame.left, low, self.frame.right, high))
            if not (strip - metal).is_empty():
                continue
            if spans and spans[-1][1] == low:
                spans[-1] = (spans[-1][0], high)
            else:
                spans.append((low, high))
        return spans

    def rail_width(self, rule, rail, spans, what):
        """Full-width Metal1 that meets a rail must be the rail and no wider."""
        u = self.u
        for low, high in spans:
            if high < rail.bottom or low > rail.top or (low, high) == (rail.bottom, rail.top):
                continue
            box = db.Box(self.frame.left, low, self.frame.right, high)
            self.finding(rule, box, f"{u.um(high - low):.3f} um from y = {u.um(low):.3f}",
                         f"{u.um(rail.height()):.3f} um from y = {u.um(rail.bottom):.3f}",
                         f"full-width Metal1 at the {what}")

    def rails(self):
        t = self.t
        spans = self.full_width()
        for centre in (0.0, t.height):
            rail = self.strip(centre, t.rail_width)
            self.covered("ground_rail", t.ground, "Metal1", rail, f"outer rail at y = {centre:.2f} um")
            self.rail_width("ground_rail", rail, spans, f"outer rail at y = {centre:.2f} um")
        rail = self.strip(t.row_height, t.rail_width)
        self.covered("middle_rail", t.pass_through, "Metal1", rail,
                     f"middle rail at y = {t.row_height:.2f} um")
        self.rail_width("middle_rail", rail, spans, f"middle rail at y = {t.row_height:.2f} um")
        names = self.nets.names_at("Metal1", rail.center())
        if names is not None and names != [t.pass_through]:
            self.finding("middle_rail", rail, "labels " + (", ".join(names) or "none"),
                         f"{t.pass_through} alone", "nets labelled on the middle rail")
        joined = region(self.layout, self.cell, "Metal1").merged().interacting(db.Region(rail))
        for piece in (joined - db.Region(rail)).each():
            self.finding("middle_rail_touched", piece.bbox(), "Metal1", "none",
                         "other Metal1 joined to the middle rail")
        for name in ("Cont", "Via1"):
            for piece in (region(self.layout, self.cell, name) & db.Region(rail)).merged().each():
                self.finding("middle_rail_touched", piece.bbox(), name, "none", f"{name} on the middle rail")

    def high_supply(self):
        t = self.t
        labels = [(metal, point) for name, metal, point, _ in self.nets.labels if name == t.high_supply]
        if not labels:
            self.finding("vddh_rail", self.frame, "no label", f"{t.high_supply} on Metal3",
                         f"the cell has no {t.high_supply} label")
        for metal, point in labels:
            if metal not in t.high_layers:
                spot = db.Box(point, point).enlarged(self.u(0.05), self.u(0.05))
                self.finding("vddh_layer", spot, metal, " or ".join(t.high_layers),
                             f"{t.high_supply} label")
        for centre in t.vddh_centres:
            self.covered("vddh_rail", t.high_supply, "Metal3", self.strip(centre, t.vddh_width),
                         f"Metal3 rail at y = {centre:.2f} um")
        on_metal1 = self.nets.region(t.high_supply, "Metal1")
        for centre in t.band_centres:
            for piece in (on_metal1 & db.Region(self.strip(centre, t.rail_width))).each():
                self.finding("vddh_on_rail", piece.bbox(), f"{t.high_supply} Metal1", "none",
                             f"Metal1 rail at y = {centre:.2f} um")

    # -- bands ---------------------------------------------------------------
    def bands(self):
        t, u = self.t, self.u
        clearance = u(t.band_clearance)
        least = None
        for kind, centre, half, names in tpl.bands(t):
            band = self.strip(centre, 2 * half)
            zone = db.Box(band.left, band.bottom - clearance, band.right, band.top + clearance)
            for name in names:
                shapes = region(self.layout, self.cell, name).merged()
                for piece in (shapes & db.Region(band)).each():
                    self.finding("band", piece.bbox(), f"{name} in the band", "none",
                                 f"{kind} band at y = {centre:.2f} um")
                # a shape that only touches the band is 0 um from it
                for polygon in shapes.not_overlapping(db.Region(band)).each():
                    box = polygon.bbox()
                    gap = box.bottom - band.top if box.bottom >= band.top else band.bottom - box.top
                    least = gap if least is None else min(least, gap)
                    if box.overlaps(zone) and gap < clearance:
                        self.finding("band_clearance", box, f"{u.um(gap):.3f} um",
                                     f">= {t.band_clearance:.3f} um",
                                     f"{name} beside the {kind} band at y = {centre:.2f} um")
        self.margins["band"] = least

    def thick_oxide(self):
        t, u, frame = self.t, self.u, self.frame
        limit = u(t.tgo_keepout)
        least = None
        for polygon in region(self.layout, self.cell, "ThickGateOx").merged().each():
            box = polygon.bbox()
            for edge, gap in (("left", box.left - frame.left), ("right", frame.right - box.right),
                              ("lower", box.bottom - frame.bottom), ("upper", frame.top - box.top)):
                least = gap if least is None else min(least, gap)
                if gap < limit:
                    self.finding("thick_oxide_keepout", box, f"{u.um(gap):.3f} um",
                                 f">= {t.tgo_keepout:.3f} um", f"ThickGateOx to the {edge} edge")
        self.margins["thick_oxide"] = least

    # -- wells and ties against the kit's NWell beside the cell ---------------
    def wells_and_ties(self):
        t, u, frame = self.t, self.u, self.frame
        beside = db.Region()
        for box in tpl.neighbour_wells(t, u.um(frame.width()), self.wells):
            beside.insert(db.DBox(*box).to_itype(u.dbu).moved(frame.left, frame.bottom))
        nwell = region(self.layout, self.cell, "NWell").merged()
        oxide = region(self.layout, self.cell, "ThickGateOx").merged()
        high = high_wells(nwell, oxide, self.nets.diffusion(t.high_supply))
        for polygon, gap, marker in gaps(high, beside, u(t.nwell_keepout)):
            self.finding("nwell_keepout", marker, f"{u.um(gap):.3f} um", f">= {t.nwell_keepout:.3f} um",
                         f"HV NWell {self.u.box(polygon.bbox())} to the kit's NWell beside the cell")
        self.margins["nwell"] = least_gap(high, beside, u(t.nwell_keepout + 10))
        ties = (region(self.layout, self.cell, "Activ") & region(self.layout, self.cell, "pSD")) - nwell
        inside = ties & oxide
        for polygon, gap, marker in gaps(inside, beside, u(t.tie_to_neighbour)):
            self.finding("tie_to_neighbour", marker, f"{u.um(gap):.3f} um",
                         f">= {t.tie_to_neighbour:.3f} um",
                         f"substrate tie {self.u.box(polygon.bbox())} in ThickGateOx to the kit's NWell")
        self.margins["tie"] = least_gap(inside, beside, u(t.tie_to_neighbour + 10))

    def note(self):
        u = self.u

        def show(key):
            value = self.margins.get(key)
            return "none within the limit and 10 um" if value is None else f"{u.um(value):.3f} um"
        return (f"{u.um(self.frame.width()):.2f} x {u.um(self.frame.height()):.2f} um; least HV NWell "
                f"to kit NWell {show('nwell')} (spec {self.t.nwell_keepout}), tie to kit NWell "
                f"{show('tie')} ({self.t.tie_to_neighbour}), ThickGateOx to edge "
                f"{show('thick_oxide')} ({self.t.tgo_keepout}), band metal to band "
                f"{show('band')} ({self.t.band_clearance})")


# ============================================================================
#  Placed layouts
# ============================================================================

def high_wells(nwell, oxide, supply):
    """HV NWell: NWell that touches ThickGateOx, as the template spec defines it,
    and also NWell that holds diffusion of the high supply's net, which takes in
    the well of a tie cell that has no thick-oxide device."""
    return (nwell.interacting(oxide) + nwell.interacting(supply & nwell)).merged()


def classify_wells(layout, t):
    """Two new layers: the HV NWell of each cell, judged on that cell's own
    shapes and nets, and the rest. Judged cell by cell, the well of a kit cell
    that overlaps an HV island in a placement stays a kit well."""
    high = layout.layer()
    low = layout.layer()
    nwell = layout.find_layer(*layers.DRAWING["NWell"])
    if nwell is None:
        return high, low
    for cell in list(layout.each_cell()):
        own = db.Region(cell.shapes(nwell)).merged()
        if own.is_empty():
            continue
        supply = Nets(layout, cell, devices=True).diffusion(t.high_supply)
        hv = high_wells(own, region(layout, cell, "ThickGateOx"), supply)
        cell.shapes(high).insert(own & hv)
        cell.shapes(low).insert(own - hv)
    return high, low


def row_rails(layout, top, t):
    """Metal1 rail boxes of every placed cell: its lower and upper edges, and
    the middle of a double-height cell."""
    u = Units(layout)
    index = layout.find_layer(*layers.DRAWING["prBoundary"])
    rails = db.Region()
    count = 0
    if index is None:
        return rails, count
    half = u(t.rail_width) // 2
    shapes = top.begin_shapes_rec(index)
    shapes.min_depth = 1
    while not shapes.at_end():
        frame = (shapes.trans() * shapes.shape().bbox())
        lines = [frame.bottom, frame.top]
        if frame.height() == u(t.height):
            lines.append(frame.bottom + u(t.row_height))
        for y in lines:
            rails.insert(db.Box(frame.left, y - half, frame.right, y + half))
        count += 1
        shapes.next()
    return rails.merged(), count


def check_placed(name, layout, top, t):
    """Findings of one placed layout, and a note of what it held."""
    u = Units(layout)
    rails, count = row_rails(layout, top, t)
    if count == 0:
        raise DeckError(f"{name}: the layout holds no placed cell with a prBoundary")
    high, low = classify_wells(layout, t)
    high_wells = db.Region(top.begin_shapes_rec(high)).merged()
    low_wells = db.Region(top.begin_shapes_rec(low)).merged()
    findings = []
    for polygon, gap, marker in gaps(high_wells, low_wells, u(t.nwell_keepout)):
        findings.append(Finding(name, "placed_nwell_keepout", u.box(marker), f"{u.um(gap):.3f} um",
                                f">= {t.nwell_keepout:.3f} um",
                                f"HV NWell {u.box(polygon.bbox())} to a kit cell's NWell"))
    least = least_gap(high_wells, low_wells, u(t.nwell_keepout + 10))

    top.flatten(-1, True)
    nets = Nets(layout, top)
    if t.high_supply not in nets.by_name:
        raise DeckError(f"{name}: no {t.high_supply} label, so its net can't be traced")
    for piece in (nets.region(t.high_supply, "Metal1") & rails).each():
        findings.append(Finding(name, "placed_vddh_on_rail", u.box(piece.bbox()),
                                f"{t.high_supply} Metal1", "none", "Metal1 on a row's rail"))
    shown = "none near" if least is None else f"{u.um(least):.3f} um"
    note = (f"{count} placed cells, {high_wells.count()} HV NWell and {low_wells.count()} other NWell "
            f"regions; least HV NWell to other NWell {shown} (spec {t.nwell_keepout})")
    return findings, note


def build_array(library, kit, t, widest):
    """The deck's own placement: every library cell in each of its four
    orientations between the kit's cells of widest NWell overhang, with those
    in both flips, and every library cell beside every other one in every pair
    of orientations. Each test sits in its own double row; the rows abut."""
    layout = db.Layout()
    layout.dbu = kit.dbu
    for source in [kit] + list(library.values()):
        for cell in source.top_cells():
            if cell.name in widest or cell.name in library:
                target = layout.create_cell(cell.name)
                target.copy_tree(cell)
    top = layout.create_cell(ARRAY)
    u = Units(layout)
    height = u(t.height)
    row = u(t.row_height)

    def width(name):
        return boundary(layout, layout.cell(name)).width()

    def place(name, orientation, x, y, w, h):
        """Place a cell of width w and height h with its frame's lower left at (x, y)."""
        trans = db.Trans(ORIENTATIONS[orientation], 0, 0)
        frame = trans * db.Box(0, 0, w, h)
        top.insert(db.CellInstArray(layout.cell(name).cell_index(),
                                    db.Trans(ORIENTATIONS[orientation], x - frame.left, y - frame.bottom)))

    def kit_pair(name, mirrored, x, y):
        w = width(name)
        place(name, "MY" if mirrored else "R0", x, y, w, row)
        place(name, "R180" if mirrored else "MX", x, y + row, w, row)
        return w

    rows = 0
    names = sorted(library)
    for name in names:
        for orientation in ORIENTATIONS:
            for neighbour in widest:
                for mirrored in (False, True):
                    y = rows * height
                    x = kit_pair(neighbour, mirrored, 0, y)
                    place(name, orientation, x, y, width(name), height)
                    kit_pair(neighbour, mirrored, x + width(name), y)
                    rows += 1
    for left in names:
        for right in names:
            for left_orientation in ORIENTATIONS:
                for right_orientation in ORIENTATIONS:
                    y = rows * height
                    place(left, left_orientation, 0, y, width(left), height)
                    place(right, right_orientation, width(left), y, width(right), height)
                    rows += 1
    return layout, top, rows


# ============================================================================
#  Run
# ============================================================================

def run(args):
    t = load_spec(args.spec)
    macros, _ = read_lef(args.lef)
    _, sites = read_lef(args.site_lef)
    if not sites:
        raise DeckError(f"{args.site_lef}: the site LEF defines no SITE")
    wells, widest = footprint(args.kit)
    report = Report("template", RULES, [("spec", args.spec), ("LEF", args.lef), ("site LEF", args.site_lef),
                                        ("kit GDS", args.kit)]
                    + [("cell GDS", path) for path in args.cells]
                    + [("placed GDS", path) for path in args.placed]
                    + [("other library GDS", path) for path in args.foreign])

    library = {}
    sources = {}
    for path in args.cells:
        layout = read_gds(path)
        for cell in layout.top_cells():
            if cell.name in library:
                raise DeckError(f"{path}: cell {cell.name} is given twice")
            library[cell.name] = layout
            sources[cell.name] = path
    if not library:
        raise DeckError("no library cell was given")
    targets = [(name, layout, "library cell", sources[name]) for name, layout in library.items()]

    # another library's cells are checked where they are of the template's
    # height, and otherwise named as not applicable
    for path in args.foreign:
        layout = read_gds(path)
        for cell in sorted(layout.top_cells(), key=lambda cell: cell.name):
            u = Units(layout)
            with within(path):
                frame = boundary(layout, cell)
            if frame.height() == u(t.height):
                targets.append((cell.name, layout, f"cell of {Path(path).stem}", path))
            else:
                report.target(cell.name, f"cell of {Path(path).stem}", False,
                              f"not applicable: single-height, {u.um(frame.height()):.3f} um high; the "
                              f"template holds cells of {t.height:.3f} um on {t.site}")

    for name, layout, kind, path in targets:
        if name not in macros:
            raise DeckError(f"{args.lef}: no MACRO {name}")
        with within(path):
            check = CellCheck(layout, layout.cell(name), t, macros[name], sites.get(t.site), wells)
            findings = check.run()
        for finding in findings:
            report.add(finding)
        report.target(name, kind, True, check.note())

    kit = read_gds(args.kit)
    layout, top, rows = build_array(library, kit, t, widest)
    if args.array_out:
        Path(args.array_out).parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(args.array_out))
    findings, note = check_placed(ARRAY, layout, top, t)
    for finding in findings:
        report.add(finding)
    report.target(ARRAY, "placed layout", True,
                  f"the deck's own placement, {rows} double rows, between {', '.join(widest)}; {note}")

    for path in args.placed:
        layout = read_gds(path)
        tops = layout.top_cells()
        if len(tops) != 1:
            raise DeckError(f"{path}: {len(tops)} top cells, not one")
        with within(path):
            findings, note = check_placed(tops[0].name, layout, tops[0], t)
        for finding in findings:
            report.add(finding)
        report.target(tops[0].name, "placed layout", True, f"{path}; {note}")
    return report


def main(argv=None):
    # The report paths are read first and the old report removed before the
    # whole line is parsed, so that a wrong command line leaves no report.
    paths = argparse.ArgumentParser(add_help=False)
    paths.add_argument("--out", default=str(TEXT))
    paths.add_argument("--database", default=str(DATABASE))
    known, _ = paths.parse_known_args(argv)
    remove(known.out, known.database)

    parser = argparse.ArgumentParser(prog="python -m decks.template",
                                     description="the double-height template deck")
    parser.add_argument("--cells", nargs="+", required=True, help="GDS of the library's cells")
    parser.add_argument("--lef", required=True, help="the library's LEF")
    parser.add_argument("--site-lef", required=True, help="the LEF that defines the site")
    parser.add_argument("--spec", required=True, help="the template spec")
    parser.add_argument("--kit", required=True, help="GDS of the library whose NWell is placed beside")
    parser.add_argument("--placed", nargs="*", default=[], help="placed layouts, each one top cell")
    parser.add_argument("--foreign", nargs="*", default=[], help="GDS of another library, whose "
                        "single-height cells are named as not applicable")
    parser.add_argument("--out", default=str(TEXT), help="text report")
    parser.add_argument("--database", default=str(DATABASE), help="marker database")
    parser.add_argument("--array-out", default=None, help="write the deck's own placement here")
    parser.add_argument("--figure", action="store_true", help="print findings = N for signoff")
    parser.add_argument("--limit", default=None, help="limits file whose row bounds the findings; "
                        "exit 1 when the count passes it")
    args = parser.parse_args(argv)
    try:
        bound = read_limit(args.limit) if args.limit else None
        report = run(args)
    except DeckError as error:
        print(f"template: {error}", file=sys.stderr)
        return 1
    report.write(args.out, args.database)
    counts = ", ".join(f"{rule} {count}" for rule, count in report.by_rule().items() if count) or "none"
    checked = [target.name for target in report.targets if target.checked]
    print(f"template: {len(report.findings)} findings ({counts}) over {len(checked)} checked targets, "
          f"{len(report.targets) - len(checked)} not applicable; report {args.out}")
    if args.figure:
        print(f"findings = {len(report.findings)}")
    if bound and len(report.findings) > bound[1]:
        print(f"template: {len(report.findings)} findings, over the {bound[1]} of row {bound[0]}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
