# ----------------------------------------------------------------------------
#  template.py    double-height template spec and its checks
# ----------------------------------------------------------------------------

import functools
import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "template.toml"

LAYER_NAMES = {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5"}


class TemplateError(ValueError):
    """A template spec that can't be read, or a frame that breaks it."""


@dataclass(frozen=True)
class Template:
    site: str
    site_width: float
    row_height: float
    height: float
    rail_width: float
    ground: str
    pass_through: str
    high_supply: str
    high_layers: tuple
    vddh_centres: tuple
    vddh_width: float
    band_layers: tuple
    nwell_keepout: float
    tgo_keepout: float
    neighbour_library: str

    @property
    def band_centres(self):
        return (0.0, self.row_height, self.height)


# Keys of the spec with their types
_FIELDS = {
    "site":                   ("site", str),
    "site_width_um":          ("site_width", float),
    "row_height_um":          ("row_height", float),
    "height_um":              ("height", float),
    "rail_width_um":          ("rail_width", float),
    "ground":                 ("ground", str),
    "pass_through":           ("pass_through", str),
    "high_supply":            ("high_supply", str),
    "high_layers":            ("high_layers", list),
    "vddh_rail_centres_um":   ("vddh_centres", list),
    "vddh_rail_width_um":     ("vddh_width", float),
    "rail_band_layers":       ("band_layers", list),
    "nwell_keepout_um":       ("nwell_keepout", float),
    "thick_oxide_keepout_um": ("tgo_keepout", float),
    "neighbour_library":      ("neighbour_library", str),
}


def load(path=SPEC):
    """Read and check the template spec; raise TemplateError on any fault."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(f"{path}: can't read the template spec ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: not valid TOML ({error})") from None

    values = {}
    for key, (field, kind) in _FIELDS.items():
        if key not in data:
            raise TemplateError(f"{path}: key {key} is missing")
        value = data[key]
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TemplateError(f"{path}: {key} must be a number, not {value!r}")
            value = float(value)
            if not math.isfinite(value) or value <= 0:
                raise TemplateError(f"{path}: {key} must be a finite positive number")
        elif kind is str:
            if not isinstance(value, str) or not value:
                raise TemplateError(f"{path}: {key} must be a name, not {value!r}")
        else:
            if not isinstance(value, list) or not value:
                raise TemplateError(f"{path}: {key} must be a non-empty list")
            value = tuple(value)
        values[field] = value
    unknown = set(data) - set(_FIELDS)
    if unknown:
        raise TemplateError(f"{path}: unknown keys {sorted(unknown)}")

    for field in ("high_layers", "band_layers"):
        bad = [name for name in values[field] if name not in LAYER_NAMES]
        if bad:
            raise TemplateError(f"{path}: unknown layers {bad}")
    centres = []
    for value in values["vddh_centres"]:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TemplateError(f"{path}: vddh_rail_centres_um holds {value!r}")
        centres.append(float(value))
    values["vddh_centres"] = tuple(centres)

    template = Template(**values)
    if abs(template.height - 2 * template.row_height) > 1e-6:
        raise TemplateError(f"{path}: height_um is not two rows")
    for centre in template.vddh_centres:
        low, high = centre - template.vddh_width / 2, centre + template.vddh_width / 2
        for band in template.band_centres:
            if low < band + template.rail_width / 2 and high > band - template.rail_width / 2:
                raise TemplateError(f"{path}: VDDH rail at {centre} um lies in a rail band")
    return template


# ============================================================================
#  Neighbour footprint
# ============================================================================

def neighbour_gds(template):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TemplateError("PDK_ROOT is not set, so the neighbour library can't be read")
    name = template.neighbour_library
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / name / "gds" / f"{name}.gds"
    if not path.is_file():
        raise TemplateError(f"neighbour library {name} has no GDS at {path}")
    return path


@functools.lru_cache(maxsize=None)
def _overhang(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    nwell = layout.find_layer(31, 0)
    boundary = layout.find_layer(189, 4)
    worst, cells = 0.0, 0
    for cell in layout.each_cell():
        if boundary is None or cell.shapes(boundary).is_empty():
            continue
        frame = cell.dbbox_per_layer(boundary)
        if nwell is None or cell.dbbox_per_layer(nwell).empty():
            continue
        wells = cell.dbbox_per_layer(nwell)
        worst = max(worst, frame.left - wells.left, wells.right - frame.right)
        cells += 1
    if cells == 0:
        raise TemplateError(f"{path}: no cell with NWell and prBoundary")
    return round(worst, 3)


def neighbour_overhang(template):
    """Largest NWell overhang past a side of any cell of the neighbour library."""
    return _overhang(str(neighbour_gds(template)))


def island_keepout(template):
    """Least distance from a cell side to its HV NWell (NW.b1 to the neighbour's well)."""
    return round(neighbour_overhang(template) + template.nwell_keepout, 3)


# ============================================================================
#  Frame checks
# ============================================================================

def sites(template, width):
    """Number of sites in a width; a width off the site grid is refused."""
    count = width / template.site_width
    if count < 1 or abs(count - round(count)) > 1e-6:
        raise TemplateError(
            f"width {width:.3f} um is not a whole number of {template.site_width} um sites")
    return round(count)


def check_islands(template, width, islands):
    """Each NWell island (x0, y0, x1, y1) must keep the keep-out from both sides."""
    keepout = island_keepout(template)
    for box in islands:
        x0, y0, x1, y1 = box
        if x0 < keepout - 1e-6 or width - x1 < keepout - 1e-6:
            raise TemplateError(f"NWell island {box} lies within {keepout:.2f} um of a side")
        if y0 < 0 or y1 > template.height:
            raise TemplateError(f"NWell island {box} leaves the cell")


def check_thick_oxide(template, width, boxes):
    """ThickGateOx keeps the keep-out from all four edges.

    The spec states it for the left and right edges. The same distance is held
    at the top and bottom edges, because a double row abuts another double row
    there and TGO.e applies across that edge too."""
    keepout = template.tgo_keepout - 1e-6
    for box in boxes:
        x0, y0, x1, y1 = box
        if x0 < keepout or width - x1 < keepout:
            raise TemplateError(
                f"ThickGateOx {box} lies within {template.tgo_keepout:.2f} um of a side")
        if y0 < keepout or template.height - y1 < keepout:
            raise TemplateError(
                f"ThickGateOx {box} lies within {template.tgo_keepout:.2f} um of a rail edge")


def check_bands(template, boxes):
    """Metal2 to Metal5 boxes (layer, x0, y0, x1, y1) must stay out of the rail bands."""
    half = template.rail_width / 2
    for layer, x0, y0, x1, y1 in boxes:
        if layer not in template.band_layers:
            continue
        for band in template.band_centres:
            if y0 < band + half - 1e-6 and y1 > band - half + 1e-6:
                raise TemplateError(
                    f"{layer} ({x0}, {y0}; {x1}, {y1}) lies in the rail band at y = {band} um")
