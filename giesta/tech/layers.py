"""SG13G2 layers and rules"""

# Keep this module free of laygo2, because assemble.py imports it inside
# KLayout. Lengths are integer nm, the database unit of the kit.

# GDS layer and datatype by name and purpose
LAYERS = {
    ("Activ", "drawing"): (1, 0),
    ("GatPoly", "drawing"): (5, 0),
    ("Cont", "drawing"): (6, 0),
    ("nSD", "drawing"): (7, 0),
    ("Metal1", "drawing"): (8, 0),
    ("Metal1", "pin"): (8, 2),
    ("Metal1", "label"): (8, 25),
    ("Metal2", "drawing"): (10, 0),
    ("Metal2", "pin"): (10, 2),
    ("Metal2", "label"): (10, 25),
    ("pSD", "drawing"): (14, 0),
    ("SalBlock", "drawing"): (28, 0),
    ("Via1", "drawing"): (19, 0),
    ("Via2", "drawing"): (29, 0),
    ("Metal3", "drawing"): (30, 0),
    ("Metal3", "pin"): (30, 2),
    ("Metal3", "label"): (30, 25),
    ("NWell", "drawing"): (31, 0),
    ("nBuLay", "drawing"): (32, 0),
    ("MIM", "drawing"): (36, 0),
    ("ThickGateOx", "drawing"): (44, 0),
    ("Via3", "drawing"): (49, 0),
    ("Metal4", "drawing"): (50, 0),
    ("Metal4", "pin"): (50, 2),
    ("Metal4", "label"): (50, 25),
    ("HeatRes", "drawing"): (52, 0),
    ("Via4", "drawing"): (66, 0),
    ("Metal5", "drawing"): (67, 0),
    ("Metal5", "pin"): (67, 2),
    ("Metal5", "label"): (67, 25),
    ("EXTBlock", "drawing"): (111, 0),
    ("TopVia1", "drawing"): (125, 0),
    ("TopMetal1", "drawing"): (126, 0),
    ("TopMetal1", "pin"): (126, 2),
    ("TopMetal1", "label"): (126, 25),
    ("PolyRes", "drawing"): (128, 0),
    ("Vmim", "drawing"): (129, 0),
}

# Cuts between adjacent conductors: cut layer, cut size and the enclosure
# (x, y) that each conductor keeps around the cut. Metal1 and Metal3 run
# vertically and Metal2 and Metal4 horizontally, so a via's pad on a track
# stays within the track's width across it.
VIAS = {
    "ContPoly": {"cut": "Cont", "bottom": "GatPoly", "top": "Metal1", "size": 160,
                 "bottom_enclosure": (70, 70), "top_enclosure": (50, 50)},
    "Via1": {"cut": "Via1", "bottom": "Metal1", "top": "Metal2", "size": 190,
             "bottom_enclosure": (50, 50), "top_enclosure": (50, 5)},
    "Via2": {"cut": "Via2", "bottom": "Metal2", "top": "Metal3", "size": 190,
             "bottom_enclosure": (50, 5), "top_enclosure": (5, 50)},
    "Via3": {"cut": "Via3", "bottom": "Metal3", "top": "Metal4", "size": 190,
             "bottom_enclosure": (5, 50), "top_enclosure": (50, 5)},
}


# Widths and spaces from the kit's DRC deck
RULES = {
    "Activ.width": 150,
    "Activ.space": 210,
    "GatPoly.width": 130,
    "GatPoly.space": 180,
    "GatPoly.to_activ": 70,
    "Cont.poly_to_activ": 140,
    "Metal1.width": 160,
    "Metal1.space": 180,
    "Metal2.width": 200,
    "Metal2.space": 210,
    "Metal3.width": 200,
    "Metal3.space": 210,
    "Metal4.width": 200,
    "Metal4.space": 210,
    "NWell.space": 620,
    "ThickGateOx.width": 860,
}

# Routing pitches of Metal1 to Metal4
PITCH = {"Metal1": 420, "Metal2": 420, "Metal3": 480, "Metal4": 420}

MANUFACTURING_GRID = 5


def gds_layer(name, purpose="drawing"):
    """Return the (layer, datatype) pair of a layer name and purpose."""
    try:
        return LAYERS[(name, purpose)]
    except KeyError:
        raise ValueError(f"layer {name}/{purpose} is not in the SG13G2 layer table") from None


def microns(nm):
    """Format a length in nm as a PCell parameter string such as '2.5u'."""
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text + "u"
