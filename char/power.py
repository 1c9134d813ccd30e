# ----------------------------------------------------------------------------
#  power.py    sequence energy from ngspice against OpenSTA
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .config import SUPPLIES
from .measure import NS, PF, crossings, driver_lines, instance, point_budget, ramp_of, read_columns
from .sequential import Wave, nodeset, start_levels

# Stimulus of every sequence
PERIOD = 10e-9
SLEW_NS = 0.08
LOAD_PF = 0.01
CYCLES = 20
START = 1e-9              # first edge of the warm-up cycle
LEAD = 1e-9               # the window opens this long before a clock rise
TOLERANCE = 0.05

# The sequence runs at a fixed step of 1/25 of its ramp, not under char's
# step rule, so that it stays a simulation apart from the tables it checks.
STEPS_PER_RAMP = 25

TIME_UNIT = 1e-12         # VCD timescale
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")


class PowerCheckError(RuntimeError):
    pass


@dataclass
class Sequence:
    """Input edges of one cell over a window of whole cycles."""
    cell: str
    inputs: dict            # pin: (starts high, [edge start times])
    outputs: tuple
    window: tuple           # (start, stop) in s
    levels: dict            # storage net: volts, for a flip-flop
    moves: dict             # output: edges expected in the window
    drivers: tuple = ()     # inputs driven through a one-input cell

    @property
    def duration(self):
        return self.window[1] - self.window[0]


def square(first, period, count):
    """Start times of the edges of a wave that moves every half period."""
    return [first + n * period / 2 for n in range(count)]


def window():
    """From LEAD before the second clock rise's 50 % point, CYCLES periods long."""
    first = START + PERIOD - LEAD + ramp_of(SLEW_NS) / 2
    return first, first + CYCLES * PERIOD


def flop_sequence(ff, cell, toggling, vdd, data_offset=PERIOD / 4):
    """Reset released, one warm-up cycle, then CYCLES measured cycles at PERIOD.

    D moves data_offset after each clock rise when toggling, and is held high
    otherwise, so that the held case stores a 1 at the warm-up edge."""
    clock = square(START, PERIOD, 2 * (CYCLES + 1))
    if toggling:
        data = (False, [START + n * PERIOD + data_offset for n in range(CYCLES + 1)])
    else:
        data = (True, [])
    inputs = {ff.clock: (False, clock), ff.data: data, ff.reset: (True, [])}
    moves = CYCLES if toggling else 0
    return Sequence(cell, inputs, (ff.state, ff.inverse), window(),
                    start_levels(ff, 0, int(not toggling), 1, 0, vdd),
                    {ff.state: moves, ff.inverse: moves})


def toggle_sequence(cell, pin, held, moves, drivers=(), before=None):
    """pin rises and falls once a cycle; the other inputs are held at the values in held.

    An input whose value in before differs from held moves once, three
    quarters into the warm-up cycle, with pin low. moves gives each output's
    edges expected in the window."""
    before = {**held, **(before or {})}
    inputs = {pin: (False, square(START, PERIOD, 2 * (CYCLES + 1)))}
    for side, value in held.items():
        edges = [] if before[side] == value else [START + 0.75 * PERIOD]
        inputs[side] = (bool(before[side]), edges)
    drivers = tuple(driver for driver in drivers if driver.pin in held)
    return Sequence(cell, inputs, tuple(moves), window(), {}, dict(moves), drivers)


# ============================================================================
#  ngspice
# ============================================================================

def pwl(high, starts, ramp, vdd):
    """PWL text of a level that toggles with a ramp starting at each time of starts."""
    wave = Wave(vdd, high)
    for start in starts:
        wave.edge(start + ramp / 2, ramp, not wave.level)
    return wave.values()


