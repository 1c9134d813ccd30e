# ----------------------------------------------------------------------------
#  config.py    corners, cells and table indices
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

from pcells.textfile import read_toml

from . import logic

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hvcells.limits.toml"

SUPPLIES = ("VDDH", "VDD", "VSS")

# Tables and keys a cell.toml may hold
CELL_KEYS    = ("kind", "pins", "function", "char", "ff", "storage", "upset_pair")
FF_KEYS      = ("clocked_on", "next_state", "clear")
FF_REQUIRED  = ("clocked_on", "next_state")
STORAGE_KEYS = ("master", "slave")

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
    drivers: dict = field(default_factory=dict)      # side input: driving cell
    driver_load: float = 0.0                         # pF on each driven side net
    ff: dict = field(default_factory=dict)           # clocked_on, next_state, clear
    storage: dict = field(default_factory=dict)      # latch: nets that hold its state


def corners(path=LIMITS):
    """Corners that carry a Liberty file."""
    found = []
    for entry in read_toml(path, ConfigError, "limits file").get("corner", []):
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
    data = read_toml(folder / "cell.toml", ConfigError, "cell file")
    unknown = sorted(set(data) - set(CELL_KEYS))
    if unknown:
        raise ConfigError(f"{folder}/cell.toml: unknown keys {unknown}")
    pins = data.get("pins")
    if not isinstance(pins, dict):
        raise ConfigError(f"{folder}/cell.toml: no [pins] table")
    bad = {pin: kind for pin, kind in pins.items() if kind not in ("input", "output")}
    if bad:
        raise ConfigError(f"{folder}/cell.toml: pins of unknown direction {bad}")
    inputs = [pin for pin, kind in pins.items() if kind == "input"]
    outputs = [pin for pin, kind in pins.items() if kind == "output"]
    kind = data.get("kind", "logic")
    ff, storage = data.get("ff", {}), data.get("storage", {})
    if (kind == "flip_flop") != bool(ff):
        raise ConfigError(f"{folder}/cell.toml: a flip_flop needs an [ff] table, and only it")
    if (kind == "flip_flop") != bool(storage):
        raise ConfigError(f"{folder}/cell.toml: a flip_flop needs a [storage] table, and only it")
    if ff:
        flip_flop_tables(ff, storage, f"{folder}/cell.toml")
    functions = output_functions(data.get("function", {}), inputs, outputs, kind, f"{folder}/cell.toml")
    drivers, load = side_drivers(data.get("char", {}), inputs, f"{folder}/cell.toml")
    return CellSpec(name, kind, inputs, outputs, dict(functions), drivers, load, dict(ff), dict(storage))


def output_functions(functions, inputs, outputs, kind, where):
    """[function]: one expression of the inputs for each output, and nothing else."""
    if not isinstance(functions, dict):
        raise ConfigError(f"{where}: [function] must be a table")
    missing = [pin for pin in outputs if pin not in functions]
    if missing:
        raise ConfigError(f"{where}: outputs {missing} have no function")
    strangers = sorted(set(functions) - set(outputs))
    if strangers:
        raise ConfigError(f"{where}: [function] names {strangers}, which are no outputs")

    # a flip-flop's outputs follow its state
    names = set(inputs) | ({"IQ", "IQN"} if kind == "flip_flop" else set())
    for pin, text in functions.items():
        if not isinstance(text, str):
            raise ConfigError(f"{where}: the function of {pin} must be a string, not {text!r}")
        try:
            unknown = logic.pins_of(logic.parse(text)) - names
        except logic.FunctionError as error:
            raise ConfigError(f"{where}: function of {pin}: {error}") from None
        if unknown:
            raise ConfigError(f"{where}: the function of {pin} names {sorted(unknown)}, "
                              f"which are no inputs")
    return dict(functions)


def flip_flop_tables(ff, storage, where):
    """[ff] with known keys only, [storage] with exactly a master and a slave list."""
    if not isinstance(ff, dict) or not all(isinstance(value, str) for value in ff.values()):
        raise ConfigError(f"{where}: [ff] must map keys to pin expressions")
    unknown = sorted(set(ff) - set(FF_KEYS))
    if unknown:
        raise ConfigError(f"{where}: [ff] has unknown keys {unknown}")
    missing = [key for key in FF_REQUIRED if key not in ff]
    if missing:
        raise ConfigError(f"{where}: [ff] lacks {missing}")
    if not isinstance(storage, dict) or sorted(storage) != sorted(STORAGE_KEYS):
        found = sorted(storage) if isinstance(storage, dict) else storage
        raise ConfigError(f"{where}: [storage] must hold exactly master and slave, not {found}")
    for latch, nets in storage.items():
        if (not isinstance(nets, list) or not nets
                or not all(isinstance(net, str) and net for net in nets)):
            raise ConfigError(f"{where}: [storage] {latch} must be a list of net names")


def side_drivers(table, inputs, where):
    """Driving cells of side inputs and the load on their nets, from [char]."""
    if not isinstance(table, dict):
        raise ConfigError(f"{where}: [char] must be a table")
    unknown = set(table) - {"side_drivers", "side_net_load_ff"}
    if unknown:
        raise ConfigError(f"{where}: [char] has unknown keys {sorted(unknown)}")
    drivers = table.get("side_drivers", {})
    if not isinstance(drivers, dict) or not all(isinstance(cell, str) for cell in drivers.values()):
        raise ConfigError(f"{where}: side_drivers must map input pins to cell names")
    if not drivers:
        if "side_net_load_ff" in table:
            raise ConfigError(f"{where}: side_net_load_ff is given without side_drivers")
        return {}, 0.0
    strangers = sorted(set(drivers) - set(inputs))
    if strangers:
        raise ConfigError(f"{where}: side_drivers names {strangers}, which are no inputs")
    load = table.get("side_net_load_ff")
    if isinstance(load, bool) or not isinstance(load, (int, float)) or not load >= 0:
        raise ConfigError(f"{where}: side_net_load_ff must be a number of fF, not {load!r}")
    return dict(drivers), load / 1000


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
