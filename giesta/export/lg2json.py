"""laygo2 Design export"""
import json

import numpy as np
from laygo2.object.physical import Instance, Pin, Rect, Text

# laygo2 0.6.9 writes templates to YAML but has no export of a whole Design,
# so this format is the project's own. Coordinates are whole nm.
FORMAT = "giesta-lg2/1"
PCELL_LIBRARY = "SG13_dev"
VIA_LIBRARY = "giesta_via"
TRANSFORMS = ("R0", "R90", "R180", "R270", "MX", "MY")


def _corners(xy):
    corners = np.sort(np.asarray(xy, dtype=float), axis=0)
    values = [corners[0][0], corners[0][1], corners[1][0], corners[1][1]]
    for value in values:
        if value != int(value):
            raise ValueError(f"coordinate {value} is not a whole number of nm")
    return [int(value) for value in values]


def _point(xy):
    point = np.asarray(xy, dtype=float).flatten()
    if point.shape != (2,) or any(value != int(value) for value in point):
        raise ValueError(f"instance origin {xy} is not a whole-nm point")
    return [int(point[0]), int(point[1])]


def design_to_dict(design, known_cells):
    """Return the JSON form of one Design; known_cells names the project subcells it may use."""
    cell = {"instances": [], "vias": [], "rects": [], "pins": [], "texts": []}
    for name, element in design.items():
        if isinstance(element, Instance):
            if element.transform not in TRANSFORMS:
                raise ValueError(f"{design.name}/{name}: transform {element.transform} is not supported")
            if element.libname == VIA_LIBRARY:
                cell["vias"].append({"via": element.cellname, "xy": _point(element.xy)})
                continue
            if element.libname == PCELL_LIBRARY:
                params = {key: str(value) for key, value in (element.params or {}).items()}
                cell["instances"].append({"name": name, "library": PCELL_LIBRARY, "cell": element.cellname,
                                          "params": params, "xy": _point(element.xy),
                                          "transform": element.transform})
            elif element.cellname in known_cells:
                cell["instances"].append({"name": name, "library": "giesta", "cell": element.cellname,
                                          "params": {}, "xy": _point(element.xy),
                                          "transform": element.transform})
            else:
                raise ValueError(f"{design.name}/{name}: cell {element.libname}/{element.cellname} "
                                 f"is neither a kit PCell nor a cell of this hierarchy")
        elif isinstance(element, Pin):
            cell["pins"].append({"name": element.netname, "layer": element.layer[0],
                                 "box": _corners(element.xy)})
        elif isinstance(element, Rect):
            left, bottom, right, top = _corners(element.xy)
            horizontal, vertical = element.hextension, element.vextension
            if horizontal != int(horizontal) or vertical != int(vertical):
                raise ValueError(f"{design.name}/{name}: wire extension ({horizontal}, {vertical}) "
                                 f"is not a whole number of nm")
            horizontal, vertical = int(horizontal), int(vertical)
            cell["rects"].append({"layer": element.layer[0], "purpose": element.layer[1],
                                  "box": [left - horizontal, bottom - vertical, right + horizontal, top + vertical]})
        elif isinstance(element, Text):
            cell["texts"].append({"layer": element.layer[0], "text": element.text, "xy": _point(element.xy[0])})
        else:
            raise ValueError(f"{design.name}/{name}: {type(element).__name__} cannot be exported")
    return cell


def export(primitive):
    """Return the JSON document of a primitive and all its subcells."""
    cells = {}
    for member in primitive.hierarchy():
        cells[member.name] = design_to_dict(member.design, set(cells))
        cells[member.name]["ports"] = list(member.ports)
        cells[member.name]["fallback"] = list(member.fallback)
    return {"format": FORMAT, "top": primitive.name, "cells": cells}


def write(primitive, path):
    with open(path, "w") as handle:
        json.dump(export(primitive), handle, indent=1)
        handle.write("\n")
