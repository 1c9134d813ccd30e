# ----------------------------------------------------------------------------
#  measure.py    arc, leakage and capacitance runs of one cell
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from . import spice
from .config import SUPPLIES
from .logic import condition, states

NS = 1e-9
PF = 1e-12

# Each point is one transient: the input rises at T1, holds, then falls.
T1 = 0.1e-9
RESULT_FIELDS = ("delay_in_rise", "slew_in_rise", "delay_in_fall", "slew_in_fall",
                 "q_in_rise", "q_in_fall", "e_in_rise", "e_in_fall", "window_rise", "window_fall")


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


def hold_time(ramp, load):
    """Settling time after an edge, long enough for the slowest corner."""
    return 2e-9 + 3 * ramp + 60e-12 * load / 1e-15


def instance(cell, ports, named, prefix):
    """The cell's instance line: supplies on their rails, named ports, the rest prefixed."""
    nodes = [port.lower() if port in SUPPLIES else named.get(port, prefix + port) for port in ports]
    return f"xdut {' '.join(nodes)} {cell}"


def arc_deck(cell, ports, netlist, corner, arc, slews, loads):
    """One ngspice deck that runs every (slew, load) point of an arc."""
    inverted = arc.sense == "negative_unate"
    out_on_in_rise = "fall" if inverted else "rise"
    out_on_in_fall = "rise" if inverted else "fall"
    lines = [spice.header(corner, f"arc {arc.related} to {arc.output} of {cell} at {corner.name}")]
    lines.append(f'.include "{netlist}"')
    lines.append(".param slew=1n cload=1f hold=1n")
    lines.append(".param ramp='slew/0.6' t2='{:g}+ramp+hold'".format(T1))
    lines.append(f"vin in 0 pwl(0 0 {T1:g} 0 '{T1:g}+ramp' {{vdd}} 't2' {{vdd}} 't2+ramp' 0)")
    side = dict(arc.side)
    for pin, value in side.items():
        lines.append(f"vside_{pin} side_{pin} 0 {'{vdd}' if value else '0'}")
    named = {arc.related: "in", **{pin: f"side_{pin}" for pin in side}}
    lines.append(instance(cell, ports, named, "out_"))
    lines.append(f"cload out_{arc.output} 0 {{cload}}")
    for port in ports:
        if port not in named and port not in SUPPLIES and port != arc.output:
            lines.append(f"cfree_{port} out_{port} 0 1f")
    lines.append(".control")
    out = f"v(out_{arc.output})"
    half = corner.vdd / 2
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            ramp = slew * NS / 0.6
            hold = hold_time(ramp, load * PF)
            t2 = T1 + ramp + hold
            stop = t2 + ramp + hold
            step = max(0.5e-12, min(ramp / 25, 20e-12))
            lines += [
                f"alterparam slew={slew * NS:g}",
                f"alterparam cload={load * PF:g}",
                f"alterparam hold={hold:g}",
                "reset",
                f"tran {step:g} {stop:g} 0 {step:g}",
                f"meas tran d1 trig v(in) val={half:g} rise=1 targ {out} val={half:g} {out_on_in_rise}=1",
                f"meas tran s1 trig {out} val={_start(out_on_in_rise, corner):g} {out_on_in_rise}=1"
                f" targ {out} val={_end(out_on_in_rise, corner):g} {out_on_in_rise}=1",
                f"meas tran d2 trig v(in) val={half:g} fall=1 targ {out} val={half:g} {out_on_in_fall}=1",
                f"meas tran s2 trig {out} val={_start(out_on_in_fall, corner):g} {out_on_in_fall}=1"
                f" targ {out} val={_end(out_on_in_fall, corner):g} {out_on_in_fall}=1",
                f"meas tran q1 integ i(vin) from={T1:g} to={t2:g}",
                f"meas tran q2 integ i(vin) from={t2:g} to={stop:g}",
                f"meas tran e1 integ i(vvddh) from={T1:g} to={t2:g}",
                f"meas tran e2 integ i(vvddh) from={t2:g} to={stop:g}",
                f"echo RESULT {i} {j} $&d1 $&s1 $&d2 $&s2 $&q1 $&q2 $&e1 $&e2 {t2 - T1:g} {stop - t2:g}",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _start(edge, corner):
    """Threshold where an output edge's slew starts (20 % or 80 % of VDDH)."""
    return 0.2 * corner.vdd if edge == "rise" else 0.8 * corner.vdd


def _end(edge, corner):
    return 0.8 * corner.vdd if edge == "rise" else 0.2 * corner.vdd


def arc_tables(rows, arc, corner, slews, loads, leakage_w):
    """Turn RESULT rows into delay, slew, power and capacitance tables."""
    expected = len(slews) * len(loads)
    points = {}
    for row in rows:
        if len(row) != 2 + len(RESULT_FIELDS):
            raise spice.SimulationError(f"RESULT row with {len(row)} values, not {2 + len(RESULT_FIELDS)}")
        points[(int(row[0]), int(row[1]))] = dict(zip(RESULT_FIELDS, row[2:]))
    if len(points) != expected or len(rows) != expected:
        raise spice.SimulationError(f"{len(rows)} RESULT rows for {expected} points")
    inverted = arc.sense == "negative_unate"
    tables = ArcTables(arc, tuple(slews), tuple(loads))
    vdd = corner.vdd
    for i in range(len(slews)):
        rise, fall, rise_t, fall_t, rise_p, fall_p = [], [], [], [], [], []
        for j, load in enumerate(loads):
            p = points[(i, j)]
            for name in ("delay_in_rise", "delay_in_fall", "slew_in_rise", "slew_in_fall"):
                if p[name] <= 0:
                    raise spice.SimulationError(f"{name} of {p[name]} s at point ({i}, {j})")
            # supply energy in J; the source current is negative when it delivers
            e_rise_edge = -p["e_in_rise"] * vdd - leakage_w * p["window_rise"]
            e_fall_edge = -p["e_in_fall"] * vdd - leakage_w * p["window_fall"]
            load_energy = load * PF * vdd * vdd
            if inverted:
                out_fall = (p["delay_in_rise"], p["slew_in_rise"], e_rise_edge)
                out_rise = (p["delay_in_fall"], p["slew_in_fall"], e_fall_edge - load_energy)
            else:
                out_rise = (p["delay_in_rise"], p["slew_in_rise"], e_rise_edge - load_energy)
                out_fall = (p["delay_in_fall"], p["slew_in_fall"], e_fall_edge)
            rise.append(out_rise[0] / NS)
            rise_t.append(out_rise[1] / NS)
            rise_p.append(out_rise[2] / PF)
            fall.append(out_fall[0] / NS)
            fall_t.append(out_fall[1] / NS)
            fall_p.append(out_fall[2] / PF)
        tables.cell_rise.append(rise)
        tables.cell_fall.append(fall)
        tables.rise_transition.append(rise_t)
        tables.fall_transition.append(fall_t)
        tables.rise_power.append(rise_p)
        tables.fall_power.append(fall_p)

    # input charge over the swing, at the middle of the grid
    middle = points[(len(slews) // 2, len(loads) // 2)]
    tables.input_rise_cap = -middle["q_in_rise"] / vdd / PF
    tables.input_fall_cap = middle["q_in_fall"] / vdd / PF
    return tables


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
