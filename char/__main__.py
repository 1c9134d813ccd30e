# ----------------------------------------------------------------------------
#  __main__.py    characterise cells and write Liberty
# ----------------------------------------------------------------------------

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


from . import config, liberty, logic, measure, sequential, spice
from .arcs import arc_jobs, drivers_of, ports_of, run_arcs

ROOT = config.ROOT


def area(name, gds_folder):
    from pcells import gdsfile
    path = Path(gds_folder) / f"{name}.gds"
    layout = gdsfile.read_gds(path, config.ConfigError)
    cell = layout.cell(name)
    if cell is None:
        raise config.ConfigError(f"{path}: no cell {name}")
    try:
        box = gdsfile.boundary(layout, cell, config.ConfigError).to_dtype(layout.dbu)
    except config.ConfigError as error:
        raise config.ConfigError(f"{path}: {error}") from None
    return round(box.width() * box.height(), 4)


def characterise(names, corners, extracted, gds, out, workers, runs_root):
    slews = config.check_index(config.SLEWS, "slew")
    loads = config.check_index(config.LOADS, "load")
    specs = [config.cell(name) for name in names]
    areas = {spec.name: area(spec.name, gds) for spec in specs}
    jobs, leakage_jobs, flops, still_jobs = [], [], [], []
    for corner in corners:
        for spec in specs:
            netlist = Path(extracted) / f"{spec.name}.spice"
            if not netlist.is_file():
                raise spice.SimulationError(f"{netlist}: no extracted netlist (run signoff extract)")
            netlist = netlist.resolve()
            folder = Path(runs_root) / corner.name / spec.name
            ports = ports_of(spec, netlist)
            if spec.kind == "flip_flop":
                flop = FlopJobs(corner, spec, sequential.flip_flop(spec), ports, netlist, folder)
                flops.append(flop)
                jobs += flop.arcs
                for index in range(len(sequential.leakage_states(flop.ff, spec.inputs))):
                    leakage_jobs.append((corner, spec, folder / f"leakage_{index}", flop.leakage_deck(index)))
                continue
            leakage_jobs.append((corner, spec, folder / "leakage",
                                 measure.leakage_deck(spec.name, ports, netlist, corner, spec.inputs)))
            drivers = drivers_of(spec, extracted)
            jobs += arc_jobs(spec, corner, netlist, ports, folder, drivers)
            for edge in measure.still_edges(spec.inputs, spec.functions):
                still_jobs.append((corner, spec, edge, folder / edge.tag,
                                   measure.still_deck(spec.name, ports, netlist, corner, edge, spec.outputs,
                                                      slews, drivers)))

    started = time.time()
    booked = len(spice.costs())
    with ThreadPoolExecutor(max_workers=workers) as pool:
        # the constraint searches are long chains of short runs, so they start first
        searches = [flop.submit(pool) for flop in flops]
        pin_runs = [pool.submit(spice.run, flop.folder / "pins", flop.pin_deck(slews)) for flop in flops]
        leakage_rows = list(pool.map(lambda job: spice.run(job[2], job[3]), leakage_jobs))
        still_rows = list(pool.map(lambda job: spice.run(job[3], job[4]), still_jobs))
        run_arcs(jobs, slews, loads, pool)
        for flop, search, pins in zip(flops, searches, pin_runs):
            flop.constraints = [table.result() for table in search]
            flop.pin_rows = pins.result()

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        cells, still = [], {}
        for spec in specs:
            found = [rows for job, rows in zip(leakage_jobs, leakage_rows)
                     if job[0] is corner and job[1] is spec]
            if spec.kind == "flip_flop":
                flop = [flop for flop in flops if flop.corner is corner and flop.spec is spec][0]
                cells.append(flop.result(areas[spec.name], found, slews, loads))
                continue
            leakage = measure.leakage_states(found[0], corner, spec.inputs)
            mean_leakage = sum(power for _, power in leakage) / len(leakage)
            tables = [measure.arc_tables(job.points, job.arc, corner, slews, loads, mean_leakage)
                      for job in jobs if job.corner is corner and job.spec is spec]
            still[spec.name] = [measure.still_energy(rows, job[3], job[2], spec.outputs, corner, slews,
                                                     mean_leakage)
                                for job, rows in zip(still_jobs, still_rows)
                                if job[0] is corner and job[1] is spec]
            cells.append((spec, areas[spec.name], leakage, tables))
        path = out / Path(corner.lib).name
        path.write_text(liberty.library(corner, slews, loads, cells, still))
        print(f"char: wrote {path}")

    spent = spice.costs()[booked:]
    for corner in corners:
        for spec in specs:
            folder = Path(runs_root) / corner.name / spec.name
            print(f"char: {corner.name} {spec.name}: "
                  f"{cost_text([cost for cost in spent if cost.folder.is_relative_to(folder)])}")
    print(f"char: total: {cost_text(spent)} on {workers} workers in {time.time() - started:.0f} s")


