# ----------------------------------------------------------------------------
#  config.py    corners, cells and table indices
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hvcells.limits.toml"

SUPPLIES = ("VDDH", "VDD", "VSS")

# Index grids: input transition (ns, 20 % to 80 %) and output load (pF)
SLEWS = (0.02, 0.08, 0.25, 0.7, 2.0)
LOADS = (0.002, 0.01, 0.03, 0.08, 0.2)


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vdd_core: float
    temp: float
    lib: str

    @property
    def library_name(self):
        return Path(self.lib).stem


@dataclass
class CellSpec:
    name: str
    kind: str
    inputs: list
    outputs: list
    functions: dict = field(default_factory=dict)


def _read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ConfigError(f"{path}: can't read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not valid TOML ({error})") from None


def corners(path=LIMITS):
    """Corners that carry a Liberty file."""
    found = []
    for entry in _read_toml(path).get("corner", []):
        if "lib" not in entry:
            continue
        try:
            libs = entry["lib"]
            if len(libs) != 1:
                raise ConfigError(f"{path}: corner {entry['name']} must name one Liberty file")
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                float(entry["params"]["vdd_core"]), float(entry["temp"]), libs[0]))
        except (KeyError, TypeError) as error:
            raise ConfigError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from None
    if not found:
        raise ConfigError(f"{path}: no corner with a Liberty file")
    return found


def cell(name, folder=None):
    folder = Path(folder) if folder else ROOT / "cells" / name
    data = _read_toml(folder / "cell.toml")
    pins = data.get("pins")
    if not isinstance(pins, dict):
        raise ConfigError(f"{folder}/cell.toml: no [pins] table")
    bad = {pin: kind for pin, kind in pins.items() if kind not in ("input", "output")}
    if bad:
        raise ConfigError(f"{folder}/cell.toml: pins of unknown direction {bad}")
    inputs = [pin for pin, kind in pins.items() if kind == "input"]
    outputs = [pin for pin, kind in pins.items() if kind == "output"]
    functions = data.get("function", {})
    missing = [pin for pin in outputs if pin not in functions]
    if missing:
        raise ConfigError(f"{folder}/cell.toml: outputs {missing} have no function")
    return CellSpec(name, data.get("kind", "logic"), inputs, outputs, dict(functions))


def check_index(values, what):
    """An index must rise strictly and hold positive values."""
    if len(values) < 2:
        raise ConfigError(f"{what} index needs at least two points")
    for low, high in zip(values, values[1:]):
        if not high > low:
            raise ConfigError(f"{what} index {list(values)} does not rise strictly")
    if values[0] <= 0:
        raise ConfigError(f"{what} index starts at {values[0]}, not above zero")
    return tuple(values)
