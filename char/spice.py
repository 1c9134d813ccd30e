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
BOUND = re.compile(r"condition met: stop\s+after\s+(\d+)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def error_line(line):
    lowered = line.strip().lower()
    return lowered.startswith("error") or " failed" in lowered or "not found" in lowered


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set (it must name the folder that holds ihp-sg13g2)")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimulationError(f"no ihp-sg13g2 kit under {root}")
    return kit


def header(corner, title, thin_oxide=False):
    """Title, models, temperature and supplies of a corner.

    The thin-oxide models are left out unless asked for, because reading
    them takes about 0.35 s of every run; a netlist that needs them then
    fails with a missing model."""
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    libraries = ["cornerMOShv.lib"] + (["cornerMOSlv.lib"] if thin_oxide else [])
    return "\n".join([
        f"* {title}",
        *(f".lib {models / name} mos_{corner.process}" for name in libraries),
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


def run(folder, deck):
    """Run one ngspice deck in its own folder with one thread; return its RESULT rows.

    Every transient of a deck carries its own bound of time points (ngspice's
    stop after), so a run ends by count, and a run that reaches it fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copyfile(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    text = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(text)
    if done.returncode != 0:
        errors = [line.strip() for line in text.splitlines() if error_line(line)]
        first = f" ({errors[0]})" if errors else ""
        raise SimulationError(f"{folder}: ngspice ended with {done.returncode}{first}")
    return parse(text, folder)


def parse(text, where="ngspice"):
    """RESULT rows as lists of floats; any error line or unreadable value fails."""
    rows = []
    for line in text.splitlines():
        stripped = line.strip()
        bound = BOUND.search(stripped)
        if bound:
            raise SimulationError(f"{where}: a transient reached its bound of {bound[1]} time points")
        if error_line(stripped):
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
