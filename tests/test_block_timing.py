# ----------------------------------------------------------------------------
#  test_block_timing.py    block STA reports and the Liberty table lookup
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

from block import timing
from char.libread import LibertyError, parse

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
WCS_LIB = ROOT / "lib" / "hvcells_ss_2p97V_125C.lib"
TINY_REPORT = CASES / "block_timing_tiny.rpt"

# delay of the tiny design's u1 A rise to Y fall at wcs, as OpenSTA reported it
TINY_DELAY = 0.17944


def small(text=None):
    return parse(text or (CASES / "block_timing_small.lib").read_text())


def inv_table(library, kind="cell_rise"):
    timing_group = library.one("cell", "inv").one("pin", "Y").one("timing")
    return timing.delay_table(library, timing_group.one(kind))


def conditional(first, second):
    """A library whose cell has two positive arcs A to Y, each with a flat cell_rise."""
    def arc(when, value):
        rows = ", ".join([f'"{value}, {value}, {value}"'] * 2)
        return f"""
      timing () {{
        related_pin : "A";
        when : "{when}";
        timing_sense : positive_unate;
        cell_rise (delay_2x3) {{ values ({rows}); }}
        cell_fall (delay_2x3) {{ values ({rows}); }}
      }}"""
    text = (CASES / "block_timing_small.lib").read_text()
    cell = f"""
  cell (and2) {{
    pin (Y) {{ direction : output; {arc("B", first)} {arc("!B", second)} }}
  }}
}}"""
    return parse(text[:text.rindex("}")] + cell)


# ============================================================================
#  Liberty lookup
# ============================================================================

def test_lookup_on_grid_points():
    table = inv_table(small())
    assert table.lookup(0.3, 0.03) == pytest.approx(0.26)
    assert table.lookup(0.1, 0.01) == pytest.approx(0.10)
    assert table.lookup(0.3, 0.07) == pytest.approx(0.50)


def test_lookup_between_points_matches_the_interpolated_value():
    # rows at slew 0.1 and 0.3 give 0.30 and 0.38 at 0.05 pF
    assert inv_table(small()).lookup(0.2, 0.05) == pytest.approx(0.34)
    assert inv_table(small(), "cell_fall").lookup(0.2, 0.05) == pytest.approx(0.28)


def test_lookup_extrapolates_past_the_edge_as_sta_does():
    table = inv_table(small())
    assert table.lookup(0.1, 0.09) == pytest.approx(0.50)
    assert table.lookup(0.5, 0.01) == pytest.approx(0.18)
    assert table.lookup(0.05, 0.01) == pytest.approx(0.09)


def test_lookup_converts_picoseconds_and_femtofarads():
    text = (CASES / "block_timing_small.lib").read_text()
    text = text.replace('"1ns"', '"1ps"').replace("(1, pf)", "(1, ff)")
    text = text.replace('"0.01, 0.03, 0.07"', '"10, 30, 70"')
    text = text.replace('"0.1, 0.3"', '"100, 300"')
    text = text.replace('"0.10, 0.20, 0.40"', '"100, 200, 400"').replace('"0.14, 0.26, 0.50"', '"140, 260, 500"')
    assert inv_table(small(text)).lookup(0.2, 0.05) == pytest.approx(0.34)


def test_garbled_table_fails():
    with pytest.raises(LibertyError):
        inv_table(small((CASES / "block_timing_garbled.lib").read_text()), "cell_fall")


@pytest.mark.parametrize("old, new", [
    ('"0.08, 0.16, 0.32"', '"0.08, 0.1x, 0.32"'),
    ("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
     "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;"),
    ('index_2 ("0.01, 0.03, 0.07");\n          values ("0.08',
     'index_2 ("0.01, 0.07, 0.03");\n          values ("0.08'),
])
def test_unreadable_table_fails(old, new):
    text = (CASES / "block_timing_small.lib").read_text()
    assert old in text
    with pytest.raises(LibertyError):
        inv_table(small(text.replace(old, new)), "cell_fall")


def test_arc_reads_the_output_edge_of_an_inverting_arc():
    library = small()
    arc = timing.cell_arc(library, "inv", "A", "Y", "rise", "fall")
    assert arc.value(library, 0.2, 0.05) == pytest.approx(0.28)
    with pytest.raises(LibertyError):
        timing.cell_arc(library, "inv", "A", "Y", "rise", "rise")


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_arc_takes_the_slowest_when_case_in_either_order(first, second):
    library = conditional(first, second)
    arc = timing.cell_arc(library, "and2", "A", "Y", "rise", "rise")
    assert len(arc.timings) == 2
    assert arc.value(library, 0.2, 0.05) == pytest.approx(0.5)


