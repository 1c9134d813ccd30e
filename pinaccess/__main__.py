# ----------------------------------------------------------------------------
#  __main__.py    run the pin-access check and write its report
# ----------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from .check import PinAccessError, macros, read_round, report, tally, failures

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = Path(__file__).resolve().with_name("pin_access.tcl")
SITE_LEF = ROOT / "lef" / "hvcells_site.lef"


def tech_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PinAccessError("PDK_ROOT is not set (it must name the folder that holds ihp-sg13g2)")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    if not path.is_file():
        raise PinAccessError(f"{path}: no technology LEF")
    return path


def run_round(lef, technology, folder, number, left_off):
    """One openroad run of pin_access.tcl; its Round as the log tells it."""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise PinAccessError("openroad is not on PATH")
    log = folder / f"round_{number}.log"
    environment = dict(os.environ, PINACCESS_TECH_LEF=str(technology), PINACCESS_LEF=str(lef),
                       PINACCESS_SITE_LEF=str(SITE_LEF),
                       PINACCESS_LEAVE_OFF=" ".join(f"{name}/{pin}" for name, pin in left_off))
    with open(log, "w") as handle:
        try:
            done = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder,
                                  env=environment, stdin=subprocess.DEVNULL, stdout=handle,
                                  stderr=subprocess.STDOUT)
        except OSError as error:
            raise PinAccessError(f"openroad can't be started ({error})") from None
    return read_round(log.read_text(errors="replace"), done.returncode, log)


def run_rounds(lef, technology, folder):
    """Rounds of pin_access until one runs to its end.

    The router stops at the first pin of each instance that has no access
    point, so each next round leaves the named pins off their nets to reach
    the pins behind them. A round can only stop by naming a pin it checks,
    so the rounds are bounded by the pins of the largest cell."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("round_*.log"):
        old.unlink()
    rounds = [run_round(lef, technology, folder, 1, [])]
    instances = rounds[0].instances
    limit = 1 + max((sum(1 for name, _ in rounds[0].pins if name == instance) for instance in instances),
                    default=0)
    left_off = []
    while rounds[-1].stopped:
        if len(rounds) >= limit:
            raise PinAccessError(f"pin_access still stops after {len(rounds)} rounds")
        left_off += rounds[-1].blocked
        run = run_round(lef, technology, folder, len(rounds) + 1, left_off)
        if run.instances != instances or sorted(run.left_off) != sorted(left_off):
            raise PinAccessError(f"round {len(rounds) + 1} placed another design than round 1")
        rounds.append(run)
    return rounds


def main():
    parser = argparse.ArgumentParser(prog="python -m pinaccess",
                                     description="pin access of every cell of a LEF in each row orientation")
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef" / "hvcells.lef"))
    parser.add_argument("--runs", default=str(ROOT / "build" / "pinaccess"))
    parser.add_argument("--report", default=str(ROOT / "build" / "reports" / "pin_access.txt"))
    args = parser.parse_args()

    lef = Path(args.lef).resolve()
    out = Path(args.report)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    try:
        cells = macros(lef)
        result = tally(run_rounds(lef, tech_lef(), Path(args.runs).resolve()), cells)
    except PinAccessError as error:
        out.write_text(f"pin access of {lef} not proven: {error}\n")
        print(f"pinaccess: {error}", file=sys.stderr)
        print("pinaccess: FAIL, the check could not run to its end", file=sys.stderr)
        return 1

    text = report(result, args.lef)
    out.write_text(text)
    print(text, end="")
    if result.failures:
        for line in failures(result):
            print(f"pinaccess: {line}", file=sys.stderr)
        print(f"pinaccess: FAIL, {result.failures} of {result.total} pins without access", file=sys.stderr)
        return 1
    print(f"pinaccess: PASS, all {result.total} pins have access")
    return 0


if __name__ == "__main__":
    sys.exit(main())
