# ----------------------------------------------------------------------------
#  layers.py    SG13G2 layer names and GDS numbers
# ----------------------------------------------------------------------------
# Numbers as in the kit's KLayout layer properties (sg13g2.lyp) and its
# stream map (sg13g2.map). tests/test_layers.py compares them with the kit.

DRAWING = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "TopVia2":     (133, 0),
    "TopMetal2":   (134, 0),
    "prBoundary":  (189, 4),
}

# pin shapes and their labels, as the kit's cells carry them
PIN = {
    "Metal1": (8, 2),
    "Metal2": (10, 2),
    "Metal3": (30, 2),
}
LABEL = {
    "Metal1":    (8, 25),
    "Metal2":    (10, 25),
    "Metal3":    (30, 25),
    "Metal4":    (50, 25),
    "Metal5":    (67, 25),
    "TopMetal1": (126, 25),
    "TopMetal2": (134, 25),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
        "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}

# every metal of a placed block, with the vias that join them
ALL_METALS = METALS + ["TopMetal1", "TopMetal2"]
ALL_VIAS = {**VIAS, "TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2")}


def layer(layout, name):
    """Layer index of a drawing layer, created on first use."""
    number, datatype = DRAWING[name]
    return layout.layer(number, datatype)


def pin_layer(layout, metal):
    number, datatype = PIN[metal]
    return layout.layer(number, datatype)


def label_layer(layout, metal):
    number, datatype = LABEL[metal]
    return layout.layer(number, datatype)
