# ----------------------------------------------------------------------------
#  study.py    step rule against a fine-step reference
# ----------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import arcs, config, logic, measure, sequential, spice

ROOT = config.ROOT

CORNERS = ("tt", "wcs")
GRID = ((0.02, 0.002), (2.0, 0.2))          # (slew ns, load pF): fastest and slowest
LIMIT = 0.01                                # largest relative error of a delay or slew

# Arcs of the study: (cell, related pin, output, side state)
ARCS = (
    ("hv_inv_1", "A", "Y", ()),
    ("hv_andxor3_1", "A", "X", (("B", 1), ("C", 0))),
    ("hv_dfrbp_1", "CLK", None, ()),
)

STEPS = {"reference": measure.REFERENCE_STEP, "rule": measure.LARGEST_STEP}


@dataclass
class Run:
    """Edges of one transient, by output pin and edge, with its cost."""
    edges: dict             # (output, "rise" or "fall"): measure.Edge
    points: int
    cpu: float              # s of ngspice


@dataclass
class Row:
    cell: str
    arc: str
    corner: str
    slew: float             # ns
    load: float             # pF
    edge: str
    reference: measure.Edge
    rule: measure.Edge
    reference_cpu: float
    rule_cpu: float

    @property
    def delay_error(self):
        return relative_error(self.reference.delay, self.rule.delay)

    @property
    def slew_error(self):
        return relative_error(self.reference.slew, self.rule.slew)


def relative_error(reference, value):
    if not reference > 0 or not value > 0:
        raise spice.SimulationError(f"a delay or slew of {reference} s against {value} s is no figure")
    return (value - reference) / reference


# ============================================================================
#  Runs
# ============================================================================

def arc_job(cell, related, output, side, corner, extracted, folder):
    spec = config.cell(cell)
    netlist = Path(extracted) / f"{cell}.spice"
    if not netlist.is_file():
        raise spice.SimulationError(f"{netlist}: no extracted netlist")
    netlist = netlist.resolve()
    ports = arcs.ports_of(spec, netlist)
    if spec.kind == "flip_flop":
        ff = sequential.flip_flop(spec)
        return sequential.SequentialArcJob(corner, spec, ff, related, ports, netlist, folder)
    found = [arc for arc in logic.arcs(spec.inputs, output, spec.functions[output])
             if arc.related == related and arc.side == side]
    if len(found) != 1:
        raise config.ConfigError(f"{cell} has no single arc {related} to {output} at {side}")
    return arcs.ArcJob(corner, spec, found[0], ports, netlist, folder, arcs.drivers_of(spec, extracted))


def output_edges(job, point, twin):
    """(output, edge) of each figure of a point, named by the output's own edge."""
    if isinstance(job, sequential.SequentialArcJob):
        ff = job.ff
        return {(ff.state, "rise"): point.in_rise, (ff.state, "fall"): point.in_fall,
                (ff.inverse, "fall"): twin.in_rise, (ff.inverse, "rise"): twin.in_fall}
    rising, falling = ("fall", "rise") if job.arc.sense == "negative_unate" else ("rise", "fall")
    return {(job.arc.output, rising): point.in_rise, (job.arc.output, falling): point.in_fall}


def transient(case, corner_name, point, step, extracted, folder):
    """One run of an arc of the study at one grid point and largest step."""
    cell, related, output, side = case
    corner = [one for one in config.corners() if one.name == corner_name][0]
    job = arc_job(cell, related, output, side, corner, extracted, folder)
    booked = len(spice.costs())
    points = arcs.run_arc(job, {(0, 0): step}, (point[0],), (point[1],))
    cpu = sum(cost.cpu for cost in spice.costs()[booked:])
    twin = getattr(job, "twin", {}).get((0, 0))
    return Run(output_edges(job, points[(0, 0)], twin), points[(0, 0)].time_points, cpu)


def run_one(task):
    """One run in a worker process of its own, whose cost ledger holds this run alone."""
    case, corner_name, point, kind, extracted, folder = task
    return transient(case, corner_name, point, STEPS[kind], extracted, folder)


