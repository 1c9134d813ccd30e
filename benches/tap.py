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

CELL = "hv_tap_1"
ELEMENT = re.compile(r"^[crl]\w*$", re.IGNORECASE)


class NetlistError(RuntimeError):
    pass


def read_subckt(text, name):
    """Ports and element lines of one .subckt, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, body, inside = None, [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise NetlistError(f"no .subckt {name}")
    if inside:
        raise NetlistError(f".subckt {name} has no .ends")
    return ports, body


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
        ports, body = read_subckt(Path(path).read_bytes().decode("utf-8"), CELL)
        nodes = untied_nodes(ports, body)
    except UnicodeDecodeError as error:
        print(f"tap: {path}: not UTF-8 text (byte {error.start})", file=sys.stderr)
        return 2
    except (OSError, NetlistError) as error:
        print(f"tap: {path}: {error}", file=sys.stderr)
        return 2
    for node in nodes:
        print(f"* untied body region: {node}")
    print(f"untied_bodies = {len(nodes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
