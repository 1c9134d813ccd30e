# ----------------------------------------------------------------------------
#  gdsfile.py    GDS inputs read with their name in errors
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db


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
