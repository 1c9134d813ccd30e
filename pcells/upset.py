# ----------------------------------------------------------------------------
#  upset.py    spacing of upset-critical drain pairs
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from fractions import Fraction

from char.config import CELL_KEYS

from . import template as tpl
from .netlist import read_subckt
from .textfile import read_toml

SPEC = tpl.ROOT / "spec" / "upset.toml"
GRID_NM = 1000            # database units per um


class UpsetError(ValueError):
    """An upset spec or pair list that can't be read, or a placement that breaks it."""


@dataclass(frozen=True)
class Pair:
    nets: tuple
    reason: str


@dataclass(frozen=True)
class Measured:
    nets: tuple
    distance: float
    boxes: tuple


# ============================================================================
#  Inputs
# ============================================================================

def load_distance(path=SPEC):
    """Least drain distance of a pair (um) from the upset spec."""
    data = read_toml(path, UpsetError, "upset spec")
    if "pair_distance_um" not in data:
        raise UpsetError(f"{path}: key pair_distance_um is missing")
    value = data["pair_distance_um"]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise UpsetError(f"{path}: pair_distance_um must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise UpsetError(f"{path}: pair_distance_um must be a finite positive number")
    return float(value)


def load_pairs(path):
    """The [[upset_pair]] entries of a cell.toml; a cell with [storage] must list some."""
    data = read_toml(path, UpsetError, "cell file")
    unknown = sorted(set(data) - set(CELL_KEYS))
    if unknown:
        raise UpsetError(f"{path}: unknown keys {unknown} in the cell file")
    entries = data.get("upset_pair", [])
    if not isinstance(entries, list):
        raise UpsetError(f"{path}: upset_pair must be an array of tables")
    if "storage" in data and not entries:
        raise UpsetError(f"{path}: the cell has [storage] but lists no [[upset_pair]]")
    pairs = []
    for index, entry in enumerate(entries, start=1):
        where = f"{path}: upset_pair {index}"
        if not isinstance(entry, dict):
            raise UpsetError(f"{where} is not a table")
        unknown = set(entry) - {"nets", "reason"}
        if unknown:
            raise UpsetError(f"{where} has unknown keys {sorted(unknown)}")
        nets = entry.get("nets")
        if (not isinstance(nets, list) or len(nets) != 2
                or not all(isinstance(net, str) and net for net in nets)):
            raise UpsetError(f"{where} must name exactly two nets, not {nets!r}")
        if nets[0] == nets[1]:
            raise UpsetError(f"{where} names {nets[0]} twice")
        reason = entry.get("reason")
        if not isinstance(reason, str) or not reason.strip():
            raise UpsetError(f"{where} has no reason")
        pairs.append(Pair(tuple(nets), reason))
    return pairs


_DEVICE = re.compile(r"^\s*x\S+\s+(.*)$", re.IGNORECASE)


def schematic_nets(path, name):
    """Ports and device terminals of .subckt NAME in a SPICE schematic."""
    ports, body = read_subckt(path, name, UpsetError)
    nets = set(ports)
    for line in body:
        match = _DEVICE.match(line)
        if match:
            terms = match.group(1).split()
            model = next((index for index, word in enumerate(terms) if word.startswith("sg13_")), None)
            if model is not None:
                nets.update(terms[:model])
    return nets


# ============================================================================
#  Measurement
# ============================================================================

def _grid(value):
    """A coordinate in whole database units; one off the 1 nm grid is refused."""
    scaled = value * GRID_NM
    units = round(scaled)
    if abs(scaled - units) > 1e-6:
        raise UpsetError(f"coordinate {value!r} um is off the 1 nm grid")
    return units


def squared_gap(a, b):
    """Squared distance between two boxes in database units, exact."""
    a, b = [_grid(value) for value in a], [_grid(value) for value in b]
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx * dx + dy * dy


def measure(pairs, diffusions):
    """Least distance between the drawn diffusions of each pair's two nets."""
    results = []
    for pair in pairs:
        first, second = pair.nets
        for net in pair.nets:
            if not diffusions.get(net):
                raise UpsetError(f"pair {first}/{second}: no diffusion of {net} was drawn")
        least = None
        for a in diffusions[first]:
            for b in diffusions[second]:
                squared = squared_gap(a, b)
                if least is None or squared < least[0]:
                    least = (squared, (a, b))
        results.append(Measured(pair.nets, math.sqrt(least[0]) / GRID_NM, least[1]))
    return results


def check(pairs, diffusions, distance, nets=None):
    """Refuse a pair with a net the schematic lacks, or drains nearer than the distance."""
    if nets is not None:
        for pair in pairs:
            missing = [net for net in pair.nets if net not in nets]
            if missing:
                first, second = pair.nets
                raise UpsetError(
                    f"pair {first}/{second}: {', '.join(missing)} not in the schematic")
    results = measure(pairs, diffusions)

    # Squared gaps in whole nanometres are compared exactly, so a diagonal
    # 1.9997 um is refused and a drawn 2.000 um passes a 2.0 um spec.
    limit = Fraction(str(distance)) * GRID_NM
    for result in results:
        a, b = result.boxes
        if squared_gap(a, b) < limit * limit:
            raise UpsetError(
                f"pair {result.nets[0]}/{result.nets[1]}: drains {result.distance:.4f} um apart, "
                f"under the {distance:.2f} um of the upset spec ({_text(a)} and {_text(b)})")
    return results


def _text(box):
    return "(" + ", ".join(f"{value:.3f}" for value in box) + ")"


def check_cell(name, diffusions, cell_file, schematic, spec=SPEC):
    """The pairs of a cell.toml checked against the drawn diffusions, and the spec's distance."""
    pairs = load_pairs(cell_file)
    distance = load_distance(spec)
    if not pairs:
        return [], distance
    nets = schematic_nets(schematic, name)
    return check(pairs, diffusions, distance, nets), distance
