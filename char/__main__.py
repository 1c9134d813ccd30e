# ----------------------------------------------------------------------------
#  __main__.py    characterise cells and write Liberty
# ----------------------------------------------------------------------------

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pcells import layers

from . import config, liberty, logic, measure, spice

ROOT = config.ROOT


def area(name, gds_folder):
    import klayout.db as db
    path = Path(gds_folder) / f"{name}.gds"
    if not path.is_file():
        raise config.ConfigError(f"{path}: no GDS, so no area")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    index = layout.find_layer(*layers.DRAWING["prBoundary"])
    if cell is None or index is None or cell.shapes(index).is_empty():
        raise config.ConfigError(f"{path}: no prBoundary in {name}")
    box = cell.dbbox_per_layer(index)
    return round(box.width() * box.height(), 4)


def jobs_for(spec, corner, netlist, run_folder):
    ports = spice.subckt_ports(netlist, spec.name)
    missing = [pin for pin in spec.inputs + spec.outputs + list(config.SUPPLIES) if pin not in ports]
    if missing:
        raise config.ConfigError(f"{netlist}: {spec.name} lacks ports {missing}")
    jobs = [("leakage", None, run_folder / "leakage",
             measure.leakage_deck(spec.name, ports, netlist, corner, spec.inputs))]
    for output in spec.outputs:
        for arc in logic.arcs(spec.inputs, output, spec.functions[output]):
            tag = f"{arc.related}_{arc.output}" + "".join(f"_{p}{v}" for p, v in arc.side)
            jobs.append(("arc", arc, run_folder / tag,
                         measure.arc_deck(spec.name, ports, netlist, corner, arc,
                                          config.SLEWS, config.LOADS)))
    return jobs


def characterise(names, corners, extracted, gds, out, workers, runs_root):
    slews = config.check_index(config.SLEWS, "slew")
    loads = config.check_index(config.LOADS, "load")
    specs = [config.cell(name) for name in names]
    areas = {spec.name: area(spec.name, gds) for spec in specs}
    planned = []
    for corner in corners:
        for spec in specs:
            netlist = Path(extracted) / f"{spec.name}.spice"
            if not netlist.is_file():
                raise spice.SimulationError(f"{netlist}: no extracted netlist (run signoff extract)")
            folder = Path(runs_root) / corner.name / spec.name
            for kind, arc, job_folder, deck in jobs_for(spec, corner, netlist.resolve(), folder):
                planned.append((corner, spec, kind, arc, job_folder, deck))

    started = time.time()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: spice.run(job[4], job[5]), planned))

    counts = {}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        cells = []
        for spec in specs:
            mine = [(job, rows) for job, rows in zip(planned, results)
                    if job[0] is corner and job[1] is spec]
            leakage_rows = [rows for job, rows in mine if job[2] == "leakage"][0]
            leakage = measure.leakage_states(leakage_rows, corner, spec.inputs)
            mean_leakage = sum(power for _, power in leakage) / len(leakage)
            tables = [measure.arc_tables(rows, job[3], corner, slews, loads, mean_leakage)
                      for job, rows in mine if job[2] == "arc"]
            cells.append((spec, areas[spec.name], leakage, tables))
            runs, transients, points = counts.get(corner.name, (0, 0, 0))
            counts[corner.name] = (
                runs + len(mine),
                transients + sum(len(slews) * len(loads) for job, _ in mine if job[2] == "arc"),
                points + sum(len(logic.states(spec.inputs)) for job, _ in mine if job[2] == "leakage"))
        path = out / Path(corner.lib).name
        path.write_text(liberty.library(corner, slews, loads, cells))
        print(f"char: wrote {path}")
    for name, (runs, transients, points) in counts.items():
        print(f"char: {name}: {runs} ngspice runs, {transients} transients, {points} operating points")
    print(f"char: {len(planned)} ngspice runs on {workers} workers in {time.time() - started:.0f} s")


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