def tasks(extracted, runs, corners=CORNERS, grid=GRID):
    if not corners or not grid or not set(corners) <= set(CORNERS) or not set(grid) <= set(GRID):
        raise config.ConfigError(f"corners {corners} at points {grid} are not a part of the study")
    found = []
    for case in ARCS:
        for corner in corners:
            for point in grid:
                for kind in STEPS:
                    folder = Path(runs) / corner / case[0] / f"{point[0]:g}ns_{point[1]:g}pF" / kind
                    found.append((case, corner, point, kind, str(extracted), str(folder)))
    return found


def study(extracted, runs, workers, corners=CORNERS, grid=GRID):
    """Rows of the study: each edge of each arc at the given corners and grid points."""
    work = tasks(extracted, runs, corners, grid)

    # the references are the long runs, so they start first
    order = sorted(range(len(work)), key=lambda n: work[n][3] != "reference")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        done = dict(zip(order, pool.map(run_one, [work[n] for n in order])))
    found = {task[:4]: done[n] for n, task in enumerate(work)}

    rows = []
    for case in ARCS:
        cell, related, output, _ = case
        for corner in corners:
            for point in grid:
                reference, rule = found[(case, corner, point, "reference")], found[(case, corner, point, "rule")]
                if set(reference.edges) != set(rule.edges):
                    raise spice.SimulationError(f"{cell} at {corner}: the runs measure different edges")
                for (pin, edge), figures in sorted(reference.edges.items()):
                    rows.append(Row(cell, f"{related} to {pin}", corner, point[0], point[1], f"{pin} {edge}",
                                    figures, rule.edges[(pin, edge)], reference.cpu, rule.cpu))
    return rows


def misses(rows, limit=LIMIT):
    """Rows whose delay or slew differs from the reference by more than limit."""
    if not rows:
        raise spice.SimulationError("no rows to judge")
    return [row for row in rows if abs(row.delay_error) > limit or abs(row.slew_error) > limit]


def worst(rows):
    """The row of the largest delay or slew error."""
    if not rows:
        raise spice.SimulationError("no rows to judge")
    return max(rows, key=lambda row: max(abs(row.delay_error), abs(row.slew_error)))


# ============================================================================
#  Table
# ============================================================================

def table(rows):
    heading = (f"{'cell':<13} {'arc':<10} {'corner':<6} {'slew ns':>7} {'load pF':>7} {'edge':<8} "
               f"{'delay ref ps':>12} {'rule ps':>9} {'err %':>7} "
               f"{'slew ref ps':>11} {'rule ps':>9} {'err %':>7} {'cpu ref s':>9} {'rule s':>7}")
    lines = [heading, "-" * len(heading)]
    for row in rows:
        lines.append(
            f"{row.cell:<13} {row.arc:<10} {row.corner:<6} {row.slew:>7g} {row.load:>7g} {row.edge:<8} "
            f"{row.reference.delay * 1e12:>12.2f} {row.rule.delay * 1e12:>9.2f} {100 * row.delay_error:>+7.3f} "
            f"{row.reference.slew * 1e12:>11.2f} {row.rule.slew * 1e12:>9.2f} {100 * row.slew_error:>+7.3f} "
            f"{row.reference_cpu:>9.1f} {row.rule_cpu:>7.2f}")
    runs = {(row.cell, row.corner, row.slew, row.load): (row.reference_cpu, row.rule_cpu) for row in rows}
    reference_cpu = sum(cpu for cpu, _ in runs.values())
    rule_cpu = sum(cpu for _, cpu in runs.values())
    top = worst(rows)
    lines += ["", f"rule: largest step {measure.LARGEST_STEP * 1e12:g} ps, trtol {measure.TRTOL:g}; "
              f"reference: largest step {measure.REFERENCE_STEP * 1e12:g} ps",
              f"largest error {100 * max(abs(top.delay_error), abs(top.slew_error)):.3f} % "
              f"({top.cell} {top.edge} at {top.corner}, {top.slew:g} ns, {top.load:g} pF)",
              f"ngspice CPU: {reference_cpu:.1f} s for the references, {rule_cpu:.1f} s for the rule "
              f"({len(runs)} runs each)"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(prog="python -m char.study",
                                     description="step rule of char against a fine-step reference")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--runs", default=str(ROOT / "build" / "study"))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    try:
        rows = study(args.extracted, args.runs, max(1, args.workers))
    except (config.ConfigError, spice.SimulationError, logic.FunctionError) as error:
        print(f"char.study: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    failed = misses(rows)
    if failed:
        print(f"char.study: {len(failed)} rows differ by more than {100 * LIMIT:g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
