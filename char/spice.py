# ----------------------------------------------------------------------------
#  spice.py    ngspice decks and runs
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import signal
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from pcells import cellgen

RESULT = re.compile(r"^RESULT\s+(.*)$")
BOUND = re.compile(r"condition met: stop\s+after\s+(\d+)", re.IGNORECASE)
PROMPT = re.compile(r"^(ngspice \d+ -> )+")
TRANSIENT = re.compile(r"^\s*\.?tran\s", re.IGNORECASE)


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


# ============================================================================
#  Cost of the ngspice processes
# ============================================================================

@dataclass(frozen=True)
class Cost:
    folder: Path
    processes: int
    transients: int
    cpu: float          # user + system seconds of the process


_costs = []
_costs_lock = threading.Lock()


def costs():
    """Every process run so far, in the order they ended."""
    with _costs_lock:
        return list(_costs)


def count_transients(lines):
    return sum(1 for line in lines if TRANSIENT.match(line))


def reap(process, folder, transients):
    """Wait for an ngspice process and book its CPU time; its exit code."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with _costs_lock:
        _costs.append(Cost(Path(folder), 1, transients, usage.ru_utime + usage.ru_stime))
    return process.returncode


# ============================================================================
#  Runs
# ============================================================================

def prepare(folder, deck):
    """Folder with the kit's .spiceinit (one thread) and the deck; the environment to run in."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copyfile(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(deck)
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def start(command, folder, environment, **streams):
    try:
        return subprocess.Popen(command, cwd=folder, env=environment, **streams)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None


def run(folder, deck):
    """Run one ngspice deck in its own folder with one thread; return its RESULT rows.

    Every transient of a deck carries its own bound of time points (ngspice's
    stop after), so a run ends by count, and a run that reaches it fails."""
    folder = Path(folder)
    environment = prepare(folder, deck)
    with open(folder / "ngspice.log", "wb") as log:
        process = start(["ngspice", "-b", "deck.sp"], folder, environment,
                        stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        code = reap(process, folder, count_transients(deck.splitlines()))
    try:
        text = (folder / "ngspice.log").read_bytes().decode()
    except UnicodeDecodeError as error:
        raise SimulationError(f"{folder}: unreadable ngspice output at byte {error.start}") from None
    if code != 0:
        errors = [line.strip() for line in text.splitlines() if error_line(line)]
        first = f" ({errors[0]})" if errors else ""
        raise SimulationError(f"{folder}: ngspice ended with {code}{first}")
    return parse(text, folder)


class Session:
    """One ngspice process in pipe mode that holds a deck's circuit and takes commands.

    Every answer ends with an echoed marker, so that a reply is read in whole
    lines up to the marker with no time-out. A process that ends early, an
    error line or a line that can't be decoded fails the session."""

    def __init__(self, folder, deck, setup=()):
        self.folder = Path(folder)
        environment = prepare(self.folder, deck)
        self.log = open(self.folder / "ngspice.log", "wb")
        self.process = start(["ngspice", "-p", "deck.sp"], self.folder, environment,
                             stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.answers = 0
        self.transients = 0
        self.closed = False
        try:
            self.send(list(setup))
        except BaseException:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close(kill=kind is not None)

    def send(self, commands):
        """Run commands in turn; the text they printed, checked for errors."""
        if self.closed:
            raise SimulationError(f"{self.folder}: the ngspice session is closed")
        self.answers += 1
        marker = f"END OF ANSWER {self.answers}"
        self.transients += count_transients(commands)
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in [*commands, f"echo {marker}"])
                                     .encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            self.fail("ended before it took the commands")
        lines = []
        while True:
            raw = self.process.stdout.readline()
            self.log.write(raw)
            if not raw.endswith(b"\n"):
                self.fail(f"ended before answering ({raw.decode(errors='replace').strip()!r} last)")
            try:
                line = PROMPT.sub("", raw.decode().strip())
            except UnicodeDecodeError:
                self.fail(f"unreadable line {raw!r}")
            if line == marker:
                return "\n".join(lines)
            bound = BOUND.search(line)
            if bound:
                self.fail(f"transient reached its bound of {bound[1]} time points")
            if error_line(line):
                self.fail(line)
            lines.append(line)

    def fail(self, reason):
        self.close(kill=True)
        raise SimulationError(f"{self.folder}: ngspice {reason}")

    def close(self, kill=False):
        """End the process (stdin closed, or killed after a failure) and book its cost."""
        if self.closed:
            return
        self.closed = True
        if kill:
            # Popen.kill would poll and so reap the process, which loses its rusage
            os.kill(self.process.pid, signal.SIGKILL)
        try:
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.log.write(self.process.stdout.read())
        self.log.close()
        self.process.stdout.close()
        code = reap(self.process, self.folder, self.transients)
        if code != 0 and not kill:
            raise SimulationError(f"{self.folder}: ngspice session ended with {code}")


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