def test_mistakes_miss_the_tolerance():
    library = small()
    arc = timing.cell_arc(library, "inv", "A", "Y", "rise", "fall")
    right = arc.value(library, 0.2, 0.05)
    assert timing.agrees(right, 0.28)
    assert not timing.agrees(2 * right, 0.28)
    assert not timing.agrees(arc.value(library, 0.2, 0.05, edge="rise"), 0.28)


# ============================================================================
#  STA report
# ============================================================================

def test_report_of_the_tiny_design():
    report = timing.parse_report(TINY_REPORT.read_text())
    assert timing.worst(report.setup, "setup") == ("output_setup", "q", 6.44424)
    assert timing.worst(report.hold, "hold") == ("hold", "r0/D", 1.46955)
    assert timing.worst(report.register_to_register, "register-to-register")[2] == 8.39022
    assert report.period == 10.0
    assert [pin.name for pin in report.path] == ["clk", "r0/CLK", "r0/Q", "u1/A", "u1/Y", "q"]

    arcs = timing.path_arcs(report, parse(WCS_LIB.read_text()))
    assert len(arcs) == 1
    arc = arcs[0]
    assert (arc["arc"].cell, arc["arc"].in_edge, arc["arc"].out_edge) == ("hv_inv_1", "rise", "fall")
    assert arc["sta"] == TINY_DELAY
    assert timing.agrees(arc["table"], arc["sta"])
    assert timing.telling(arc)


@pytest.mark.parametrize("values", [[1.0, -0.5, 2.0], [2.0, -0.5, 1.0], [-0.5, 1.0, 2.0]])
def test_worst_is_the_least_slack_in_any_order(values):
    ends = [("hold", f"r{number}/D", value) for number, value in enumerate(values)]
    assert timing.worst(ends, "hold")[2] == -0.5


@pytest.mark.parametrize("label", ["setup_end", "hold_end"])
def test_report_picks_the_least_slack_in_either_order(label):
    lines = TINY_REPORT.read_text().splitlines()
    found = [number for number, line in enumerate(lines) if line.startswith(f"sta: {label} ")]
    assert len(found) == 2
    first, second = found
    lines[first], lines[second] = lines[second], lines[first]
    forward = timing.parse_report(TINY_REPORT.read_text())
    backward = timing.parse_report("\n".join(lines))
    kind = label.split("_")[0]
    assert timing.worst(getattr(backward, kind), kind) == timing.worst(getattr(forward, kind), kind)


@pytest.mark.parametrize("order", ["before", "after"])
def test_delay_calculation_of_the_slowest_when_case_is_used(order):
    text = TINY_REPORT.read_text()
    line = next(line for line in text.splitlines() if line.startswith("sta: delay_calculation u1 A Y ^ v"))
    faster = "sta: delay_calculation u1 A Y ^ v effective_load 0.02028 delay 0.15000"
    both = f"{faster}\n{line}" if order == "before" else f"{line}\n{faster}"
    report = timing.parse_report(text.replace(line, both))
    arcs = timing.path_arcs(report, parse(WCS_LIB.read_text()))
    assert arcs[0]["sta"] == TINY_DELAY


def test_report_without_slack_line_fails():
    with pytest.raises(timing.TimingError, match="slack"):
        timing.parse_report((CASES / "block_timing_no_slack.rpt").read_text())


@pytest.mark.parametrize("prefix", ["sta: done", "sta: register_to_register_end", "sta: hold_end",
                                    "sta: worst_hold_ns", "sta: critical_path end", "sta: parasitics",
                                    "sta: unit time"])
def test_report_missing_a_section_fails(prefix):
    lines = [line for line in TINY_REPORT.read_text().splitlines() if not line.startswith(prefix)]
    with pytest.raises(timing.TimingError):
        timing.parse_report("\n".join(lines))


def test_report_missing_delay_calculation_fails():
    lines = [line for line in TINY_REPORT.read_text().splitlines()
             if not line.startswith("sta: delay_calculation")]
    report = timing.parse_report("\n".join(lines))
    with pytest.raises(timing.TimingError, match="delay calculation"):
        timing.path_arcs(report, parse(WCS_LIB.read_text()))


