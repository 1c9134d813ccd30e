# ----------------------------------------------------------------------------
#  sequential.py    flip-flop arcs, constraints, pin energy and leakage
# ----------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import spice
from .bisect import SearchError, search
from .config import SUPPLIES, ConfigError
from .measure import (LARGEST_STEP, NS, PF, Point, crossings, hold_time, instance, output_edge,
                      point_budget, ramp_of, read_wave, step_option, wave_name)

# The data edge between the two clock edges of an arc run is this fast
FAST_SLEW_NS = 0.02
START = 0.2e-9            # no edge starts earlier than this
SETTLE = 1.0e-9           # between a helper edge and the next event

# Constraint tables: slews of the constrained and the related pin (ns)
CONSTRAINT_SLEWS = (0.02, 0.25, 2.0)
CONSTRAINT_LOAD_PF = 0.01

# Search of each table point: the first starts wide, each next one from
# its neighbour's value with a bracket of NEIGHBOUR_WIDTH halved 6 times.
FIRST_START = 0.0
FIRST_WIDTH = 4.096e-9
FIRST_STEPS = 11
NEIGHBOUR_WIDTH = 0.128e-9
NEIGHBOUR_STEPS = 6
MOVES = 16

# A trial ends this long after its last edge has ended
AFTER = 3.0e-9


# Constraints as (Liberty timing_type, constrained pin role, edge)
CONSTRAINTS = (
    ("setup_rising", "data", "rise"),
    ("setup_rising", "data", "fall"),
    ("hold_rising", "data", "rise"),
    ("hold_rising", "data", "fall"),
    ("recovery_rising", "reset", "rise"),
    ("removal_rising", "reset", "rise"),
    ("min_pulse_width", "clock", "rise"),
    ("min_pulse_width", "clock", "fall"),
    ("min_pulse_width", "reset", "fall"),
)


@dataclass(frozen=True)
class FlipFlop:
    clock: str
    data: str
    reset: str          # active low
    state: str          # output that follows the stored value
    inverse: str        # output that is its complement
    storage: tuple      # (master nets, slave nets)

    def pin(self, role):
        return {"clock": self.clock, "data": self.data, "reset": self.reset}[role]


def flip_flop(spec):
    """Pins of a rising-edge flip-flop with active-low clear, from its cell.toml."""
    ff = spec.ff
    clock, data, clear = ff.get("clocked_on"), ff.get("next_state"), ff.get("clear", "")
    if not clear.startswith("!") or clock not in spec.inputs or data not in spec.inputs \
            or clear[1:] not in spec.inputs:
        raise ConfigError(f"{spec.name}: [ff] must name clocked_on, next_state and an active-low "
                          f"clear among the inputs, not {ff}")
    state = [pin for pin, function in spec.functions.items() if function == "IQ"]
    inverse = [pin for pin, function in spec.functions.items() if function == "IQN"]
    if len(state) != 1 or len(inverse) != 1:
        raise ConfigError(f"{spec.name}: needs one output of function IQ and one of IQN")
    master, slave = spec.storage.get("master", []), spec.storage.get("slave", [])
    if not master or not slave:
        raise ConfigError(f"{spec.name}: [storage] must list master and slave nets")
    return FlipFlop(clock, data, clear[1:], state[0], inverse[0], (tuple(master), tuple(slave)))


# ============================================================================
#  Stimulus
# ============================================================================

class Wave:
    """A PWL source built from edges placed by their 50 % times."""

    def __init__(self, vdd, high=False):
        self.vdd = vdd
        self.points = [(0.0, vdd if high else 0.0)]

    @property
    def level(self):
        return self.points[-1][1]

    def edge(self, middle, ramp, high):
        start = middle - ramp / 2
        if start < self.points[-1][0] - 1e-15:
            raise SearchError(f"an edge at {middle / NS:.4f} ns overlaps the one before")
        self.points += [(start, self.level), (start + ramp, self.vdd if high else 0.0)]
        return start

    def pulse(self, middle, width, ramp, high):
        """Pulse whose 50 % points lie width apart; a narrow one stays short of the rail."""
        if width >= ramp:
            start = self.edge(middle, ramp, high)
            self.edge(middle + width, ramp, not high)
            return start
        start = middle - ramp / 2
        if start < self.points[-1][0] - 1e-15:
            raise SearchError(f"a pulse at {middle / NS:.4f} ns overlaps the edge before")
        base = self.level
        share = 0.5 + width / (2 * ramp)
        peak = base + (self.vdd - 2 * base) * share
        self.points += [(start, base), (start + ramp * share, peak), (start + ramp + width, base)]
        return start

    def values(self):
        return " ".join(f"{t:.6g} {v:.6g}" for t, v in self.points)

    def source(self, name, node):
        return f"{name} {node} 0 pwl({self.values()})"