def cost_text(costs):
    processes = sum(cost.processes for cost in costs)
    transients = sum(cost.transients for cost in costs)
    cpu = sum(cost.cpu for cost in costs)
    return f"{processes} ngspice processes, {transients} transients, {cpu:.1f} CPU s"


class FlopJobs:
    """Every run of one flip-flop at one corner."""

    def __init__(self, corner, spec, ff, ports, netlist, folder):
        self.corner, self.spec, self.ff = corner, spec, ff
        self.ports, self.netlist, self.folder = ports, netlist, folder
        self.arcs = [sequential.SequentialArcJob(corner, spec, ff, related, ports, netlist, folder / related)
                     for related in (ff.clock, ff.reset)]
        self.constraints = []
        self.pin_rows = None

    def leakage_deck(self, index):
        return sequential.leakage_deck(self.spec.name, self.ports, self.netlist, self.corner, self.ff,
                                       self.spec.inputs, index)

    def pin_deck(self, slews):
        return sequential.pin_deck(self.spec.name, self.ports, self.netlist, self.corner, self.ff, slews)

    def submit(self, pool):
        """Every constraint table as a chain of its own in the pool; their futures."""
        return [pool.submit(sequential.constraint_table, self.spec.name, self.ports, self.netlist,
                            self.corner, self.ff, kind, role, edge,
                            self.folder / "constraints" / f"{kind}_{role}_{edge}")
                for kind, role, edge in sequential.CONSTRAINTS]

    def result(self, area, leakage_rows, slews, loads):
        leakage = sequential.leakage_from([row for rows in leakage_rows for row in rows], self.corner,
                                          self.ff, self.spec.inputs)
        mean_leakage = sequential.mean(power for _, power in leakage)
        pins = sequential.pin_energy(self.pin_rows, self.folder / "pins", self.corner, self.ff, slews,
                                     mean_leakage)
        arcs = [sequential.sequential_tables(job, output, slews, loads, mean_leakage, pins)
                for job in self.arcs for output in (self.ff.state, self.ff.inverse)]
        return (self.spec, area, leakage, (self.ff, arcs, pins, self.constraints))


def main():
    parser = argparse.ArgumentParser(prog="python -m char", description="NLDM Liberty of hvcells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="a Liberty corner (default: all)")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--runs", default=str(ROOT / "build" / "char"))
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()
    try:
        corners = config.corners()
        if args.corner:
            unknown = set(args.corner) - {corner.name for corner in corners}
            if unknown:
                raise config.ConfigError(f"no Liberty corner named {sorted(unknown)}")
            corners = [corner for corner in corners if corner.name in args.corner]
        characterise(args.cells, corners, args.extracted, args.gds, args.out,
                     max(1, args.workers), args.runs)
    except (config.ConfigError, spice.SimulationError, logic.FunctionError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
