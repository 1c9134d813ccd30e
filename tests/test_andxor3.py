# ----------------------------------------------------------------------------
#  test_andxor3.py    hv_andxor3_1 tables against a second simulation
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from char.libread import parse, table
from char.logic import condition
from conftest import corner as liberty_corner, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
EXTRACTED = ROOT / "build" / "extracted"

# (switching input, side state, output rises with the input)
ARCS = [
    ("A", {"B": 1, "C": 0}, True),
    ("A", {"B": 1, "C": 1}, False),
    ("B", {"A": 1, "C": 0}, True),
    ("B", {"A": 1, "C": 1}, False),
    ("C", {"A": 0, "B": 0}, True),
    ("C", {"A": 0, "B": 1}, True),
    ("C", {"A": 1, "B": 0}, True),
    ("C", {"A": 1, "B": 1}, False),
]


def side_lines(side, drivers=True):
    lines = []
    for pin, value in sorted(side.items()):
        node = pin.lower()
        if pin == "A" or not drivers:
            lines.append(f"v{node} {node} 0 {'{supply}' if value else '0'}")
            continue
        lines += [f"v{node}in {node}in 0 {'0' if value else '{supply}'}",
                  f"x{node}drv {node}in {node} vdd vside vss hv_inv_1",
                  f"c{node}net {node} 0 5f"]
    return "\n".join(lines)


def arc_deck(corner, pin, side, rises, drivers=True):
    for cell in ("hv_andxor3_1", "hv_inv_1"):
        assert (EXTRACTED / f"{cell}.spice").is_file(), f"no extracted {cell}; run make extract"
    where = liberty_corner(corner)
    deck = (ROOT / "tests" / "cases" / "andxor3_driven.sp").read_text()
    values = {"@MODELS@": str(KIT / "libs.tech" / "ngspice" / "models"), "@PROCESS@": where.process,
              "@TEMP@": f"{where.temp:g}", "@VDD@": f"{where.vdd:g}", "@INPUT@": pin.lower(),
              "@CELL@": str(EXTRACTED / "hv_andxor3_1.spice"),
              "@INVERTER@": str(EXTRACTED / "hv_inv_1.spice"),
              "@SIDES@": side_lines(side, drivers),
              "@ON_RISE@": "rise" if rises else "fall", "@ON_FALL@": "fall" if rises else "rise"}
    for key, value in values.items():
        assert key in deck, key
        deck = deck.replace(key, value)
    return deck


def timing_of(corner, pin, side):
    cell = parse((ROOT / liberty_corner(corner).lib).read_text()).one("cell", "hv_andxor3_1")
    when = condition(side)
    found = [timing for timing in cell.one("pin", "X").find("timing")
             if timing.attributes["related_pin"] == pin and timing.attributes.get("when") == when]
    assert len(found) == 1, f"{len(found)} timing groups of {pin} with when {when}"
    return found[0]


def table_delays(timing, rises):
    """Delays of the input's rising and falling edge at 0.08 ns and 0.01 pF."""
    rise = table(timing.one("cell_rise"))[1][1]
    fall = table(timing.one("cell_fall"))[1][1]
    return (rise, fall) if rises else (fall, rise)


@pytest.mark.parametrize("corner, pin, side, rises",
                         [("tt", *arc) for arc in ARCS] + [(corner, *ARCS[0]) for corner in ("wcs", "bcf")])
def test_side_driven_delays_agree_with_the_tables(tmp_path, corner, pin, side, rises):
    """Each arc at the second point of both indices, both input edges."""
    found = run_ngspice(tmp_path, arc_deck(corner, pin, side, rises), ("on_rise_ns", "on_fall_ns"))
    on_rise, on_fall = table_delays(timing_of(corner, pin, side), rises)
    assert found["on_rise_ns"] == pytest.approx(on_rise, rel=0.02)
    assert found["on_fall_ns"] == pytest.approx(on_fall, rel=0.02)


def test_ideal_side_sources_read_faster_than_the_tables(tmp_path):
    """Q falls through N3 and N4 into C, so an ideal C hides the driver's share."""
    pin, side, rises = ARCS[0]
    found = run_ngspice(tmp_path, arc_deck("tt", pin, side, rises, drivers=False), ("on_rise_ns",))
    assert found["on_rise_ns"] < 0.96 * table_delays(timing_of("tt", pin, side), rises)[0]
