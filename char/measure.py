# ----------------------------------------------------------------------------
#  measure.py    arc, leakage and capacitance runs of one cell
# ----------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

from pcells.textfile import read_text

from . import spice
from .config import SUPPLIES
from .logic import condition, evaluate, parse, states

NS = 1e-9
PF = 1e-12

# Each point is one transient: the input rises at T1, holds, then falls.
T1 = 0.1e-9

# Step rule of every arc and pin energy transient. ngspice's truncation
# error control (trtol) places the time points at the edges, and the largest
# step only spaces them where nothing moves. tests/test_step_rule.py holds
# the rule to 1 % of a run at REFERENCE_STEP.
LARGEST_STEP = 200e-12
TRTOL = 0.05
REFERENCE_STEP = 0.25e-12

# Bound of accepted time points of one transient. A flat stretch takes one
# point per largest step, and each source edge, with the output edge that
# follows it, takes a few hundred under the rule, so the bound counts both.
POINTS_PER_STEP = 4
POINTS_PER_EDGE = 1000
SPARE_POINTS = 2000
ARC_EDGES = 2
STILL_EDGES = 4

RESULT_FIELDS = ("time_points", "q_in_rise", "q_in_fall", "e_in_rise", "e_in_fall")
SLEW_LEVELS = (0.2, 0.5, 0.8)


@dataclass
class ArcTables:
    arc: object
    slews: tuple
    loads: tuple
    cell_rise: list = field(default_factory=list)       # [slew][load] in ns
    cell_fall: list = field(default_factory=list)
    rise_transition: list = field(default_factory=list)
    fall_transition: list = field(default_factory=list)
    rise_power: list = field(default_factory=list)      # pJ, output rising
    fall_power: list = field(default_factory=list)
    input_rise_cap: float = 0.0                          # pF
    input_fall_cap: float = 0.0


@dataclass(frozen=True)
class Driver:
    """A one-input cell that holds a side input, with a load on the driven net."""
    pin: str            # side input of the cell under test
    cell: str
    netlist: Path
    ports: tuple
    input: str
    output: str
    function: tuple     # parsed function of output
    load: float         # pF

    def input_level(self, value):
        """Driver input (0 or 1) that puts value on its output."""
        levels = [level for level in (0, 1) if evaluate(self.function, {self.input: level}) == value]
        if not levels:
            raise spice.SimulationError(f"{self.cell} can't drive {self.pin} to {value}")
        return levels[0]


@dataclass
class Edge:
    delay: float        # s, input 50 % to output 50 %
    slew: float         # s, output 20 % to 80 %


@dataclass
class Point:
    """Figures of one (slew, load) transient, edges named by the input's edge."""
    step: float
    time_points: int
    in_rise: Edge
    in_fall: Edge
    q_in_rise: float
    q_in_fall: float
    e_in_rise: float
    e_in_fall: float
    window_rise: float
    window_fall: float


# ============================================================================
#  Timing of a point
# ============================================================================

def ramp_of(slew_ns):
    """Full 0 to 100 % ramp of an input whose 20 % to 80 % slew is given."""
    return slew_ns * NS / 0.6


def hold_time(ramp, load):
    """Settling time after an edge, long enough for the slowest corner."""
    return 2e-9 + 3 * ramp + 60e-12 * load / 1e-15


def schedule(slew_ns, load_pf):
    """(ramp, t2, stop): the falling edge starts at t2 and the run ends at stop."""
    ramp = ramp_of(slew_ns)
    hold = hold_time(ramp, load_pf * PF)
    t2 = T1 + ramp + hold
    return ramp, t2, t2 + ramp + hold


def grid_steps(slews, loads, step=LARGEST_STEP):
    """{(i, j): largest step} of every point of the grid."""
    return {(i, j): step for i in range(len(slews)) for j in range(len(loads))}


def step_option():
    return f".option trtol={TRTOL:g}"


def point_budget(stop, step, edges=0):
    """Accepted time points allowed to one transient before ngspice stops it."""
    return POINTS_PER_STEP * math.ceil(stop / step) + POINTS_PER_EDGE * edges + SPARE_POINTS


# ============================================================================
#  Decks
# ============================================================================