def deck(sequence, netlist, ports, corner):
    """One transient of the sequence; VDDH energy over the window and every pin's wave."""
    ramp = ramp_of(SLEW_NS)
    lines = [spice.header(corner, f"sequence energy of {sequence.cell} at {corner.name}"),
             f'.include "{netlist}"']
    for path in sorted({str(driver.netlist) for driver in sequence.drivers}):
        lines.append(f'.include "{path}"')
    if sequence.drivers:
        lines.append("vvddh_drive vddh_drive 0 {vdd}")
    driven = {driver.pin: driver for driver in sequence.drivers}
    for pin, (high, starts) in sequence.inputs.items():
        if pin in driven:
            # the driver's own input moves, at the level that gives pin its value
            level = driven[pin].input_level(int(high))
            lines.append(f"vside_{pin} drive_{pin} 0 pwl({pwl(level, starts, ramp, corner.vdd)})")
            lines += driver_lines(driven[pin], int(high))[1:]
        else:
            lines.append(f"v{pin.lower()} pin_{pin} 0 pwl({pwl(high, starts, ramp, corner.vdd)})")
    named = {pin: f"side_{pin}" if pin in driven else f"pin_{pin}" for pin in sequence.inputs}
    lines.append(instance(sequence.cell, ports, named, "pin_"))
    if sequence.levels:
        lines.append(nodeset(sequence.levels))
    for port in sequence.outputs:
        lines.append(f"cload_{port} pin_{port} 0 {LOAD_PF * PF:g}")
    for port in ports:
        if port not in named and port not in SUPPLIES and port not in sequence.outputs:
            raise PowerCheckError(f"{sequence.cell}: port {port} is neither driven nor loaded")
    start, stop = sequence.window
    end = stop + LEAD
    step = max(0.5e-12, min(ramp / STEPS_PER_RAMP, 20e-12))
    signals = list(sequence.inputs) + list(sequence.outputs)
    nodes = " ".join(f"v({named.get(pin, f'pin_{pin}')})" for pin in signals)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"stop after {point_budget(end, step)}",
              f"tran {step:g} {end:g} 0 {step:g}",
              f"wrdata waves.data {nodes}",
              f"meas tran energy integ i(vvddh) from={start:g} to={stop:g}",
              "echo RESULT $&energy", ".endc", ".end", ""]
    return "\n".join(lines), signals


def read_waves(path, signals):
    """{signal: (times, volts)} from a wrdata file of one time column and a column per signal."""
    columns = read_columns(path, len(signals), PowerCheckError)
    return {signal: (columns[0], columns[n + 1]) for n, signal in enumerate(signals)}


def simulate(folder, sequence, netlist, ports, corner):
    """VDDH energy (J) over the window, and the waves of every pin."""
    text, signals = deck(sequence, netlist, ports, corner)
    rows = spice.run(folder, text)
    if len(rows) != 1 or len(rows[0]) != 1:
        raise PowerCheckError(f"{folder}: expected one RESULT row with the energy, found {rows}")
    return -rows[0][0] * corner.vdd, read_waves(Path(folder) / "waves.data", signals)


# ============================================================================
#  VCD and OpenSTA
# ============================================================================

def vcd(waves, window, vdd, instance_name="dut", top="tb"):
    """VCD text of the waves' logic levels over the window, at 50 % of vdd.

    Each signal is written for the top port and for the instance pin with one
    identifier, so both carry the simulated activity."""
    start, stop = window
    ticks = round((stop - start) / TIME_UNIT)
    codes = {signal: chr(33 + n) for n, signal in enumerate(waves)}
    lines = ["$timescale 1ps $end", f"$scope module {top} $end"]
    lines += [f"$var wire 1 {codes[signal]} {signal} $end" for signal in waves]
    lines.append(f"$scope module {instance_name} $end")
    lines += [f"$var wire 1 {codes[signal]} {signal} $end" for signal in waves]
    lines += ["$upscope $end", "$upscope $end", "$enddefinitions $end", "#0", "$dumpvars"]
    events = {}
    for signal, (times, volts) in waves.items():
        before = [v for t, v in zip(times, volts) if t <= start]
        if not before:
            raise PowerCheckError(f"{signal} has no value at the window's start")
        lines.append(f"{int(before[-1] > vdd / 2)}{codes[signal]}")
        for at, direction in crossings(times, volts, vdd / 2, start, stop):
            tick = round((at - start) / TIME_UNIT)
            if 0 < tick < ticks:
                events.setdefault(tick, []).append(f"{int(direction > 0)}{codes[signal]}")
    lines.append("$end")
    for tick in sorted(events):
        lines.append(f"#{tick}")
        lines += events[tick]
    lines.append(f"#{ticks}")
    return "\n".join(lines) + "\n"


def transitions(waves, window, vdd):
    """Number of 50 % crossings of each signal within the window."""
    return {signal: len(crossings(times, volts, vdd / 2, *window))
            for signal, (times, volts) in waves.items()}


def check_moves(name, sequence, waves, vdd):
    """Every output moves in the run, and as often as expected in the window."""
    whole = (waves[sequence.outputs[0]][0][0], waves[sequence.outputs[0]][0][-1])
    still = [pin for pin in sequence.outputs if transitions({pin: waves[pin]}, whole, vdd)[pin] == 0]
    if still:
        raise PowerCheckError(f"{name}: {', '.join(still)} never moves")
    counts = transitions({pin: waves[pin] for pin in sequence.outputs}, sequence.window, vdd)
    if counts != sequence.moves:
        raise PowerCheckError(f"{name}: outputs move {counts} times in the window, "
                              f"not {sequence.moves}")


