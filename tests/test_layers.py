# ----------------------------------------------------------------------------
#  test_layers.py    own layer table against the kit's layer properties
# ----------------------------------------------------------------------------

import functools
import os
import re
from pathlib import Path
from xml.etree import ElementTree

import pytest

from pcells import layers

PROPERTIES = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech"
              / "klayout" / "tech" / "sg13g2.lyp")

# prBoundary is drawn on its boundary purpose, as in the kit's cells
PURPOSE = {"prBoundary": "boundary"}

OWN = ([(f"{name}.{PURPOSE.get(name, 'drawing')}", numbers)
        for name, numbers in layers.DRAWING.items()]
       + [(f"{metal}.pin", numbers) for metal, numbers in layers.PIN.items()]
       + [(f"{metal}.text", numbers) for metal, numbers in layers.LABEL.items()])


@functools.lru_cache(maxsize=None)
def kit_layers():
    """Layer name to (layer, datatype) from the kit's layer properties file."""
    assert PROPERTIES.is_file(), f"the kit's layer properties file {PROPERTIES} is missing"
    table = {}
    for entry in ElementTree.parse(PROPERTIES).iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.match(r"\s*(\d+)/(\d+)", source or "")
        if name and match:
            table[name.split()[0]] = (int(match[1]), int(match[2]))
    return table


def mismatches(entries):
    kit = kit_layers()
    return [f"{name}: own {numbers}, kit {kit.get(name)}"
            for name, numbers in entries if kit.get(name) != numbers]


def test_kit_table_is_read():
    kit = kit_layers()
    assert kit["Activ.drawing"] == (1, 0)
    assert kit["Metal1.pin"] == (8, 2)
    assert kit["Metal1.text"] == (8, 25)
    assert kit["prBoundary.boundary"] == (189, 4)


@pytest.mark.parametrize("name, numbers", OWN, ids=[name for name, _ in OWN])
def test_layer_matches_kit(name, numbers):
    assert mismatches([(name, numbers)]) == []


def test_wrong_entry_is_found():
    assert len(mismatches([("Activ.drawing", (1, 1)), ("Unknown.drawing", (1, 0))])) == 2
