# ----------------------------------------------------------------------------
#  arcs.py    arc jobs and their ngspice runs
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

from . import config, logic, measure, spice


@dataclass
class ArcJob:
    corner: object
    spec: object
    arc: object
    ports: list
    netlist: Path
    folder: Path
    drivers: tuple = ()
    points: dict = field(default_factory=dict)
    runs: int = 0

    @property
    def title(self):
        return f"{self.spec.name} {self.arc.related} to {self.arc.output} at {self.corner.name}"

    def deck(self, steps, slews, loads):
        return measure.arc_deck(self.spec.name, self.ports, self.netlist, self.corner, self.arc,
                                slews, loads, steps, self.drivers)

    def read(self, rows, folder, steps, slews, loads):
        return measure.read_points(rows, folder, self.arc, self.corner, slews, loads, steps)


def ports_of(spec, netlist):
    ports = spice.subckt_ports(netlist, spec.name)
    missing = [pin for pin in spec.inputs + spec.outputs + list(config.SUPPLIES) if pin not in ports]
    if missing:
        raise config.ConfigError(f"{netlist}: {spec.name} lacks ports {missing}")
    return ports


def drivers_of(spec, extracted):
    """Drivers of the side inputs that spec names, each from its extracted netlist."""
    drivers = []
    for pin, name in sorted(spec.drivers.items()):
        driver = config.cell(name)
        if len(driver.inputs) != 1 or len(driver.outputs) != 1:
            raise config.ConfigError(f"{spec.name}: driver {name} of {pin} must have one input and one output")
        netlist = Path(extracted) / f"{name}.spice"
        if not netlist.is_file():
            raise spice.SimulationError(f"{netlist}: no extracted netlist of the driver {name}")
        netlist = netlist.resolve()
        output = driver.outputs[0]
        drivers.append(measure.Driver(pin, name, netlist, tuple(ports_of(driver, netlist)),
                                      driver.inputs[0], output, logic.parse(driver.functions[output]),
                                      spec.driver_load))
    return tuple(drivers)


def arc_jobs(spec, corner, netlist, ports, folder, drivers=()):
    jobs = []
    for output in spec.outputs:
        for arc in logic.arcs(spec.inputs, output, spec.functions[output]):
            tag = f"{arc.related}_{arc.output}" + "".join(f"_{p}{v}" for p, v in arc.side)
            jobs.append(ArcJob(corner, spec, arc, ports, netlist, folder / tag, drivers))
    return jobs


def run_arc(job, steps, slews, loads):
    """One ngspice run of the points named in steps; their figures by point."""
    folder = job.folder
    rows = spice.run(folder, job.deck(steps, slews, loads))
    try:
        return job.read(rows, folder, steps, slews, loads)
    except spice.SimulationError as error:
        raise spice.SimulationError(f"{job.title}: {error}") from None


def run_arcs(jobs, slews, loads, pool):
    """Every point of every arc in one run of the arc under the step rule."""
    steps = measure.grid_steps(slews, loads)
    found = list(pool.map(lambda job: run_arc(job, steps, slews, loads), jobs))
    for job, points in zip(jobs, found):
        job.points.update(points)
        job.runs += 1
