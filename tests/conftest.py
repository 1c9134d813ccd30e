# ----------------------------------------------------------------------------
#  conftest.py    kit path, import path and the template spec
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

CELLS = tomllib.loads((ROOT / "signoff" / "hvcells.toml").read_text())["library"]["cells"]

from pcells import template as tpl         # noqa: E402


def pytest_addoption(parser):
    parser.addoption("--pending", default=str(ROOT / "signoff" / "pending"),
                     help="pending list whose misses:case rows must still fail (default: signoff/pending)")


def pytest_sessionstart(session):
    if not os.environ.get("PDK_ROOT"):
        pytest.exit("PDK_ROOT is not set. Set it to the folder that holds ihp-sg13g2.",
                    returncode=pytest.ExitCode.USAGE_ERROR)


# ============================================================================
#  Listed misses
# ============================================================================

MISS = "misses:case:"


def listed_misses(path=ROOT / "signoff" / "pending"):
    """{test node id under tests/: reason} of the misses:case rows of the pending list."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split(None, 1)
        if not words or not words[0].startswith(MISS):
            continue
        name = words[0][len(MISS):]
        if "::" not in name or len(words) < 2:
            raise ValueError(f"{path}:{number}: a misses:case row needs FILE::TEST and a reason")
        if name in found:
            raise ValueError(f"{path}:{number}: {name} is listed twice")
        found[name] = words[1].strip()
    return found


def pytest_collection_modifyitems(config, items):
    """A listed miss runs and must still fail on an assertion; once it passes, its row must go.

    Any other exception means the case could not run, so it is a failure."""
    path = config.getoption("pending")
    try:
        misses = listed_misses(path)
    except (OSError, ValueError) as error:
        raise pytest.UsageError(f"can't read the listed misses: {error}") from None
    collected = {item.nodeid.removeprefix("tests/"): item for item in items}
    files = {name.split("::")[0] for name in collected}
    for name, reason in misses.items():
        if name in collected:
            collected[name].add_marker(pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason))
        elif name.split("::")[0] in files:
            raise pytest.UsageError(f"{path} lists {MISS}{name}, which is no test")


@pytest.fixture(scope="session")
def template():
    return tpl.load()


def corner(name):
    """A Liberty corner of signoff/hvcells.limits.toml, as char reads it."""
    from char import config
    found = [one for one in config.corners() if one.name == name]
    if len(found) != 1:
        pytest.fail(f"no single Liberty corner {name}")
    return found[0]


def run_tt_bench(folder, name, figures):
    """A bench of benches/ on the extracted inverters at tt; its named figures."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    netlists = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("hv_inv_1", "sg13g2_inv_1")]
    for netlist in netlists:
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing; run make extract")
    body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    deck = "\n".join([
        f"* {name} bench with the typical models",
        f".lib {models / 'models' / 'cornerMOShv.lib'} mos_tt",
        f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_tt",
        ".temp 25",
        ".param vdd=3.3 vdd_core=1.2",
        *(f'.include "{netlist}"' for netlist in netlists),
        body])
    return run_ngspice(folder, deck, figures)


def ngspice_output(folder, deck):
    """One batch run of a deck beside the kit's .spiceinit; what it prints."""
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / "deck.sp").write_text(deck)
    shutil.copyfile(init, folder / ".spiceinit")

    # ngspice takes two OpenMP threads unless told, whatever OMP_NUM_THREADS says
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")

    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    if done.returncode != 0:
        pytest.fail(f"ngspice stopped with {done.returncode}\n{done.stdout}{done.stderr}")
    return done.stdout


def run_ngspice(folder, deck, figures):
    """One batch run of a deck beside the kit's .spiceinit; the named figures it prints."""
    output = ngspice_output(folder, deck)
    found = dict(re.findall(rf"^({'|'.join(figures)})\s*=\s*(\S+)", output, re.M))
    if set(found) != set(figures):
        pytest.fail(f"ngspice printed no {sorted(set(figures) - set(found))}\n{output}")
    return {figure: float(value) for figure, value in found.items()}