@dataclass
class Case:
    """One constraint run: sources, starting state, the window judged and the outputs expected."""
    waves: dict         # pin: Wave
    levels: dict        # storage net: volts to start from
    check: float        # judged window starts here
    prior: int          # stored value before the window
    final: int          # stored value the window must end with
    stop: float
    step: float


def start_levels(ff, clock, data, reset, stored, vdd):
    """Storage nets at rest, as nodesets, for pin levels and a stored value.

    The nets of each latch are listed in loop order, from the net that its
    transmission gate drives, and each is the complement of the one before.
    The master's first net holds !Q while the clock is high and !D while it
    is low, and the slave's first net holds Q. The master's last net is the
    output of its NAND on the reset, so with the reset low it is high
    whatever the net before it holds (MB = D while CLK is low). The slave's
    NAND output needs no exception, because a cleared flip-flop stores 0."""
    if not reset and stored:
        raise ConfigError("a cleared flip-flop can't store 1")
    master, slave = ff.storage
    first = {master: 1 - (stored if clock else data), slave: stored}
    if not reset:
        first[master] = 1 if clock else 1 - data
    levels = {}
    for nets, value in first.items():
        for n, net in enumerate(nets):
            levels[net] = vdd if (value if n % 2 == 0 else 1 - value) else 0.0
    if not reset:
        levels[master[-1]] = vdd
    return levels


def nodeset(levels):
    return ".nodeset " + " ".join(f"v(xdut.{net})={value:g}" for net, value in levels.items())


def constraint_case(ff, kind, role, edge, pin_slew_ns, clock_slew_ns, value, vdd):
    """Stimulus of one trial of a constraint at value (s), and what Q must do."""
    pin_ramp, clock_ramp = ramp_of(pin_slew_ns), ramp_of(clock_slew_ns)
    now = START

    if kind in ("setup_rising", "hold_rising"):
        # the edge must store `stored`; data moves to it before, or away from it after
        stored = 1 if (edge == "rise") == (kind == "setup_rising") else 0
        prior = 1 - stored
        held = prior if kind == "setup_rising" else stored
        waves = {ff.clock: Wave(vdd), ff.data: Wave(vdd, held), ff.reset: Wave(vdd, True)}
        levels = start_levels(ff, 0, held, 1, prior, vdd)
        clock, data = waves[ff.clock], waves[ff.data]
        if kind == "setup_rising":
            tick = now + pin_ramp + max(value, 0) + clock_ramp
            first = data.edge(tick - value, pin_ramp, edge == "rise")
            start = clock.edge(tick, clock_ramp, True)
            last = max(tick - value, tick) + max(pin_ramp, clock_ramp)
        else:
            tick = now + clock_ramp + max(-value, 0) + pin_ramp
            start = clock.edge(tick, clock_ramp, True)
            first = data.edge(tick + value, pin_ramp, edge == "rise")
            last = max(tick + value, tick) + max(pin_ramp, clock_ramp)
        check = min(first, start)
        final = stored

    elif kind in ("recovery_rising", "removal_rising"):
        waves = {ff.clock: Wave(vdd), ff.data: Wave(vdd, True), ff.reset: Wave(vdd)}
        levels = start_levels(ff, 0, 1, 0, 0, vdd)
        clock, reset = waves[ff.clock], waves[ff.reset]
        prior = 0
        if kind == "recovery_rising":
            tick = now + pin_ramp + max(value, 0) + clock_ramp
            first = reset.edge(tick - value, pin_ramp, True)
            start = clock.edge(tick, clock_ramp, True)
            last = max(tick - value, tick) + max(pin_ramp, clock_ramp)
            final = 1
        else:
            tick = now + pin_ramp + max(-value, 0) + clock_ramp
            start = clock.edge(tick, clock_ramp, True)
            first = reset.edge(tick + value, pin_ramp, True)
            last = max(tick + value, tick) + max(pin_ramp, clock_ramp)
            final = 0
        check = min(first, start)

    elif kind == "min_pulse_width" and role == "clock":
        # a high pulse must pass the master's 1 on; a low one must let it in first
        high = edge == "rise"
        waves = {ff.clock: Wave(vdd, not high), ff.data: Wave(vdd, True), ff.reset: Wave(vdd, True)}
        levels = start_levels(ff, 0 if high else 1, 1, 1, 0, vdd)
        prior, final = 0, 1
        check = waves[ff.clock].pulse(now + clock_ramp, value, clock_ramp, high)
        last = now + clock_ramp + value + clock_ramp

    elif kind == "min_pulse_width" and role == "reset":
        waves = {ff.clock: Wave(vdd), ff.data: Wave(vdd, True), ff.reset: Wave(vdd, True)}
        levels = start_levels(ff, 0, 1, 1, 1, vdd)
        prior, final = 1, 0
        check = waves[ff.reset].pulse(now + pin_ramp, value, pin_ramp, False)
        last = now + pin_ramp + value + pin_ramp

    else:
        raise ConfigError(f"no constraint {kind} of the {role} pin's {edge}")

    stop = last + AFTER
    return Case(waves, levels, check, prior, final, stop, LARGEST_STEP)


