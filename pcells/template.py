# ----------------------------------------------------------------------------
#  template.py    double-height template spec and its checks
# ----------------------------------------------------------------------------

import functools
import math
import os
from dataclasses import dataclass
from pathlib import Path

from .textfile import read_toml

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "template.toml"

LAYER_NAMES = {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5"}
STRAP_NAMES = {"TopMetal1", "TopMetal2"}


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
    vddh_band_layers: tuple
    band_clearance: float
    strap_layers: tuple
    nwell_keepout: float
    tgo_keepout: float
    tie_to_neighbour: float
    neighbour_library: str

    @property
    def band_centres(self):
        return (0.0, self.row_height, self.height)


# Keys of the spec with their types
_FIELDS = {
    "site":                      ("site", str),
    "site_width_um":             ("site_width", float),
    "row_height_um":             ("row_height", float),
    "height_um":                 ("height", float),
    "rail_width_um":             ("rail_width", float),
    "ground":                    ("ground", str),
    "pass_through":              ("pass_through", str),
    "high_supply":               ("high_supply", str),
    "high_layers":               ("high_layers", list),
    "vddh_rail_centres_um":      ("vddh_centres", list),
    "vddh_rail_width_um":        ("vddh_width", float),
    "rail_band_layers":          ("band_layers", list),
    "vddh_band_layers":          ("vddh_band_layers", list),
    "band_clearance_um":         ("band_clearance", float),
    "strap_layers":              ("strap_layers", list),
    "nwell_keepout_um":          ("nwell_keepout", float),
    "thick_oxide_keepout_um":    ("tgo_keepout", float),
    "tie_to_neighbour_nwell_um": ("tie_to_neighbour", float),
    "neighbour_library":         ("neighbour_library", str),
}


def load(path=SPEC):
    """Read and check the template spec; raise TemplateError on any fault."""
    path = Path(path)
    data = read_toml(path, TemplateError, "template spec")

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

    for field, known in (("high_layers", LAYER_NAMES), ("band_layers", LAYER_NAMES),
                         ("vddh_band_layers", LAYER_NAMES), ("strap_layers", STRAP_NAMES)):
        bad = [name for name in values[field] if name not in known]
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
def overhangs(path):
    """(name, overhang past a side, lowest and highest NWell y) of each cell of a
    library's GDS that has NWell and a prBoundary, measured from its boundary."""
    from .gdsfile import read_gds
    layout = read_gds(path, TemplateError)
    nwell = layout.find_layer(31, 0)
    boundary = layout.find_layer(189, 4)
    found = []
    for cell in layout.each_cell():
        if boundary is None or cell.shapes(boundary).is_empty():
            continue
        frame = cell.dbbox_per_layer(boundary)
        if nwell is None or cell.dbbox_per_layer(nwell).empty():
            continue
        wells = cell.dbbox_per_layer(nwell)
        found.append((cell.name, round(max(frame.left - wells.left, wells.right - frame.right), 3),
                      round(wells.bottom - frame.bottom, 3), round(wells.top - frame.bottom, 3)))
    if not found:
        raise TemplateError(f"{path}: no cell with NWell and prBoundary")
    return tuple(sorted(found))


def read_footprint(path):
    """Largest NWell overhang past a cell side, and the NWell's lowest and highest y."""
    cells = overhangs(str(path))
    return (max(cell[1] for cell in cells), min(cell[2] for cell in cells),
            max(cell[3] for cell in cells))


def widest(path):
    """Names of the cells whose NWell reaches furthest past a side."""
    cells = overhangs(str(path))
    most = max(cell[1] for cell in cells)
    return [cell[0] for cell in cells if cell[1] == most]


def footprint(template):
    """NWell overhang past a side, and lowest and highest NWell y, of the neighbour library."""
    return read_footprint(neighbour_gds(template))


def neighbour_overhang(template):
    """Largest NWell overhang past a side of any cell of the neighbour library."""
    return footprint(template)[0]


def neighbour_wells(template, width, measured=None):
    """NWell that kit neighbours may bring into a double row, as boxes beside both sides.

    The lower row is unflipped and the upper one flipped, so the single-row
    span is taken once as drawn and once mirrored about the cell's middle.
    measured is the footprint read from a given GDS, or else the neighbour
    library's under PDK_ROOT."""
    overhang, low, high = measured or footprint(template)
    spans = sorted([(low, high), (template.height - high, template.height - low)])
    if spans[1][0] <= spans[0][1]:
        spans = [(spans[0][0], max(spans[0][1], spans[1][1]))]
    far = 1e3
    return [box for y0, y1 in spans
            for box in ((-far, y0, overhang, y1), (width - overhang, y0, width + far, y1))]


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
    """ThickGateOx keeps the keep-out from all four edges."""
    keepout = template.tgo_keepout - 1e-6
    for box in boxes:
        x0, y0, x1, y1 = box
        if x0 < keepout or width - x1 < keepout:
            raise TemplateError(
                f"ThickGateOx {box} lies within {template.tgo_keepout:.2f} um of a side")
        if y0 < keepout or template.height - y1 < keepout:
            raise TemplateError(
                f"ThickGateOx {box} lies within {template.tgo_keepout:.2f} um of a rail edge")


def bands(template):
    """(kind, centre, half width, layers) of every band that a via stack of the grid fills."""
    return ([("rail", y, template.rail_width / 2, template.band_layers)
             for y in template.band_centres]
            + [("VDDH", y, template.vddh_width / 2, template.vddh_band_layers)
               for y in template.vddh_centres])
