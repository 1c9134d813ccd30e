# ----------------------------------------------------------------------------
#  test_block_function.py    mapped crc8_rm against its RTL
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "block" / "crc8_rm.v"
MODELS = sorted(str(path) for path in (ROOT / "cells").glob("hv_*/hv_*.v"))


def simulate(tmp_path, netlist_text):
    mapped = tmp_path / "mapped.v"
    mapped.write_text(re.sub(r"^module crc8_rm\(", "module crc8_rm_mapped(", netlist_text, count=1,
                             flags=re.MULTILINE))
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "block" / "crc8_rm_tb.sv"),
                    str(ROOT / "block" / "crc8_rm.sv"), str(mapped), *MODELS],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    found = re.search(r"^tb: (\d+) cycles, (\d+) mismatches$", done.stdout, flags=re.MULTILINE)
    assert found, done.stdout
    return int(found.group(1)), int(found.group(2))


def test_mapped_netlist_matches_the_rtl(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is not built; make block writes it"
    cycles, mismatches = simulate(tmp_path, NETLIST.read_text())
    assert cycles == 2000 and mismatches == 0


def test_swapped_parity_inputs_are_caught(tmp_path):
    text = NETLIST.read_text()
    swapped, count = re.subn(r"(hv_andxor3_1 u_low \(\s*\.A\()([^)]*)(\),\s*\.B\([^)]*\),\s*\.C\()([^)]*)",
                             r"\g<1>\g<4>\g<3>\g<2>", text)
    assert count == 1
    cycles, mismatches = simulate(tmp_path, swapped)
    assert mismatches > 0
