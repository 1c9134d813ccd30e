# ----------------------------------------------------------------------------
#  test_grid_rules.py    power-grid shapes that the template allows
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "block" / "grid_rules.tcl"
TEMPLATE = ROOT / "spec" / "template.toml"
ODB = ROOT / "build" / "block" / "6_final.odb"

# Each case adds one special box to a copy of the routed grid in memory:
# net, layer, shape type, and the box in um with y counted from the core's
# lower edge, where a double row starts.
CASES = {
    "grid_as_built":         None,
    "metal4_strap":          ("VDDH", "Metal4", "STRIPE", 20.0, 0.0, 22.2, 60.0),
    "metal2_strap":          ("VDD", "Metal2", "STRIPE", 20.0, 0.0, 20.4, 60.0),
    "metal3_vss_rail":       ("VSS", "Metal3", "STRIPE", 0.0, 2.72, 60.0, 3.16),
    "metal3_vddh_off_line":  ("VDDH", "Metal3", "STRIPE", 0.0, 2.73, 60.0, 3.17),
    "metal3_vddh_wide":      ("VDDH", "Metal3", "STRIPE", 0.0, 2.70, 60.0, 3.18),
    "metal3_vddh_rail":      ("VDDH", "Metal3", "STRIPE", 0.0, 2.72 + 7.56, 60.0, 3.16 + 7.56),
    "metal3_vddh_vertical":  ("VDDH", "Metal3", "STRIPE", 20.72, 0.0, 21.16, 60.0),
    "metal1_vddh_stripe":    ("VDDH", "Metal1", "STRIPE", 0.0, 2.72, 60.0, 3.16),
    "metal1_vdd_followpin":  ("VDD", "Metal1", "FOLLOWPIN", 0.0, 3.56, 60.0, 4.00),
    "metal1_vddh_followpin": ("VDDH", "Metal1", "FOLLOWPIN", 0.0, 3.56, 60.0, 4.00),
    "metal5_fill_in_band":   ("VDD", "Metal5", "DRCFILL", 20.0, 3.78 - 0.46, 22.0, 3.78 + 0.46),
    "metal5_fill_past":      ("VDD", "Metal5", "DRCFILL", 20.0, 3.78 - 0.46, 22.0, 3.78 + 0.47),
    "metal4_fill_vddh":      ("VDDH", "Metal4", "DRCFILL", 20.0, 4.62 - 0.46, 22.0, 4.62 + 0.46),
    "metal2_fill_vddh":      ("VDDH", "Metal2", "DRCFILL", 20.0, 4.62 - 0.20, 22.0, 4.62 + 0.20),
    "topmetal1_strap":       ("VDDH", "TopMetal1", "STRIPE", 30.0, 0.0, 32.2, 60.0),
    "topmetal2_strap":       ("VSS", "TopMetal2", "STRIPE", 40.0, 0.0, 42.2, 60.0),
    "gatpoly_strap":         ("VDDH", "GatPoly", "STRIPE", 30.0, 0.0, 32.2, 60.0),
}


def openroad(script):
    return subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


@pytest.fixture(scope="module")
def refused(tmp_path_factory):
    assert ODB.is_file(), f"{ODB} is not built; make block writes it"
    lines = [f"source {RULES}",
             f"read_db {ODB}",
             f"set template [template_values {TEMPLATE}]",
             "set block [ord::get_db_block]",
             "set tech [[ord::get_db] getTech]",
             "set core_y [expr {double([[$block getCoreArea] yMin]) / 1000.0}]",
             "proc dbu {value} { return [expr {round($value * 1000)}] }"]
    for name, case in CASES.items():
        if case is None:
            lines.append(f'puts "case {name} [llength [stripes_refused $block $template $core_y]]"')
            continue
        net, layer, shape, x0, y0, x1, y1 = case
        lines += [f"set wire [odb::dbSWire_create [$block findNet {net}] ROUTED]",
                  f"odb::dbSBox_create $wire [$tech findLayer {layer}] [dbu {x0}] "
                  f"[dbu [expr {{$core_y + {y0}}}]] [dbu {x1}] [dbu [expr {{$core_y + {y1}}}]] {shape}",
                  f'set found [stripes_refused $block $template $core_y]',
                  f'puts "case {name} [llength $found] [lindex $found 0]"',
                  "odb::dbSWire_destroy $wire"]
    script = tmp_path_factory.mktemp("grid") / "cases.tcl"
    script.write_text("\n".join(lines) + "\n")
    done = openroad(script)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {}
    for line in done.stdout.splitlines():
        if line.startswith("case "):
            words = line.split(maxsplit=3)
            found[words[1]] = (int(words[2]), words[3] if len(words) > 3 else "")
    assert set(found) == set(CASES), done.stdout
    return found


def test_built_grid_keeps_the_rules(refused):
    assert refused["grid_as_built"][0] == 0


@pytest.mark.parametrize("name", ["metal4_strap", "metal2_strap", "metal3_vss_rail",
                                  "metal3_vddh_off_line", "metal3_vddh_wide",
                                  "metal3_vddh_vertical", "metal1_vddh_stripe",
                                  "metal1_vddh_followpin", "metal5_fill_past", "metal2_fill_vddh",
                                  "gatpoly_strap"])
def test_forbidden_shape_is_refused(refused, name):
    count, first = refused[name]
    assert count == 1, first
    net, layer = CASES[name][:2]
    assert first.startswith(f"{net} {layer} ")


@pytest.mark.parametrize("name, reason", [
    ("metal1_vddh_followpin", "Metal1 holds only the VSS and VDD followpins"),
    ("gatpoly_strap",         "GatPoly is not a layer of the grid"),
])
def test_refusal_gives_its_reason(refused, name, reason):
    assert refused[name][1].endswith(f": {reason}")


@pytest.mark.parametrize("name", ["metal3_vddh_rail", "metal5_fill_in_band", "metal4_fill_vddh",
                                  "metal1_vdd_followpin", "topmetal1_strap", "topmetal2_strap"])
def test_allowed_shape_passes(refused, name):
    assert refused[name][0] == 0, refused[name][1]


# ============================================================================
#  Template reader
# ============================================================================

def read_template(path):
    script = path.parent / "read.tcl"
    script.write_text(f"source {RULES}\nputs [dict get [template_values {path}] vddh_rail_centres_um]\n")
    return openroad(script)


def test_template_is_read(tmp_path):
    copy = tmp_path / "template.toml"
    copy.write_text(TEMPLATE.read_text())
    done = read_template(copy)
    assert done.returncode == 0, done.stderr
    assert "2.94 4.62" in done.stdout


def test_template_without_a_key_fails(tmp_path):
    short = tmp_path / "template.toml"
    short.write_text("\n".join(line for line in TEMPLATE.read_text().splitlines()
                               if not line.startswith("band_clearance_um")) + "\n")
    done = read_template(short)
    assert done.returncode != 0
    assert "has no band_clearance_um" in done.stdout + done.stderr


def test_garbled_template_line_fails(tmp_path):
    garbled = tmp_path / "template.toml"
    garbled.write_text(TEMPLATE.read_text() + "band clearance 0.24\n")
    done = read_template(garbled)
    assert done.returncode != 0
    assert "can't read the line" in done.stdout + done.stderr