def instance(cell, ports, named, prefix):
    """The cell's instance line: supplies on their rails, named ports, the rest prefixed."""
    nodes = [port.lower() if port in SUPPLIES else named.get(port, prefix + port) for port in ports]
    return f"xdut {' '.join(nodes)} {cell}"


def wave_name(i, j):
    return f"wave_{i}_{j}.data"


def driver_lines(driver, value):
    """A side input held at value through its driving cell, which has its own VDDH."""
    nodes = {driver.input: f"drive_{driver.pin}", driver.output: f"side_{driver.pin}",
             "VDDH": "vddh_drive", "VDD": "vdd", "VSS": "vss"}
    missing = [port for port in driver.ports if port not in nodes]
    if missing:
        raise spice.SimulationError(f"{driver.cell} has ports {missing} that a driver can't tie")
    level = "{vdd}" if driver.input_level(value) else "0"
    return [f"vside_{driver.pin} drive_{driver.pin} 0 {level}",
            f"xdrive_{driver.pin} {' '.join(nodes[port] for port in driver.ports)} {driver.cell}",
            f"cnet_{driver.pin} side_{driver.pin} 0 {driver.load * PF:g}"]


def side_lines(side, drivers):
    """(includes, sources) that hold each side input at its value.

    A side input named in drivers is held through its driving cell, whose
    netlist is included and which has a VDDH of its own, so that its energy
    stays out of the cell's. The others come from ideal sources."""
    drivers = {driver.pin: driver for driver in drivers if driver.pin in side}
    includes = [f'.include "{path}"' for path in sorted({str(driver.netlist) for driver in drivers.values()})]
    if drivers:
        includes.append("vvddh_drive vddh_drive 0 {vdd}")
    sources = []
    for pin, value in side.items():
        if pin in drivers:
            sources += driver_lines(drivers[pin], value)
        else:
            sources.append(f"vside_{pin} side_{pin} 0 {'{vdd}' if value else '0'}")
    return includes, sources