@pytest.mark.parametrize("old, new", [
    ("sta: worst_setup_ns 6.44424", "sta: worst_setup_ns 6.4x424"),
    ("sta: worst_setup_ns 6.44424", "sta: worst_setup_ns 6.54424"),
    ("sta: unit time ns", "sta: unit time ps"),
    ("sta: clock clk period 10.00000", "sta clock clk period 10.00000"),
    ("0.17944    1.55543 v u1/Y", "0.17944 v u1/Y"),
    ("effective_load 0.02028 delay 0.17944", "effective_load 0.02028 delay 0.27944"),
])
def test_garbled_report_fails(old, new):
    text = TINY_REPORT.read_text()
    assert old in text
    with pytest.raises(timing.TimingError):
        report = timing.parse_report(text.replace(old, new))
        timing.path_arcs(report, parse(WCS_LIB.read_text()))


# ============================================================================
#  sta.tcl and timing.py runs
# ============================================================================

def run_sta(folder, **changes):
    out = folder / "sta.rpt"
    environment = dict(os.environ, STA_CORNER="wcs", STA_LIB=str(WCS_LIB),
                       STA_NETLIST=str(CASES / "block_timing_tiny.v"),
                       STA_SDC=str(CASES / "block_timing_tiny.sdc"),
                       STA_SPEF=str(CASES / "block_timing_tiny.spef"), STA_REPORT=str(out))
    for name, value in changes.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    done = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "block" / "sta.tcl")],
                          env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return done, out


def test_sta_tcl_times_the_tiny_design(tmp_path):
    done, out = run_sta(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    report = timing.parse_report(out.read_text())
    expected = timing.parse_report(TINY_REPORT.read_text())
    assert report.sta_worst == pytest.approx(expected.sta_worst, abs=1e-5)
    assert [pin.name for pin in report.path] == [pin.name for pin in expected.path]


def spef_without_net(folder, net):
    text = (CASES / "block_timing_tiny.spef").read_text()
    start = text.index(f"*D_NET {net} ")
    end = text.index("*END", start) + len("*END")
    path = folder / "short.spef"
    path.write_text(text[:start] + text[end:])
    return str(path)


@pytest.mark.parametrize("change", ["unset", "missing", "garbled", "short"])
def test_sta_tcl_fails_on_a_missing_or_bad_spef(tmp_path, change):
    value = {"unset": None, "missing": str(tmp_path / "none.spef"),
             "garbled": str(CASES / "block_timing_garbled.lib"),
             "short": spef_without_net(tmp_path, "state")}[change]
    done, out = run_sta(tmp_path, STA_SPEF=value)
    assert done.returncode != 0
    assert not out.exists()


@pytest.mark.parametrize("name", ["STA_LIB", "STA_NETLIST", "STA_SDC", "STA_REPORT", "STA_CORNER"])
def test_sta_tcl_fails_without_an_input(tmp_path, name):
    done, out = run_sta(tmp_path, **{name: None})
    assert done.returncode != 0
    assert f"{name} is not set" in done.stdout + done.stderr


def test_timing_fails_on_a_missing_netlist(tmp_path, capsys):
    status = timing.main(["--netlist", str(tmp_path / "none.v"), "--out", str(tmp_path / "t.txt")])
    assert status == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "t.txt").exists()


def test_timing_passes_the_tiny_design(tmp_path, capsys):
    status = timing.main(["--netlist", str(CASES / "block_timing_tiny.v"),
                          "--spef", str(CASES / "block_timing_tiny.spef"),
                          "--sdc", str(CASES / "block_timing_tiny.sdc"),
                          "--out", str(tmp_path / "block_timing.txt")])
    assert status == 0, capsys.readouterr().err
    for corner in timing.CORNERS:
        assert (tmp_path / f"sta_{corner}.rpt").is_file()
    assert "3. Table lookup" in (tmp_path / "block_timing.txt").read_text()


# ============================================================================
#  Verdicts of timing.py
# ============================================================================

def corner_reports(folder, text):
    """The tiny report, changed by the caller, as every corner's sta_CORNER.rpt."""
    assert text.count("sta: corner wcs\n") == 1
    for corner in timing.CORNERS:
        (folder / f"sta_{corner}.rpt").write_text(text.replace("sta: corner wcs\n", f"sta: corner {corner}\n"))
    return folder


def judge(folder, capsys):
    status = timing.main(["--reports", str(folder), "--out", str(folder / "block_timing.txt")])
    return status, capsys.readouterr().err