def source_edges(case):
    """Moving segments of a trial's sources, which the time-point bound counts."""
    return sum(1 for wave in case.waves.values()
               for (_, before), (_, after) in zip(wave.points, wave.points[1:]) if before != after)


def source_name(pin):
    return f"v{pin.lower()}"


def constraint_circuit(cell, ports, netlist, corner, ff, case):
    """The circuit of a trial with its sources, without commands."""
    lines = [spice.header(corner, f"constraint trial of {cell} at {corner.name}"), step_option(),
             f'.include "{netlist}"']
    for pin, wave in case.waves.items():
        lines.append(wave.source(source_name(pin), f"pin_{pin}"))
    named = {pin: f"pin_{pin}" for pin in case.waves}
    lines.append(instance(cell, ports, named, "out_"))
    lines.append(nodeset(case.levels))
    for port in ports:
        if port not in named and port not in SUPPLIES:
            lines.append(f"cload_{port} out_{port} 0 {CONSTRAINT_LOAD_PF * PF:g}")
    return lines


TRIAL_SETUP = ("set wr_singlescale", "set wr_vecnames", "option numdgt=12")


def trial_commands(ff, case, data):
    """One bounded transient that writes CLK and Q to data and echoes its point count and end."""
    return [f"stop after {point_budget(case.stop, case.step, source_edges(case))}",
            f"tran {case.step:g} {case.stop:g} 0 {case.step:g}",
            f"wrdata {data} v(pin_{ff.clock}) v(out_{ff.state})",
            "let points = length(time)",
            "let last = time[points - 1]",
            "echo RESULT $&points $&last"]


def constraint_deck(cell, ports, netlist, corner, ff, case):
    lines = constraint_circuit(cell, ports, netlist, corner, ff, case)
    lines += [".control", *TRIAL_SETUP, *trial_commands(ff, case, "trial.data"), ".endc", ".end", ""]
    return "\n".join(lines)


def check_rows(rows, case, where):
    """The one RESULT row of a trial, which must have run to the trial's end."""
    if len(rows) != 1 or len(rows[0]) != 2:
        raise spice.SimulationError(f"{where}: RESULT rows {rows}, not one of points and end")
    _, last = rows[0]
    # ngspice echoes the end time to 6 digits
    if last < float(f"{case.stop:g}") * (1 - 1e-5):
        raise spice.SimulationError(f"{where}: a transient reached its bound of "
                                    f"{point_budget(case.stop, case.step, source_edges(case))} time points at "
                                    f"{last / NS:.4f} ns of {case.stop / NS:.4f} ns")


def judge(wave, case, vdd):
    """True when Q makes exactly the transition expected and ends at its rail."""
    times, _, outputs = wave
    before = [v for t, v in zip(times, outputs) if t <= case.check]
    if not before or abs(before[-1] - case.prior * vdd) > 0.1 * vdd:
        raise spice.SimulationError(
            f"Q is {before[-1] if before else float('nan'):.3f} V before the trial, not {case.prior}")
    moves = crossings(times, outputs, vdd / 2, case.check, times[-1])
    final_ok = abs(outputs[-1] - case.final * vdd) <= 0.1 * vdd
    return final_ok and len(moves) == (1 if case.final != case.prior else 0)


def trial(folder, cell, ports, netlist, corner, ff, case):
    """One trial in a process of its own."""
    rows = spice.run(folder, constraint_deck(cell, ports, netlist, corner, ff, case))
    check_rows(rows, case, folder)
    return judge(read_wave(Path(folder) / "trial.data"), case, corner.vdd)


