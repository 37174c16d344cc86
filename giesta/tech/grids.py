"""Placement and routing grids"""
import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from giesta.tech.layers import PITCH, RULES

# Lower and upper layer of each routing grid, with the via between them
PAIRS = {
    "m1m2": ("Metal1", "Metal2", "Via1"),
    "m2m3": ("Metal3", "Metal2", "Via2"),
    "m3m4": ("Metal3", "Metal4", "Via3"),
}


def placement_grid(column_pitch, row_height):
    """Return a placement grid of one hv MOS column pitch by one row height."""
    return PlacementGrid(name="placement",
                         vgrid=OneDimGrid(name="placement_x", scope=[0, column_pitch], elements=[0]),
                         hgrid=OneDimGrid(name="placement_y", scope=[0, row_height], elements=[0]))


def routing_grid(name, templates, vertical_pitch=None, vertical_offset=0, horizontal_pitch=None,
                 horizontal_offset=0):
    """Return a routing grid of one layer pair with its via template on every crossing.

    The vertical layer is the pair's first; its width is the layer's minimum,
    so a Metal1 grid set on a MOS's columns draws the column's own width.
    """
    vertical_layer, horizontal_layer, via = PAIRS[name]
    vertical_pitch = vertical_pitch or PITCH[vertical_layer]
    horizontal_pitch = horizontal_pitch or PITCH[horizontal_layer]
    vertical_width = RULES[f"{vertical_layer}.width"]
    horizontal_width = RULES[f"{horizontal_layer}.width"]
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, vertical_pitch], elements=[vertical_offset % vertical_pitch]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, horizontal_pitch],
                         elements=[horizontal_offset % horizontal_pitch]),
        vwidth=CircularMapping([vertical_width]),
        hwidth=CircularMapping([horizontal_width]),
        vextension=CircularMapping([vertical_width // 2]),
        hextension=CircularMapping([145]),
        vlayer=CircularMapping([[vertical_layer, "drawing"]], dtype=object),
        hlayer=CircularMapping([[horizontal_layer, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[vertical_layer, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[horizontal_layer, "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=np.array([[templates[via]]]), dtype=object),
        primary_grid="horizontal",
        vextension0=CircularMapping([vertical_width // 2]),
        hextension0=CircularMapping([145]),
    )
