#!/usr/bin/env python3
# ----------------------------------------------------------------------------
#  stream.py    GDS of the routed block from its DEF
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pcells import gdsfile  # noqa: E402
from pcells.textfile import read_text  # noqa: E402


class StreamError(Exception):
    pass


def kit_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StreamError("PDK_ROOT is not set (it must name the folder that holds ihp-sg13g2)")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
    if not path.is_file():
        raise StreamError(f"{path}: no layer map")
    return path


def library_cells(gds_files):
    """Names of the top cells of the library's GDS files, each with shapes."""
    names = {}
    for path in gds_files:
        layout = gdsfile.read_gds(path, StreamError)
        tops = layout.top_cells()
        if len(tops) != 1:
            raise StreamError(f"{path}: {len(tops)} top cells, not one")
        top = tops[0]
        if top.bbox().empty():
            raise StreamError(f"{path}: top cell {top.name} is empty")
        names[top.name] = str(path)
    return names


def via_names(def_path, lef_files):
    """Names of the vias that the DEF's VIAS section and the LEF files define."""
    names = set()
    for path in [def_path, *lef_files]:
        inside = False
        for line in read_text(path, StreamError, "DEF or LEF file").splitlines():
            words = line.split()
            if not words:
                continue
            if path == def_path:
                if words[0] == "VIAS":
                    inside = True
                elif words[:2] == ["END", "VIAS"]:
                    inside = False
                elif inside and words[0] == "-" and len(words) > 1:
                    names.add(words[1])
            elif words[0].upper() == "VIA" and len(words) > 1:
                names.add(words[1])
    return names


def stream(def_path, lef_files, gds_files, out, top_name=None):
    for path in [def_path, *lef_files]:
        if not Path(path).is_file():
            raise StreamError(f"{path}: no such file")
    cells = library_cells(gds_files)

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(kit_map())
    config.lef_files = [str(Path(path).resolve()) for path in lef_files]
    config.read_lef_with_def = False
    # never LEF geometry: each macro comes from the library's GDS
    config.macro_resolution_mode = 2
    config.macro_layout_files = [str(Path(path).resolve()) for path in gds_files]
    options.lefdef_config = config

    layout = db.Layout()
    layout.read(str(def_path), options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StreamError(f"{def_path}: {len(tops)} top cells after reading, not one")
    top = tops[0]
    if top_name and top.name != top_name:
        raise StreamError(f"{def_path}: top cell is {top.name}, not {top_name}")

    # every instance is of a via or of a library cell that holds its GDS's shapes
    vias = {f"VIA_{name}" for name in via_names(def_path, lef_files)}
    counts = {}
    for instance in top.each_inst():
        name = instance.cell.name
        if name in vias and instance.cell.child_cells() == 0:
            continue
        if name not in cells:
            raise StreamError(f"instance of {name}, which no library GDS holds")
        if instance.cell.bbox().empty():
            raise StreamError(f"{name} came out empty; its GDS was not read in")
        counts[name] = counts.get(name, 0) + 1
    if not counts:
        raise StreamError(f"{def_path}: no instance of a library cell")

    layout.write(str(out))
    return top.name, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the routed block's GDS with KLayout.")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", action="append", required=True, help="LEF files, technology first")
    parser.add_argument("--gds", action="append", required=True, help="the library's GDS files")
    parser.add_argument("--top", default=None, help="the top cell's name, checked")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        top, counts = stream(args.def_path, args.lef, args.gds, args.out, args.top)
    except (StreamError, RuntimeError) as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    listed = ", ".join(f"{count} {name}" for name, count in sorted(counts.items()))
    print(f"stream: {args.out}: {top} with {listed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