class TrialSession:
    """The trials of one search in one ngspice process.

    The circuit is loaded once with the first trial's sources. Before every
    trial, each source is given that trial's whole PWL with alter, so a pulse
    may have a different number of points from one trial to the next, and the
    transient starts again from the nodesets at its own operating point."""

    def __init__(self, folder, cell, ports, netlist, corner, ff):
        self.folder, self.cell, self.ports, self.netlist = Path(folder), cell, ports, netlist
        self.corner, self.ff = corner, ff
        self.session = None
        self.levels, self.pins = None, None
        self.trials = 0

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if self.session is not None:
            self.session.__exit__(kind, value, trace)

    def run(self, case):
        """Q's waveform of one trial, checked to have run to its end."""
        if self.session is None:
            deck = constraint_circuit(self.cell, self.ports, self.netlist, self.corner, self.ff, case)
            self.session = spice.Session(self.folder, "\n".join(deck + [".end", ""]), TRIAL_SETUP)
            self.levels, self.pins = case.levels, set(case.waves)
        if case.levels != self.levels or set(case.waves) != self.pins:
            raise spice.SimulationError(f"{self.folder}: a trial with other nodesets or sources "
                                        f"than the session's circuit")
        data = f"trial_{self.trials}.data"
        self.trials += 1
        commands = ["destroy all", "delete all"]
        commands += [f"alter @{source_name(pin)}[pwl] = [ {wave.values()} ]"
                     for pin, wave in case.waves.items()]
        commands += trial_commands(self.ff, case, data)
        where = f"{self.folder} {data}"
        check_rows(spice.parse(self.session.send(commands), where), case, where)
        return read_wave(self.folder / data)

    def works(self, case):
        return judge(self.run(case), case, self.corner.vdd)


@dataclass
class ConstraintTable:
    kind: str
    role: str
    edge: str
    pin_slews: tuple
    clock_slews: tuple
    values: list = field(default_factory=list)      # [pin slew][clock slew] in ns
    runs: int = 0


def table_order(rows, columns):
    """(point, neighbour) in search order: along the first row, then down each column."""
    order = [((0, 0), None)] + [((0, j), (0, j - 1)) for j in range(1, columns)]
    order += [((i, j), (i - 1, j)) for i in range(1, rows) for j in range(columns)]
    return order


def constraint_table(cell, ports, netlist, corner, ff, kind, role, edge, folder):
    """A 3 x 3 table (1 x 3 for a pulse width) of least working values."""
    pulse = kind == "min_pulse_width"
    pin_slews = (CONSTRAINT_SLEWS[0],) if pulse else CONSTRAINT_SLEWS
    table = ConstraintTable(kind, role, edge, pin_slews, CONSTRAINT_SLEWS)
    found = {}
    for (i, j), neighbour in table_order(len(pin_slews), len(CONSTRAINT_SLEWS)):
        # a pulse width's only slew is that of the pulsed pin
        clock_slew = CONSTRAINT_SLEWS[j]
        pin_slew = CONSTRAINT_SLEWS[j] if pulse else pin_slews[i]
        session = TrialSession(folder / f"p{i}{j}", cell, ports, netlist, corner, ff)

        def works(value):
            case = constraint_case(ff, kind, role, edge, pin_slew, clock_slew, value, corner.vdd)
            return session.works(case)

        try:
            with session:
                if neighbour is None:
                    result = search(works, FIRST_START, FIRST_WIDTH, FIRST_STEPS, MOVES,
                                    floor=0.0 if pulse else None)
                else:
                    result = search(works, found[neighbour], NEIGHBOUR_WIDTH, NEIGHBOUR_STEPS, MOVES,
                                    floor=0.0 if pulse else None)
        except SearchError as error:
            raise spice.SimulationError(f"{cell} {kind} {role} {edge} at {corner.name}, "
                                        f"point ({i}, {j}): {error}") from None
        found[(i, j)] = result.value
        table.runs += result.runs
    table.values = [[found[(i, j)] / NS for j in range(len(CONSTRAINT_SLEWS))]
                    for i in range(len(pin_slews))]
    return table


# ============================================================================
#  Clocked and reset arcs
# ============================================================================

def settle(ramp, load):
    """Time after an input edge starts for the output edge to end at the slowest corner."""
    return 2e-9 + ramp + 15e-12 * load / 1e-15