def verilog(cell, inputs, outputs, instance_name="dut", top="top"):
    pins = list(inputs) + list(outputs)
    return "\n".join([
        f"module {top} ({', '.join(pins)});",
        *(f"  input {pin};" for pin in inputs),
        *(f"  output {pin};" for pin in outputs),
        f"  {cell} {instance_name} ({', '.join(f'.{pin}({pin})' for pin in pins)});",
        "endmodule", ""])


def sta_script(liberty, clock, outputs, top="top", scope="tb"):
    """OpenSTA commands: one instance, the sequence's slews and loads, activity from the VCD."""
    if clock:
        clocks = [f"create_clock -name clk -period {PERIOD / NS:g} [get_ports {clock}]",
                  f"set_clock_transition {SLEW_NS:g} [get_clocks clk]"]
    else:
        clocks = [f"create_clock -name clk -period {PERIOD / NS:g}"]
    return "\n".join([
        f"read_liberty {liberty}",
        "read_verilog design.v",
        f"link_design {top}",
        *clocks,
        f"set_input_transition {SLEW_NS:g} [all_inputs]",
        f"set_load {LOAD_PF:g} [get_ports {{{' '.join(outputs)}}}]",
        f"read_vcd -scope {scope} sequence.vcd",
        "report_power -digits 6", ""])


def total_power(text):
    """Total power (W) from report_power; no Total line, or more than one, fails."""
    found = [TOTAL.match(line.strip()) for line in text.splitlines() if line.strip().startswith("Total")]
    if len(found) != 1 or found[0] is None:
        raise PowerCheckError(f"report_power gave no single readable Total line in:\n{text}")
    try:
        internal, switching, leakage, total = (float(word) for word in found[0].groups())
    except ValueError:
        raise PowerCheckError(f"unreadable Total line {found[0].group(0)!r}") from None
    if not all(map(math.isfinite, (internal, switching, leakage, total))):
        raise PowerCheckError(f"Total line {found[0].group(0)!r} is not finite")
    if abs(internal + switching + leakage - total) > 1e-5 * max(abs(total), 1e-30):
        raise PowerCheckError(f"Total line {found[0].group(0)!r} does not add up")
    return total


def report_power(folder, liberty, cell, inputs, outputs, clock, vcd_text):
    """Total power (W) that OpenSTA finds for one instance with the VCD's activity."""
    liberty = Path(liberty).resolve()
    if not liberty.is_file():
        raise PowerCheckError(f"{liberty}: no Liberty")
    if shutil.which("sta") is None:
        raise PowerCheckError("sta (OpenSTA) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "design.v").write_text(verilog(cell, inputs, outputs))
    (folder / "sequence.vcd").write_text(vcd_text)
    (folder / "power.tcl").write_text(sta_script(liberty, clock, outputs))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "sta.log").write_text(text)
    if done.returncode != 0:
        raise PowerCheckError(f"{folder}: sta ended with {done.returncode}:\n{text}")
    if "Warning" in text or "Error" in text:
        raise PowerCheckError(f"{folder}: sta warned or failed:\n{text}")
    return total_power(text)


# ============================================================================
#  Comparison
# ============================================================================

@dataclass
class Comparison:
    name: str
    spice: float            # J
    sta: float              # J

    @property
    def error(self):
        return abs(self.sta - self.spice) / self.spice

    @property
    def agrees(self):
        return self.error <= TOLERANCE

    def line(self):
        return (f"{self.name}: ngspice {self.spice / PF:.4f} pJ, OpenSTA {self.sta / PF:.4f} pJ, "
                f"{self.sta / self.spice:.4f} times, {'within' if self.agrees else 'beyond'} "
                f"{TOLERANCE:.0%}")


def compare(name, folder, sequence, netlist, ports, corner, liberty, clock=None):
    """Energy of the sequence from ngspice and from OpenSTA over the same VCD."""
    folder = Path(folder)
    energy, waves = simulate(folder / "spice", sequence, netlist, ports, corner)
    if energy <= 0:
        raise PowerCheckError(f"{name}: ngspice gives {energy:g} J from VDDH")
    check_moves(name, sequence, waves, corner.vdd)
    power = report_power(folder / "sta", liberty, sequence.cell, list(sequence.inputs), sequence.outputs, clock,
                         vcd(waves, sequence.window, corner.vdd))
    return Comparison(name, energy, power * sequence.duration)