def test_timing_passes_the_tiny_reports(tmp_path, capsys):
    status, err = judge(corner_reports(tmp_path, TINY_REPORT.read_text()), capsys)
    assert status == 0, err
    assert err == ""


def test_timing_fails_without_a_corner_report(tmp_path, capsys):
    corner_reports(tmp_path, TINY_REPORT.read_text())
    (tmp_path / "sta_bcf.rpt").unlink()
    status, err = judge(tmp_path, capsys)
    assert status == 1
    assert "sta_bcf.rpt" in err


# The worst setup or hold end of one corner moved to the given slack, with
# STA's own worst (and, for setup, the critical path) moved along.
def slack_changes(label, slack):
    if label == "setup":
        return [("sta: setup_end output_setup q 6.44424", f"sta: setup_end output_setup q {slack}"),
                ("sta: worst_setup_ns 6.44424", f"sta: worst_setup_ns {slack}"),
                ("sta: critical_endpoint q 6.44424", f"sta: critical_endpoint q {slack}"),
                ("6.44424   slack (MET)", f"{slack}   slack ({'MET' if float(slack) >= 0 else 'VIOLATED'})")]
    return [("sta: hold_end hold r0/D 1.46955", f"sta: hold_end hold r0/D {slack}"),
            ("sta: worst_hold_ns 1.46955", f"sta: worst_hold_ns {slack}")]


@pytest.mark.parametrize("corner, label, endpoint", [("wcs", "setup", "q"), ("tt", "setup", "q"),
                                                     ("bcf", "hold", "r0/D"), ("wcs", "hold", "r0/D")])
def test_negative_slack_fails_and_names_its_endpoint(tmp_path, capsys, corner, label, endpoint):
    corner_reports(tmp_path, TINY_REPORT.read_text())
    path = tmp_path / f"sta_{corner}.rpt"
    text = path.read_text()
    for old, new in slack_changes(label, "-0.00100"):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path.write_text(text)
    status, err = judge(tmp_path, capsys)
    assert status == 1
    assert f"timing: {corner} {label} slack -0.0010 ns at {endpoint}" in err


@pytest.mark.parametrize("label", ["setup", "hold"])
def test_zero_slack_passes(tmp_path, capsys, label):
    text = TINY_REPORT.read_text()
    for old, new in slack_changes(label, "0.00000"):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    status, err = judge(corner_reports(tmp_path, text), capsys)
    assert status == 0, err


# The STA delay of u1 is moved to the wcs table's value plus or minus the
# offset. Five printed digits put the difference within 0.005 ps of it.
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset_ps, passes", [(0.99, True), (1.01, False)])
def test_table_and_sta_must_agree_to_one_picosecond(tmp_path, capsys, sign, offset_ps, passes):
    text = TINY_REPORT.read_text()
    arc = timing.path_arcs(timing.parse_report(text), parse(WCS_LIB.read_text()))[0]
    delay = f"{arc['table'] + sign * offset_ps * 1e-3:.5f}"
    assert text.count(f"{TINY_DELAY:.5f}") == 2
    status, err = judge(corner_reports(tmp_path, text.replace(f"{TINY_DELAY:.5f}", delay)), capsys)
    if passes:
        assert status == 0, err
    else:
        assert status == 1
        assert f"timing: u1 A to Y: table {arc['table']:.5f} ns, STA {delay} ns" in err


def test_frequency_comes_from_the_wcs_register_to_register_slack(tmp_path, capsys):
    corner_reports(tmp_path, TINY_REPORT.read_text())
    path = tmp_path / "sta_bcf.rpt"
    text = path.read_text()
    for label in ("register_to_register_end r0/Q r0/D", "worst_register_to_register_setup_ns"):
        assert text.count(f"sta: {label} 8.39022\n") == 1, label
        text = text.replace(f"sta: {label} 8.39022\n", f"sta: {label} 9.00000\n")
    path.write_text(text)
    status, err = judge(tmp_path, capsys)
    assert status == 0, err

    report = (tmp_path / "block_timing.txt").read_text()
    rows = {line.split()[0]: line.split()[-1] for line in report.splitlines() if "hvcells_" in line}
    assert rows == {"tt": "8.3902", "wcs": "8.3902", "bcf": "9.0000"}
    assert "8.3902 ns  (r0/Q to r0/D)" in report
    assert f"{1e3 / (10.0 - 8.39022):.1f} MHz" in report