def clocked_schedule(slew_ns, load_pf):
    """From a stored 0 with data high: CLK rises at t1, falls, data falls, CLK rises at t2."""
    ramp, fast = ramp_of(slew_ns), ramp_of(FAST_SLEW_NS)
    hold = settle(ramp, load_pf * PF)
    t1 = START
    falls = t1 + ramp + hold
    data = falls + ramp + SETTLE
    t2 = data + fast + SETTLE
    return {"t1": t1, "falls": falls, "data": data, "t2": t2, "stop": t2 + ramp + hold}


# Source edges of one clocked and one reset transient
CLOCKED_EDGES = 4
RESET_EDGES = 2


def reset_schedule(slew_ns, load_pf):
    """From a stored 1: reset falls at t1 and rises at t2."""
    ramp = ramp_of(slew_ns)
    t1 = START
    t2 = t1 + ramp + settle(ramp, load_pf * PF)
    return {"t1": t1, "t2": t2, "stop": t2 + ramp + settle(ramp, 0)}


@dataclass
class SequentialArcJob:
    """CLK, or reset, to both outputs over the slew and load grid.

    Both outputs carry the load of the point, so one run gives the tables of
    both; points holds the state output's edges and twin the inverse's."""
    corner: object
    spec: object
    ff: FlipFlop
    related: str
    ports: list
    netlist: Path
    folder: Path
    points: dict = field(default_factory=dict)
    twin: dict = field(default_factory=dict)
    runs: int = 0

    @property
    def title(self):
        return f"{self.spec.name} {self.related} to {self.ff.state} and {self.ff.inverse} at {self.corner.name}"

    @property
    def clocked(self):
        return self.related == self.ff.clock

    def deck(self, steps, slews, loads):
        ff = self.ff
        fast = ramp_of(FAST_SLEW_NS)
        lines = [spice.header(self.corner, self.title), step_option(), f'.include "{self.netlist}"',
                 ".param cload=1f ramp=1n t1=1n t2=2n falls=1n data=1n"]
        if self.clocked:
            moving = ff.clock
            levels = start_levels(ff, 0, 1, 1, 0, self.corner.vdd)
            lines += [
                f"v{ff.clock.lower()} pin_{ff.clock} 0 pwl(0 0 't1' 0 't1+ramp' {{vdd}} 'falls' {{vdd}} "
                f"'falls+ramp' 0 't2' 0 't2+ramp' {{vdd}})",
                f"v{ff.data.lower()} pin_{ff.data} 0 pwl(0 {{vdd}} 'data' {{vdd}} 'data+{fast:g}' 0)",
                f"v{ff.reset.lower()} pin_{ff.reset} 0 {{vdd}}"]
        else:
            moving = ff.reset
            levels = start_levels(ff, 0, 1, 1, 1, self.corner.vdd)
            lines += [
                f"v{ff.clock.lower()} pin_{ff.clock} 0 0",
                f"v{ff.data.lower()} pin_{ff.data} 0 {{vdd}}",
                f"v{ff.reset.lower()} pin_{ff.reset} 0 pwl(0 {{vdd}} 't1' {{vdd}} 't1+ramp' 0 "
                f"'t2' 0 't2+ramp' {{vdd}})"]
        named = {pin: f"pin_{pin}" for pin in (ff.clock, ff.data, ff.reset)}
        lines.append(instance(self.spec.name, self.ports, named, "out_"))
        lines.append(nodeset(levels))
        for port in (ff.state, ff.inverse):
            lines.append(f"cload_{port} out_{port} 0 {{cload}}")
        lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
        for (i, j), step in sorted(steps.items()):
            if self.clocked:
                times = clocked_schedule(slews[i], loads[j])
                charge = (times["falls"], times["data"])
            else:
                times = reset_schedule(slews[i], loads[j])
                charge = (times["t2"], times["stop"])
            lines += [f"alterparam cload={loads[j] * PF:g}", f"alterparam ramp={ramp_of(slews[i]):g}"]
            lines += [f"alterparam {name}={times[name]:g}" for name in ("t1", "t2", "falls", "data")
                      if name in times]
            first_end = times["falls"] if self.clocked else times["t2"]
            stop = times["stop"]
            lines += [
                "reset",
                "delete all",
                f"stop after {point_budget(stop, step, CLOCKED_EDGES if self.clocked else RESET_EDGES)}",
                f"tran {step:g} {stop:g} 0 {step:g}",
                f"wrdata {wave_name(i, j)} v(pin_{moving}) v(out_{ff.state})",
                f"wrdata {twin_name(i, j)} v(pin_{moving}) v(out_{ff.inverse})",
                "let points = length(time)",
                f"meas tran charge_first integ i(v{moving.lower()}) from={times['t1']:g} to={first_end:g}",
                f"meas tran charge_second integ i(v{moving.lower()}) from={charge[0]:g} to={charge[1]:g}",
                f"meas tran energy_first integ i(vvddh) from={times['t1']:g} to={first_end:g}",
                f"meas tran energy_second integ i(vvddh) from={times['t2']:g} to={stop:g}",
                f"echo RESULT {i} {j} $&points $&charge_first $&charge_second "
                "$&energy_first $&energy_second",
                "destroy all",
            ]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def read(self, rows, folder, steps, slews, loads):
        """Points of the state output; those of the inverse go to twin."""
        found, twin = {}, {}
        for row in rows:
            if len(row) != 7:
                raise spice.SimulationError(f"RESULT row with {len(row)} values, not 7")
            key = (int(row[0]), int(row[1]))
            if key not in steps or key in found:
                raise spice.SimulationError(f"RESULT row for point {key}, not asked once")
            for name, sense, into in ((wave_name(*key), 1, found), (twin_name(*key), -1, twin)):
                wave = read_wave(Path(folder) / name)
                into[key] = self._point(row, wave, steps[key], slews[key[0]], loads[key[1]], sense)
        if set(found) != set(steps):
            raise spice.SimulationError(f"{len(found)} RESULT rows for {len(steps)} points")
        self.twin.update(twin)
        return found

    def _point(self, row, wave, step, slew, load, sense):
        """Edges of one output; sense is +1 for the state output and -1 for its inverse."""
        vdd = self.corner.vdd
        points, charge_first, charge_second, energy_first, energy_second = row[2:]
        if self.clocked:
            times = clocked_schedule(slew, load)
            first = output_edge(wave, vdd, times["t1"], times["falls"], 1, sense)
            second = output_edge(wave, vdd, times["t2"], times["stop"], 1, -sense)
            if crossings(wave[0], wave[2], vdd / 2, times["falls"], times["t2"]):
                raise spice.SimulationError("an output moves while CLK falls")
            return Point(step, int(points), first, second, charge_first, charge_second,
                         energy_first, energy_second,
                         times["falls"] - times["t1"], times["stop"] - times["t2"])
        times = reset_schedule(slew, load)
        only = output_edge(wave, vdd, times["t1"], times["t2"], -1, -sense)
        if crossings(wave[0], wave[2], vdd / 2, times["t2"], times["stop"]):
            raise spice.SimulationError("an output moves as reset rises")
        return Point(step, int(points), only, only, charge_second, charge_first,
                     energy_first, energy_second,
                     times["t2"] - times["t1"], times["stop"] - times["t2"])


