# ----------------------------------------------------------------------------
#  connect.py    nets of a layout through its conductors
# ----------------------------------------------------------------------------
# One connectivity for the LEF writer and the decks, so that both trace a
# net over the same layers.

import klayout.db as db

from . import layers


def extract(layout, cell, metals=layers.METALS, vias=layers.VIAS, devices=False):
    """Nets of a cell through the metals and their vias, and with devices
    through diffusion, poly and contacts too.

    Returns the extracted LayoutToNetlist, {metal: Region}, {via: Region} and,
    with devices, {"GatPoly", "diffusion", "Activ": Region}."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def drawn(name):
        return extractor.make_polygon_layer(layers.layer(layout, name), name)

    parts = {}
    if devices:
        activ, poly, contact = drawn("Activ"), drawn("GatPoly"), drawn("Cont")
        diffusion = activ - poly
        extractor.register(diffusion, "diffusion")
        parts = {"GatPoly": poly, "diffusion": diffusion, "Activ": activ, "Cont": contact}
    found = {metal: drawn(metal) for metal in metals}
    for region in (*[parts[name] for name in ("diffusion", "GatPoly", "Cont") if parts],
                   *found.values()):
        extractor.connect(region)
    if devices:
        extractor.connect(parts["Cont"], parts["diffusion"])
        extractor.connect(parts["Cont"], parts["GatPoly"])
        extractor.connect(parts["Cont"], found["Metal1"])
    cuts = {}
    for via, (lower, upper) in vias.items():
        if lower not in found or upper not in found:
            continue
        cut = cuts[via] = drawn(via)
        extractor.connect(cut)
        extractor.connect(cut, found[lower])
        extractor.connect(cut, found[upper])
    extractor.extract_netlist()
    parts.pop("Cont", None)
    return extractor, found, cuts, parts