def arc_deck(cell, ports, netlist, corner, arc, slews, loads, steps, drivers=()):
    """One ngspice deck that runs the (slew, load) points of an arc, each at its largest step in steps.

    Side inputs named in drivers are held through their driving cell; the
    others, and the switching input, come from ideal sources."""
    lines = [spice.header(corner, f"arc {arc.related} to {arc.output} of {cell} at {corner.name}"),
             step_option()]
    lines.append(f'.include "{netlist}"')
    side = dict(arc.side)
    includes, sources = side_lines(side, drivers)
    lines += includes
    lines.append(".param slew=1n cload=1f hold=1n")
    lines.append(".param ramp='slew/0.6' t2='{:g}+ramp+hold'".format(T1))
    lines.append(f"vin in 0 pwl(0 0 {T1:g} 0 '{T1:g}+ramp' {{vdd}} 't2' {{vdd}} 't2+ramp' 0)")
    lines += sources
    named = {arc.related: "in", **{pin: f"side_{pin}" for pin in side}}
    lines.append(instance(cell, ports, named, "out_"))
    lines.append(f"cload out_{arc.output} 0 {{cload}}")
    for port in ports:
        if port not in named and port not in SUPPLIES and port != arc.output:
            lines.append(f"cfree_{port} out_{port} 0 1f")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for (i, j), step in sorted(steps.items()):
        ramp, t2, stop = schedule(slews[i], loads[j])
        lines += [
            f"alterparam slew={slews[i] * NS:g}",
            f"alterparam cload={loads[j] * PF:g}",
            f"alterparam hold={t2 - T1 - ramp:g}",
            "reset",
            "delete all",
            f"stop after {point_budget(stop, step, ARC_EDGES)}",
            f"tran {step:g} {stop:g} 0 {step:g}",
            f"wrdata {wave_name(i, j)} v(in) v(out_{arc.output})",
            "let points = length(time)",
            f"meas tran q1 integ i(vin) from={T1:g} to={t2:g}",
            f"meas tran q2 integ i(vin) from={t2:g} to={stop:g}",
            f"meas tran e1 integ i(vvddh) from={T1:g} to={t2:g}",
            f"meas tran e2 integ i(vvddh) from={t2:g} to={stop:g}",
            f"echo RESULT {i} {j} $&points $&q1 $&q2 $&e1 $&e2",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ============================================================================
#  Edges from waveforms
# ============================================================================

def read_columns(path, signals, error=spice.SimulationError):
    """Time and one column per signal of a wrdata file, as lists of floats."""
    path = Path(path)
    text = read_text(path, error, "waveform")
    lines = text.splitlines()
    width = signals + 1
    if not lines or lines[0].split()[:1] != ["time"] or len(lines[0].split()) != width:
        raise error(f"{path}: the heading does not name time and {signals} signals")
    columns = [[] for _ in range(width)]
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise error(f"{path}:{number}: unreadable line {line.strip()!r}") from None
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: needs {width} finite values")
        if columns[0] and values[0] < columns[0][-1]:
            raise error(f"{path}:{number}: time runs backwards")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise error(f"{path}: fewer than two time points")
    return columns


def read_wave(path):
    """Time, input and output columns of a wrdata file."""
    return tuple(read_columns(path, 2))


def crossings(times, values, level, start, end):
    """(time, +1 rising or -1 falling) of each crossing of level within [start, end]."""
    found = []
    for k in range(1, len(times)):
        t0, t1 = times[k - 1], times[k]
        if t1 < start or t0 > end or t1 == t0:
            continue
        below0, below1 = values[k - 1] < level, values[k] < level
        if below0 == below1:
            continue
        at = t0 + (level - values[k - 1]) / (values[k] - values[k - 1]) * (t1 - t0)
        if start <= at <= end:
            found.append((at, 1 if below0 else -1))
    return found


def only_crossing(times, values, level, start, end, sense, what):
    found = crossings(times, values, level, start, end)
    if [direction for _, direction in found] != [sense]:
        edges = ", ".join(f"{'up' if d > 0 else 'down'} at {t / NS:.4f} ns" for t, d in found) or "none"
        raise spice.SimulationError(
            f"{what} must cross {level:.4g} V once {'up' if sense > 0 else 'down'} between "
            f"{start / NS:.4f} and {end / NS:.4f} ns, found {edges}")
    return found[0][0]


def output_edge(wave, vdd, start, end, input_sense, output_sense):
    """Delay and slew of the output edge that follows the input edge starting at start.

    Only the window from the start of the input's own edge to the start of the
    next is read, so an output that moves before the input edge is not taken
    for it, and a second crossing inside the window is an error."""
    times, inputs, outputs = wave
    t_in = only_crossing(times, inputs, vdd / 2, start, end, input_sense, "the input")
    at = {level: only_crossing(times, outputs, level * vdd, start, end, output_sense, "the output")
          for level in SLEW_LEVELS}
    return Edge(at[0.5] - t_in, abs(at[0.8] - at[0.2]))


def point_from(row, wave, corner, step, slew_ns, load_pf, output_sense_on_rise):
    """Point figures from a RESULT row and the point's waveform."""
    values = dict(zip(RESULT_FIELDS, row[2:]))
    _, t2, stop = schedule(slew_ns, load_pf)
    in_rise = output_edge(wave, corner.vdd, T1, t2, 1, output_sense_on_rise)
    in_fall = output_edge(wave, corner.vdd, t2, stop, -1, -output_sense_on_rise)
    return Point(step, int(values["time_points"]), in_rise, in_fall,
                 values["q_in_rise"], values["q_in_fall"], values["e_in_rise"], values["e_in_fall"],
                 t2 - T1, stop - t2)


def read_points(rows, folder, arc, corner, slews, loads, steps):
    """Points of one run, checked against the steps it was asked for."""
    found = {}
    for row in rows:
        if len(row) != 2 + len(RESULT_FIELDS):
            raise spice.SimulationError(f"RESULT row with {len(row)} values, not {2 + len(RESULT_FIELDS)}")
        key = (int(row[0]), int(row[1]))
        if key not in steps or key in found:
            raise spice.SimulationError(f"RESULT row for point {key}, which was not asked for once")
        sense = -1 if arc.sense == "negative_unate" else 1
        wave = read_wave(Path(folder) / wave_name(*key))
        found[key] = point_from(row, wave, corner, steps[key], slews[key[0]], loads[key[1]], sense)
    if set(found) != set(steps):
        raise spice.SimulationError(f"{len(found)} RESULT rows for {len(steps)} points")
    return found


# ============================================================================
#  Tables
# ============================================================================

def arc_tables(points, arc, corner, slews, loads, leakage_w):
    """Turn the points of an arc into delay, slew, power and capacitance tables."""
    expected = {(i, j) for i in range(len(slews)) for j in range(len(loads))}
    if set(points) != expected:
        raise spice.SimulationError(f"{len(points)} points for {len(expected)} grid points")
    inverted = arc.sense == "negative_unate"
    tables = ArcTables(arc, tuple(slews), tuple(loads))
    vdd = corner.vdd
    for i in range(len(slews)):
        rise, fall, rise_t, fall_t, rise_p, fall_p = [], [], [], [], [], []
        for j, load in enumerate(loads):
            p = points[(i, j)]
            for name, value in (("delay", p.in_rise.delay), ("delay", p.in_fall.delay),
                                ("slew", p.in_rise.slew), ("slew", p.in_fall.slew)):
                if value <= 0:
                    raise spice.SimulationError(f"{name} of {value} s at point ({i}, {j})")
            # supply energy in J; the source current is negative when it delivers
            e_rise_edge = -p.e_in_rise * vdd - leakage_w * p.window_rise
            e_fall_edge = -p.e_in_fall * vdd - leakage_w * p.window_fall
            load_energy = load * PF * vdd * vdd
            if inverted:
                out_fall = (p.in_rise, e_rise_edge)
                out_rise = (p.in_fall, e_fall_edge - load_energy)
            else:
                out_rise = (p.in_rise, e_rise_edge - load_energy)
                out_fall = (p.in_fall, e_fall_edge)
            rise.append(out_rise[0].delay / NS)
            rise_t.append(out_rise[0].slew / NS)
            rise_p.append(out_rise[1] / PF)
            fall.append(out_fall[0].delay / NS)
            fall_t.append(out_fall[0].slew / NS)
            fall_p.append(out_fall[1] / PF)
        tables.cell_rise.append(rise)
        tables.cell_fall.append(fall)
        tables.rise_transition.append(rise_t)
        tables.fall_transition.append(fall_t)
        tables.rise_power.append(rise_p)
        tables.fall_power.append(fall_p)

    # input charge over the swing, at the middle of the grid
    middle = points[(len(slews) // 2, len(loads) // 2)]
    tables.input_rise_cap = -middle.q_in_rise / vdd / PF
    tables.input_fall_cap = middle.q_in_fall / vdd / PF
    return tables


# ============================================================================
#  Leakage
# ============================================================================

def leakage_deck(cell, ports, netlist, corner, inputs):
    """Operating point of every input state; supply currents per state."""
    lines = [spice.header(corner, f"leakage of {cell} at {corner.name}")]
    lines.append(f'.include "{netlist}"')
    for pin in inputs:
        lines.append(f"vpin_{pin} pin_{pin} 0 0")
    lines.append(instance(cell, ports, {}, "pin_"))
    lines.append(".control")
    for index, state in enumerate(states(inputs)):
        for pin, value in state.items():
            lines.append(f"alter vpin_{pin} dc={corner.vdd if value else 0:g}")
        lines += ["op", "let ih = i(vvddh)", "let ic = i(vvdd)",
                  f"echo RESULT {index} $&ih $&ic", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_states(rows, corner, inputs):
    """(condition, leakage in W) of every state."""
    vectors = states(inputs)
    if len(rows) != len(vectors):
        raise spice.SimulationError(f"{len(rows)} leakage rows for {len(vectors)} states")
    found = []
    for row, state in zip(rows, vectors):
        if len(row) != 3:
            raise spice.SimulationError(f"leakage row {row} needs three values")
        power = -(row[1] * corner.vdd + row[2] * corner.vdd_core)
        found.append((condition(state), power))
    return found


# ============================================================================
#  Input edges that move no output
# ============================================================================

@dataclass(frozen=True)
class StillEdge:
    """An input and a state of the other inputs in which its edges move no output."""
    related: str
    side: tuple             # ((pin, value), ...)

    @property
    def when(self):
        return " & ".join(pin if value else f"!{pin}" for pin, value in self.side)

    @property
    def tag(self):
        return f"still_{self.related}" + "".join(f"_{pin}{value}" for pin, value in self.side)


@dataclass
class StillEnergy:
    """Energy (pJ) of an input's rise and fall by slew, in one side state."""
    edge: StillEdge
    slews: tuple
    rise_power: list
    fall_power: list


def still_edges(inputs, functions):
    """Every input and side state in which no output follows the input."""
    trees = [parse(function) for function in functions.values()]
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            if all(evaluate(tree, {**side, pin: 0}) == evaluate(tree, {**side, pin: 1}) for tree in trees):
                found.append(StillEdge(pin, tuple(sorted(side.items()))))
    return found


def still_name(i, output):
    return f"still_{i}_{output}.data"


def still_schedule(slew_ns):
    """(ramp, rise, fall, stop): the measured rise starts at rise and the fall at fall.

    A first rise and fall come before them, because a node that the side
    state leaves floating starts from its operating point only in the first
    cycle (at tt the first rise of hv_andxor3_1's A with B and C low draws
    0.011 pJ more than the next)."""
    ramp, t2, _ = schedule(slew_ns, 0.0)
    period = t2 - T1
    return ramp, T1 + 2 * period, T1 + 3 * period, T1 + 4 * period


def still_deck(cell, ports, netlist, corner, edge, outputs, slews, drivers=()):
    """The input rises and falls once per slew with its side state held; no output may move.

    Every output carries 1 fF, and side inputs named in drivers are held
    through their driving cell, as in an arc run."""
    lines = [spice.header(corner, f"input {edge.related} of {cell} moving no output at {corner.name}"),
             step_option(), f'.include "{netlist}"']
    side = dict(edge.side)
    includes, sources = side_lines(side, drivers)
    lines += includes
    lines.append(".param slew=1n hold=1n")
    lines.append(".param ramp='slew/0.6' period='ramp+hold'")
    lines.append("vin in 0 pwl(0 0 " + " ".join(
        f"'{T1:g}+{n}*period' {level} '{T1:g}+{n}*period+ramp' {rail}"
        for n, (level, rail) in enumerate([("0", "{vdd}"), ("{vdd}", "0")] * 2)) + ")")
    lines += sources
    named = {edge.related: "in", **{pin: f"side_{pin}" for pin in side}}
    lines.append(instance(cell, ports, named, "out_"))
    for port in outputs:
        lines.append(f"cfree_{port} out_{port} 0 1f")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for i, slew in enumerate(slews):
        ramp, rise, fall, stop = still_schedule(slew)
        lines += [f"alterparam slew={slew * NS:g}", f"alterparam hold={fall - rise - ramp:g}",
                  "reset", "delete all", f"stop after {point_budget(stop, LARGEST_STEP, STILL_EDGES)}",
                  f"tran {LARGEST_STEP:g} {stop:g} 0 {LARGEST_STEP:g}"]
        lines += [f"wrdata {still_name(i, port)} v(in) v(out_{port})" for port in outputs]
        lines += [f"meas tran energy_rise integ i(vvddh) from={rise:g} to={fall:g}",
                  f"meas tran energy_fall integ i(vvddh) from={fall:g} to={stop:g}",
                  f"echo RESULT {i} $&energy_rise $&energy_fall", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def still_energy(rows, folder, edge, outputs, corner, slews, leakage_w):
    """Rise and fall energy by slew, after checking that no output crossed half the supply."""
    if len(rows) != len(slews):
        raise spice.SimulationError(f"{folder}: {len(rows)} rows for {len(slews)} slews")
    vdd = corner.vdd
    rise, fall = [], []
    for i, row in enumerate(rows):
        if len(row) != 3 or int(row[0]) != i:
            raise spice.SimulationError(f"{folder}: row {row} does not fit slew {i}")
        _, start, middle, stop = still_schedule(slews[i])
        for port in outputs:
            times, inputs, volts = read_wave(Path(folder) / still_name(i, port))
            only_crossing(times, inputs, vdd / 2, start, middle, 1, "the input")
            only_crossing(times, inputs, vdd / 2, middle, stop, -1, "the input")
            if crossings(times, volts, vdd / 2, 0.0, times[-1]):
                raise spice.SimulationError(f"{folder}: {port} moves although {edge.when} holds it")
        rise.append((-row[1] * vdd - leakage_w * (middle - start)) / PF)
        fall.append((-row[2] * vdd - leakage_w * (stop - middle)) / PF)
    return StillEnergy(edge, tuple(slews), rise, fall)
