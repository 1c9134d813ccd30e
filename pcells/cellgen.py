# ----------------------------------------------------------------------------
#  cellgen.py    common steps of the cell layout generators
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from . import draw
from . import hvcells_pcells as pc
from . import rules as r
from . import template as tpl
from . import upset
from .netlist import read_subckt

ROOT = tpl.ROOT


class Cell:
    """A cell under construction: PCell instances, wiring and the device list."""

    def __init__(self, name, template):
        pc.library()
        self.name = name
        self.template = template
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.devices = []
        self.diffusions = {}

    def place(self, pcell, x, y, mirror=False, **params):
        sub = self.layout.create_cell(pcell, pc.LIBRARY, params)
        if sub is None:
            raise RuntimeError(f"PCell {pcell} is not in {pc.LIBRARY}")
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(sub.cell_index(), trans))

    def mos(self, name, x, y, kind, w, l, gates=1, contacted="", skip=(0.0, 0.0),
            nets=None, mirror=False, stretch=(), **options):
        """Place an HvMos; record its device for the schematic check; return its geometry."""
        geometry = pc.mos_geometry(kind, w, l, gates, contacted, *skip, stretch=stretch)
        if stretch:
            options["stretch"] = ",".join(f"{value:g}" for value in stretch)
        self.place("HvMos", x, y, mirror, kind=kind, w=w, l=l, gates=gates,
                   contacted=contacted, skip_from=skip[0], skip_to=skip[1], **options)
        model = "sg13_hv_nmos" if kind == "nmos" else "sg13_hv_pmos"
        for index, gate_name in enumerate(name if isinstance(name, list) else [name]):
            self.devices.append((gate_name, model, round(w, 3), round(l, 3)))
        if mirror:
            g = geometry
            placed = pc.MosGeometry(
                g.kind, g.w, g.l, (g.activ[0] + x, y - g.activ[3], g.activ[2] + x, y - g.activ[1]),
                [(a + x, b + x) for a, b in g.gates],
                [(a + x, b + x, c) for a, b, c in g.columns],
                [(y - b, y - a) for a, b in g.contact_spans])
        else:
            placed = geometry.moved(x, y)
        if nets is not None:
            self.record(placed, nets)
        return placed

    def record(self, geometry, nets):
        """Note the diffusion box of each net of a stack, left to right, for the upset check."""
        if len(nets) != len(geometry.columns):
            raise ValueError(f"{len(nets)} nets given for {len(geometry.columns)} diffusions")
        _, y0, _, y1 = geometry.activ
        for net, (x0, x1, _) in zip(nets, geometry.columns):
            box = (r.snap(x0), r.snap(y0), r.snap(x1), r.snap(y1))
            self.diffusions.setdefault(net, []).append(box)

    def box(self, layer, x0, y0, x1, y1):
        return draw.box(self.top, layer, x0, y0, x1, y1)

    def pin(self, metal, net, x0, y0, x1, y1):
        draw.pin(self.top, metal, net, x0, y0, x1, y1)

    def write(self, path):
        self.top.flatten(True)
        self.layout.cleanup()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)


# ============================================================================
#  Schematic device list
# ============================================================================

class NetlistError(ValueError):
    pass


def subckt_ports(path, name):
    """Port order of .subckt NAME in a SPICE file."""
    return read_subckt(path, name, NetlistError)[0]


_DEVICE = re.compile(r"^\s*(x\S+)\s+(.*)$", re.IGNORECASE)


def schematic_devices(path, name):
    """(name, model, w, l) of each MOS of .subckt NAME in a SPICE schematic."""
    devices = []
    for line in read_subckt(path, name, NetlistError)[1]:
        match = _DEVICE.match(line)
        if not match:
            continue
        words = match.group(2).split()
        model = next((word for word in words if word.startswith("sg13_")), None)
        if model is None:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        device = match.group(1).upper()
        missing = [key for key in ("w", "l") if key not in params]
        if missing:
            raise NetlistError(f"{path}: {device} gives no {' and no '.join(missing)}")
        devices.append((device, model, _microns(params["w"], path, device),
                        _microns(params["l"], path, device)))
    return devices


def _microns(text, path, device):
    value = text.lower().rstrip("m")
    try:
        if value.endswith("u"):
            return round(float(value[:-1]), 3)
        return round(float(value) * 1e6, 3)
    except ValueError:
        raise NetlistError(f"{path}: {device} has the size {text!r}, which is no length") from None


def drawn_devices(cell):
    """(name, model, w, l) of each drawn device, its fingers' widths summed."""
    merged = {}
    for name, model, w, l in cell.devices:
        key = (name.upper(), model, l)
        merged[key] = merged.get(key, 0.0) + w
    return [(name, model, round(w, 3), l) for (name, model, l), w in merged.items()]


def check_devices(cell, schematic):
    """Every schematic device drawn, with its model and size; fingers may share a name."""
    wanted = sorted(schematic_devices(schematic, cell.name))
    drawn = sorted(drawn_devices(cell))
    if wanted != drawn:
        missing = sorted(set(wanted) - set(drawn))
        extra = sorted(set(drawn) - set(wanted))
        raise RuntimeError(f"{cell.name}: layout and schematic differ; "
                           f"not drawn {missing}, not in the schematic {extra}")


def check_drawn(cell, template):
    """Refuse a cell that breaks a rule of the template deck on its drawn shapes."""
    from decks import template as deck
    cell.top.flatten(True)
    wells = deck.footprint(tpl.neighbour_gds(template))[0]
    findings = deck.CellCheck(cell.layout, cell.top, template, wells=wells).drawn()
    if findings:
        shown = "; ".join(finding.line() for finding in findings[:3])
        raise RuntimeError(f"{len(findings)} findings of the template deck: {shown}")


def main(name, build):
    parser = argparse.ArgumentParser(description=f"layout of {name}")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / f"{name}.gds"))
    parser.add_argument("--spec", default=str(tpl.SPEC))
    parser.add_argument("--schematic", default=str(ROOT / "cells" / name / f"{name}.spice"))
    parser.add_argument("--cell-file", default=str(ROOT / "cells" / name / "cell.toml"))
    parser.add_argument("--upset-spec", default=str(upset.SPEC))
    args = parser.parse_args()
    try:
        template = tpl.load(args.spec)
        cell = build(template)
        check_devices(cell, args.schematic)
        check_drawn(cell, template)
        pairs, distance = upset.check_cell(name, cell.diffusions, args.cell_file, args.schematic,
                                           args.upset_spec)
    except (tpl.TemplateError, RuntimeError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for pair in pairs:
        print(f"{name}: upset pair {pair.nets[0]}/{pair.nets[1]} drains {pair.distance:.4f} um "
              f"apart (least {distance:.2f} um)")
    cell.write(args.out)
    print(f"{name}: wrote {args.out}")
    return 0
