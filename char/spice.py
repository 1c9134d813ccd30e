# ----------------------------------------------------------------------------
#  spice.py    ngspice decks and runs
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from pcells import cellgen

RESULT = re.compile(r"^RESULT\s+(.*)$")


class SimulationError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimulationError(f"no ihp-sg13g2 kit under {root}")
    return kit


def header(corner, title):
    """Title, models, temperature and supplies of a corner."""
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f"* {title}",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} vdd_core={corner.vdd_core:g}",
        ".option reltol=1e-4",
        "vvddh vddh 0 {vdd}",
        "vvdd vdd 0 {vdd_core}",
        "vvss vss 0 0",
        ""])


def subckt_ports(netlist, name):
    """Port order of .subckt NAME in an extracted netlist."""
    try:
        return cellgen.subckt_ports(netlist, name)
    except cellgen.NetlistError as error:
        raise SimulationError(str(error)) from None


def run(folder, deck, timeout_steps=None):
    """Run one ngspice deck in its own folder with one thread; return its RESULT rows."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copyfile(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", str(kit_root().parent))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"{folder}: ngspice ended with {done.returncode}")
    return parse(done.stdout + done.stderr, folder)


def parse(text, where="ngspice"):
    """RESULT rows as lists of floats; any error line or unreadable value fails."""
    rows = []
    for line in text.splitlines():
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith("error") or " failed" in lowered or "not found" in lowered:
            raise SimulationError(f"{where}: {stripped}")
        match = RESULT.match(stripped)
        if not match:
            continue
        values = []
        for word in match.group(1).split():
            try:
                value = float(word)
            except ValueError:
                raise SimulationError(f"{where}: unreadable value {word!r} in {stripped!r}") from None
            if not math.isfinite(value):
                raise SimulationError(f"{where}: {word} in {stripped!r}")
            values.append(value)
        rows.append(values)
    if not rows:
        raise SimulationError(f"{where}: no RESULT line")
    return rows
