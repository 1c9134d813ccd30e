# ----------------------------------------------------------------------------
#  draw.py    shape helpers shared by the PCells and cells
# ----------------------------------------------------------------------------

import klayout.db as db

from . import layers
from . import rules as r


def box(cell, name, x0, y0, x1, y1):
    """Rectangle on a drawing layer, corners in um."""
    layout = cell.layout()
    x0, x1 = sorted((r.snap(x0), r.snap(x1)))
    y0, y1 = sorted((r.snap(y0), r.snap(y1)))
    cell.shapes(layers.layer(layout, name)).insert(db.DBox(x0, y0, x1, y1))
    return (x0, y0, x1, y1)


def pin(cell, metal, net, x0, y0, x1, y1, label_at=None):
    """Pin shape on drawing and pin purpose, with its label."""
    layout = cell.layout()
    shape = db.DBox(r.snap(x0), r.snap(y0), r.snap(x1), r.snap(y1))
    cell.shapes(layers.layer(layout, metal)).insert(shape)
    cell.shapes(layers.pin_layer(layout, metal)).insert(shape)
    x, y = label_at if label_at else (shape.center().x, shape.center().y)
    text = db.DText(net, db.DTrans(db.DVector(r.snap(x), r.snap(y))))
    text.size = 0.2
    cell.shapes(layers.label_layer(layout, metal)).insert(text)


def label(cell, metal, net, x, y):
    """Text on a metal's label purpose with no pin shape, so that an inner net keeps its name."""
    text = db.DText(net, db.DTrans(db.DVector(x, y)))
    text.size = 0.2
    cell.shapes(layers.label_layer(cell.layout(), metal)).insert(text)


def contact_row(start, stop):
    """Contact positions (low edges) that fit in [start, stop], centred, at the least pitch."""
    pitch = r.CONT + r.CONT_SPACE
    span = stop - start
    if span < r.CONT - 1e-9:
        return []
    count = int((span - r.CONT) / pitch + 1e-9) + 1
    used = (count - 1) * pitch + r.CONT
    first = start + (span - used) / 2
    return [r.snap(first + index * pitch) for index in range(count)]


def contacts(cell, x_centre, spans):
    """Contacts centred on x_centre in each y span; returns their (y0, y1) extents."""
    placed = []
    half = r.CONT / 2
    for start, stop in spans:
        for y in contact_row(start, stop):
            box(cell, "Cont", x_centre - half, y, x_centre + half, y + r.CONT)
            placed.append((y, y + r.CONT))
    return placed


def split_span(start, stop, keepouts):
    """The parts of [start, stop] outside every (low, high) keep-out."""
    spans = [(start, stop)]
    for low, high in keepouts:
        if high <= low:
            continue
        result = []
        for a, b in spans:
            if b <= low or a >= high:
                result.append((a, b))
                continue
            if a < low:
                result.append((a, low))
            if b > high:
                result.append((high, b))
        spans = result
    return spans


def via_stack(cell, x, y, top="Metal3", pad_height=0.50, pad_width=0.30):
    """Via1 (and Via2 up to top) centred on (x, y), with Metal2 pads; returns the boxes drawn."""
    half = r.VIA / 2
    drawn = []
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    cuts = ["Via1", "Via2", "Via3", "Via4"]
    for index, cut in enumerate(cuts):
        upper = order[index + 1]
        box(cell, cut, x - half, y - half, x + half, y + half)
        if upper == top:
            break
        drawn.append((upper,) + box(cell, upper, x - pad_width / 2, y - pad_height / 2,
                                    x + pad_width / 2, y + pad_height / 2))
    return drawn


# ============================================================================
#  Vias and wires
# ============================================================================

# Metal1 landings as (left, bottom, right, top) about a via
UPRIGHT = (0.105, 0.145, 0.105, 0.145)
ACROSS = (0.145, 0.105, 0.145, 0.105)
TALL = (0.105, 0.145, 0.105, 0.29)


def square(cell, layer, x, y, size):
    return box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def around(cell, layer, x, y, sides):
    left, bottom, right, top = sides
    return box(cell, layer, x - left, y - bottom, x + right, y + top)


def via1(cell, x, y, landing=UPRIGHT, across=False):
    """Via1 on a Metal1 landing; across puts the Metal2 end caps left and right."""
    square(cell, "Via1", x, y, r.VIA)
    around(cell, "Metal1", x, y, landing)
    cap = r.VIA / 2 + r.MN_ENDCAP_VIA
    side = r.VIA / 2 + r.MN_OVER_VIA
    around(cell, "Metal2", x, y, (cap, side, cap, side) if across else (side, cap, side, cap))


def via2(cell, x, y):
    """Via2 on a Metal2 pad of the least area."""
    square(cell, "Via2", x, y, r.VIA)
    around(cell, "Metal2", x, y, (0.15, 0.25, 0.15, 0.25))
    cap = r.VIA / 2 + r.MN_ENDCAP_VIA
    side = r.VIA / 2 + r.MN_OVER_VIA
    around(cell, "Metal3", x, y, (side, cap, side, cap))


def poly_via(cell, x, y, landing=UPRIGHT, across=False):
    """Contact on poly with Via1 stacked on it."""
    square(cell, "Cont", x, y, r.CONT)
    via1(cell, x, y, landing, across)


def wire(cell, layer, x0, y0, x1, y1, width=0.20):
    """Straight wire on one axis, reaching half its width past both ends."""
    half = width / 2
    return box(cell, layer, min(x0, x1) - half, min(y0, y1) - half,
               max(x0, x1) + half, max(y0, y1) + half)


def centre(span):
    return (span[0] + span[1]) / 2
