#!/usr/bin/env python3
# ----------------------------------------------------------------------------
#  tap.py    untied body regions of the tap cell
# ----------------------------------------------------------------------------
# Magic names a p-substrate region that no tie reaches untied_substrate, and an
# NWell that no tie reaches well_*. In a cell without devices every node that
# is not a port is such a region, so each one is counted.

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pcells.netlist import read_subckt  # noqa: E402

CELL = "hv_tap_1"
ELEMENT = re.compile(r"^[crl]\w*$", re.IGNORECASE)


class NetlistError(RuntimeError):
    pass


def untied_nodes(ports, body):
    """Nodes that are neither a port nor global ground."""
    found = set()
    for words in body:
        element = words[0]
        if not ELEMENT.match(element):
            raise NetlistError(f"unexpected element {element} in a cell without devices")
        if len(words) < 4:
            raise NetlistError(f"element {element} has no value")
        for node in words[1:3]:
            if node not in ports and node != "0":
                found.add(node)
    return sorted(found)


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("tap: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        ports, lines = read_subckt(path, CELL, NetlistError)
        body = [line.split() for line in lines]
        try:
            nodes = untied_nodes(ports, body)
        except NetlistError as error:
            raise NetlistError(f"{path}: {error}") from None
    except NetlistError as error:
        print(f"tap: {error}", file=sys.stderr)
        return 2
    for node in nodes:
        print(f"* untied body region: {node}")
    print(f"untied_bodies = {len(nodes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
