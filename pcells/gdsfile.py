# ----------------------------------------------------------------------------
#  gdsfile.py    GDS inputs read with their name in errors
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from . import layers


def read_gds(path, error):
    """A GDS file as a Layout; error(message naming the file) where it can't be read."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        # KLayout appends the call's name, which tells the reader nothing
        reason = str(failure).split(" in Layout.read")[0]
        raise error(f"{path}: can't read the GDS ({reason})") from None
    return layout


def boundary(layout, cell, error):
    """The cell's prBoundary as one box in database units; error where it has
    none or more than one box."""
    index = layout.find_layer(*layers.DRAWING["prBoundary"])
    shapes = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
    polygons = list(shapes.merged().each())
    if not polygons:
        raise error(f"{cell.name}: no prBoundary")
    if len(polygons) != 1 or not polygons[0].is_box():
        raise error(f"{cell.name}: prBoundary is not one box")
    return polygons[0].bbox()