def twin_name(i, j):
    return f"twin_{i}_{j}.data"


@dataclass
class SequentialTables:
    """Timing and energy tables of one output arc, in ns, pJ and pF."""
    related: str
    output: str
    timing_type: str            # rising_edge, clear or preset
    sense: str
    cell_rise: list = None
    cell_fall: list = None
    rise_transition: list = None
    fall_transition: list = None
    rise_power: list = None
    fall_power: list = None
    input_rise_cap: float = 0.0
    input_fall_cap: float = 0.0


# OpenSTA's report_power charges an input pin's own internal_power at every
# transition of the pin, at the mean of its rise and fall tables, scaled by
# the share of time its when holds (1 without a when). It charges an
# output's internal_power at every transition of the output, at the mean of
# each group's rise and fall tables, with the groups weighted by their
# related pins' transition densities. Where the output's function names the
# related pin, a group's when is not read, so the groups of one related pin
# share its weight evenly. char therefore writes each energy once: an input
# edge that moves no output in the input pin's group, and the rest of an edge
# that moves outputs in the arcs, split evenly where it moves both Q and Q_N.
def sequential_tables(job, output, slews, loads, leakage_w, pins):
    """Tables of one output from a run of both.

    Every edge measured moves both outputs and makes one of them rise into
    the point's load. The load's energy, and the energy of the same input
    edge when it moves no output (held by the input pin's own group), come
    off the edge, and each output's group holds half of what is left."""
    points = job.points if output == job.ff.state else job.twin
    expected = {(i, j) for i in range(len(slews)) for j in range(len(loads))}
    if set(points) != expected:
        raise spice.SimulationError(f"{job.title}: {len(points)} points for {len(expected)}")
    vdd = job.corner.vdd
    rises = output == job.ff.state
    still = pins.energy["clock_rise" if job.clocked else "reset_fall"]
    if len(still) != len(slews):
        raise spice.SimulationError(f"{job.title}: {len(still)} pin energies for {len(slews)} slews")
    grid = lambda: [[0.0] * len(loads) for _ in slews]      # noqa: E731
    delay_a, delay_b, slew_a, slew_b, power_a, power_b = (grid() for _ in range(6))
    for (i, j), p in points.items():
        for edge in (p.in_rise, p.in_fall):
            if edge.delay <= 0 or edge.slew <= 0:
                raise spice.SimulationError(f"{job.title}: delay or slew not positive at ({i}, {j})")
        load_energy = loads[j] * PF * vdd * vdd
        delay_a[i][j], slew_a[i][j] = p.in_rise.delay / NS, p.in_rise.slew / NS
        delay_b[i][j], slew_b[i][j] = p.in_fall.delay / NS, p.in_fall.slew / NS
        elsewhere = load_energy + still[i] * PF
        power_a[i][j] = (-p.e_in_rise * vdd - leakage_w * p.window_rise - elsewhere) / PF / 2
        power_b[i][j] = (-p.e_in_fall * vdd - leakage_w * p.window_fall - elsewhere) / PF / 2

    middle = points[(len(slews) // 2, len(loads) // 2)]
    if job.clocked:
        tables = SequentialTables(job.related, output, "rising_edge", "non_unate")
        if rises:
            tables.cell_rise, tables.rise_transition, tables.rise_power = delay_a, slew_a, power_a
            tables.cell_fall, tables.fall_transition, tables.fall_power = delay_b, slew_b, power_b
        else:
            tables.cell_fall, tables.fall_transition, tables.fall_power = delay_a, slew_a, power_a
            tables.cell_rise, tables.rise_transition, tables.rise_power = delay_b, slew_b, power_b
    elif rises:
        # reset falling clears the state output and sets its inverse
        tables = SequentialTables(job.related, output, "clear", "positive_unate")
        tables.cell_fall, tables.fall_transition, tables.fall_power = delay_a, slew_a, power_a
    else:
        tables = SequentialTables(job.related, output, "preset", "negative_unate")
        tables.cell_rise, tables.rise_transition, tables.rise_power = delay_a, slew_a, power_a
    tables.input_rise_cap = -middle.q_in_rise / vdd / PF
    tables.input_fall_cap = middle.q_in_fall / vdd / PF
    return tables


# ============================================================================
#  Pin energy without an output change
# ============================================================================

PIN_EVENTS = ("reset_rise", "clock_rise", "clock_fall", "data_rise", "data_fall", "reset_fall")


def pin_schedule(slew_ns):
    """Each event at its own start time; every window ends where the next starts."""
    ramp = ramp_of(slew_ns)
    window = ramp + hold_time(ramp, 0)
    starts = {event: 0.2e-9 + n * window for n, event in enumerate(PIN_EVENTS)}
    return starts, window


def pin_deck(cell, ports, netlist, corner, ff, slews):
    """Reset, clock and data edges that leave Q low, one run per slew."""
    lines = [spice.header(corner, f"pin energy of {cell} at {corner.name}"), step_option(),
             f'.include "{netlist}"',
             ".param ramp=1n " + " ".join(f"s_{event}={n + 1}n" for n, event in enumerate(PIN_EVENTS))]
    named = {pin: f"pin_{pin}" for pin in (ff.clock, ff.data, ff.reset)}
    for role in ("reset", "clock", "data"):
        pin = ff.pin(role)
        lines.append(f"v{pin.lower()} pin_{pin} 0 pwl(0 0 's_{role}_rise' 0 's_{role}_rise+ramp' {{vdd}} "
                     f"'s_{role}_fall' {{vdd}} 's_{role}_fall+ramp' 0)")
    lines.append(instance(cell, ports, named, "out_"))
    for port in ports:
        if port not in named and port not in SUPPLIES:
            lines.append(f"cload_{port} out_{port} 0 1f")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for i, slew in enumerate(slews):
        ramp = ramp_of(slew)
        starts, window = pin_schedule(slew)
        stop = starts[PIN_EVENTS[-1]] + window
        lines.append(f"alterparam ramp={ramp:g}")
        lines += [f"alterparam s_{event}={start:g}" for event, start in starts.items()]
        lines += ["reset", "delete all", f"stop after {point_budget(stop, LARGEST_STEP, len(PIN_EVENTS))}",
                  f"tran {LARGEST_STEP:g} {stop:g} 0 {LARGEST_STEP:g}",
                  f"wrdata pins_{i}.data v(pin_{ff.clock}) v(out_{ff.state})"]
        names = []
        for event, start in starts.items():
            role = event.split("_")[0]
            lines.append(f"meas tran e_{event} integ i(vvddh) from={start:g} to={start + window:g}")
            lines.append(f"meas tran q_{event} integ i(v{ff.pin(role).lower()}) "
                         f"from={start:g} to={start + window:g}")
            names += [f"$&e_{event}", f"$&q_{event}"]
        lines += [f"echo RESULT {i} {' '.join(names)}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class PinEnergy:
    """Energy (pJ) of each event by slew, and pin capacitance (pF) at the middle slew."""
    energy: dict            # event: [pJ by slew]
    capacitance: dict       # (pin, direction): pF


def pin_energy(rows, folder, corner, ff, slews, leakage_w):
    if len(rows) != len(slews):
        raise spice.SimulationError(f"{len(rows)} pin energy rows for {len(slews)} slews")
    vdd = corner.vdd
    energy = {event: [] for event in PIN_EVENTS}
    charge = {}
    for i, row in enumerate(rows):
        if len(row) != 1 + 2 * len(PIN_EVENTS) or int(row[0]) != i:
            raise spice.SimulationError(f"pin energy row {row} does not fit slew {i}")
        wave = read_wave(Path(folder) / f"pins_{i}.data")
        if crossings(wave[0], wave[2], vdd / 2, 0.0, wave[0][-1]):
            raise spice.SimulationError(f"{ff.state} moves in the pin energy run at slew {slews[i]} ns")
        _, window = pin_schedule(slews[i])
        for n, event in enumerate(PIN_EVENTS):
            supply, pin_charge = row[1 + 2 * n], row[2 + 2 * n]
            energy[event].append((-supply * vdd - leakage_w * window) / PF)
            if i == len(slews) // 2:
                charge[event] = pin_charge
    capacitance = {}
    for event, value in charge.items():
        role, direction = event.split("_")
        sign = -1 if direction == "rise" else 1
        capacitance[(ff.pin(role), direction)] = sign * value / vdd / PF
    return PinEnergy(energy, capacitance)


# ============================================================================
#  Leakage of every input state and stored value
# ============================================================================

def leakage_states(ff, inputs):
    """(input state, stored value) pairs; a cleared flip-flop stores only 0."""
    found = []
    for values in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, values))
        for stored in ((0, 1) if state[ff.reset] else (0,)):
            found.append((state, stored))
    return found


def leakage_deck(cell, ports, netlist, corner, ff, inputs, index):
    """Operating point of one state, from nodesets of both latches for that state."""
    state, stored = leakage_states(ff, inputs)[index]
    lines = [spice.header(corner, f"leakage of {cell} at {corner.name}, state {index}"),
             f'.include "{netlist}"']
    for pin in inputs:
        lines.append(f"vpin_{pin} pin_{pin} 0 {corner.vdd if state[pin] else 0:g}")
    lines.append(instance(cell, ports, {}, "pin_"))
    lines.append(nodeset(start_levels(ff, state[ff.clock], state[ff.data], state[ff.reset], stored,
                                      corner.vdd)))
    lines += [".control", "op", "let ih = i(vvddh)", "let ic = i(vvdd)", f"let q = v(pin_{ff.state})",
              f"echo RESULT {index} $&ih $&ic $&q", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_from(rows, corner, ff, inputs):
    """(when, W) of every state, each checked to hold its stored value."""
    states = leakage_states(ff, inputs)
    found = {}
    for row in rows:
        if len(row) != 4:
            raise spice.SimulationError(f"leakage row {row} needs four values")
        if int(row[0]) in found:
            raise spice.SimulationError(f"leakage state {int(row[0])} is given twice")
        found[int(row[0])] = row
    if sorted(found) != list(range(len(states))):
        raise spice.SimulationError(f"leakage rows {sorted(found)} for {len(states)} states")
    result = []
    for index, (state, value) in enumerate(states):
        row = found[index]
        if abs(row[3] - value * corner.vdd) > 0.1 * corner.vdd:
            raise spice.SimulationError(f"state {state} does not hold Q = {value} at its operating point")
        terms = [pin if state[pin] else f"!{pin}" for pin in inputs]
        terms += [ff.state if value else f"!{ff.state}", f"!{ff.inverse}" if value else ff.inverse]
        power = -(row[1] * corner.vdd + row[2] * corner.vdd_core)
        result.append((" & ".join(terms), power))
    return result


def mean(values):
    values = list(values)
    if not values:
        raise spice.SimulationError("no values to average")
    return math.fsum(values) / len(values)
