#!/usr/bin/env python3
# ----------------------------------------------------------------------------
#  masters.py    no cell outside the library in the block
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pcells.textfile import read_text              # noqa: E402
from pinaccess.check import PinAccessError, macros  # noqa: E402


class MastersError(Exception):
    pass


KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign",
            "parameter", "localparam", "supply0", "supply1", "tri"}

ODB_SCRIPT = """\
read_db {odb}
set block [ord::get_db_block]
if {{$block eq "NULL"}} {{
  error "no block in {odb}"
}}
foreach instance [$block getInsts] {{
  puts "masters: instance [$instance getName] [[$instance getMaster] getName]"
}}
puts "masters: done"
"""


# ============================================================================
#  Library
# ============================================================================

def library_cells(lef):
    try:
        return set(macros(lef))
    except PinAccessError as error:
        raise MastersError(str(error)) from None


# ============================================================================
#  Mapped netlist
# ============================================================================

def netlist_instances(netlist):
    """(instance, master) of every cell instance in a structural Verilog netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise MastersError(f"{netlist}: no such netlist")
    text = re.sub(r"/\*.*?\*/", " ", read_text(path, MastersError, "netlist"), flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    if not re.search(r"\bmodule\b", text):
        raise MastersError(f"{netlist} holds no module")
    instances = []
    for statement in text.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        first = statement.split()[0]
        if first in KEYWORDS:
            continue
        found = re.match(r"^([A-Za-z_][\w$]*)\s+(?:#\s*\(.*?\)\s*)?(\\\S+|[A-Za-z_][\w$]*)\s*\(",
                         statement, flags=re.DOTALL)
        if not found:
            raise MastersError(f"{netlist}: can't read the statement '{statement[:60]}'")
        instances.append((found.group(2), found.group(1)))
    if not instances:
        raise MastersError(f"{netlist} holds no instance")
    return instances


# ============================================================================
#  Routed database
# ============================================================================

def odb_instances(odb, openroad="openroad"):
    path = Path(odb)
    if not path.is_file():
        raise MastersError(f"{odb}: no such database")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "masters.tcl"
        script.write_text(ODB_SCRIPT.format(odb=path.resolve()))
        try:
            done = subprocess.run([openroad, "-no_init", "-exit", str(script)], capture_output=True,
                                  text=True, stdin=subprocess.DEVNULL)
        except FileNotFoundError as error:
            raise MastersError(f"{openroad} can't be run: {error}") from error
    lines = done.stdout.splitlines()
    if done.returncode != 0 or "masters: done" not in lines:
        raise MastersError(f"{odb}: OpenROAD failed to list the instances\n{done.stdout}{done.stderr}")
    instances = []
    for line in lines:
        if line.startswith("masters: instance "):
            words = line.split()
            if len(words) != 4:
                raise MastersError(f"{odb}: can't read '{line}'")
            instances.append((words[2], words[3]))
    if not instances:
        raise MastersError(f"{odb} holds no instance")
    return instances


# ============================================================================
#  Check
# ============================================================================

def foreign(instances, cells):
    """Instances whose master is not a library cell, as 'instance (master)'."""
    return [f"{name} ({master})" for name, master in instances if master not in cells]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Refuse a block whose netlist or database holds a cell of another library.")
    parser.add_argument("--lef", required=True, help="the library's LEF")
    parser.add_argument("--netlist", help="mapped structural Verilog")
    parser.add_argument("--odb", help="routed OpenROAD database")
    args = parser.parse_args(argv)
    if not args.netlist and not args.odb:
        parser.error("give --netlist, --odb or both")
    try:
        cells = library_cells(args.lef)
        sources = []
        if args.netlist:
            sources.append((args.netlist, netlist_instances(args.netlist)))
        if args.odb:
            sources.append((args.odb, odb_instances(args.odb)))
    except MastersError as error:
        print(f"masters: {error}", file=sys.stderr)
        return 1
    status = 0
    for source, instances in sources:
        refused = foreign(instances, cells)
        if refused:
            status = 1
            print(f"masters: FAIL {source}: {len(refused)} of {len(instances)} instances are of no "
                  f"library cell: {', '.join(refused[:10])}", file=sys.stderr)
        else:
            used = sorted({master for _, master in instances})
            print(f"masters: PASS {source}: {len(instances)} instances, all of {', '.join(used)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
