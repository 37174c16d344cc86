"""Shared parts of the primitives"""
from dataclasses import dataclass, field

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from giesta.tech.layers import VIAS

LIBRARY = "giesta"

# Gate bar below a MOS row, in nm from the row's active bottom edge
POLY_BAR = (-470, -150)
GATE_CONTACT = -320
GATE_METAL = (-450, -190)


@dataclass
class Primitive:
    """One generated cell with everything needed to write its views."""

    name: str
    design: Design
    ports: list
    devices: list = field(default_factory=list)
    kind: str = ""
    subcells: list = field(default_factory=list)
    fallback: list = field(default_factory=list)

    def hierarchy(self):
        """Return this cell and every subcell below it, each once, leaves first."""
        cells = []
        for subcell in self.subcells:
            for cell in subcell.hierarchy():
                if cell.name not in [known.name for known in cells]:
                    cells.append(cell)
        cells.append(self)
        return cells


@dataclass
class Device:
    """One line of the subcircuit: a kit device or a project subcell."""

    name: str
    model: str
    nodes: list
    params: dict = field(default_factory=dict)


def check_range(parameter, value, low, high, unit=""):
    """Raise ValueError naming the parameter, its value and the allowed range."""
    if not low <= value <= high:
        suffix = f" {unit}" if unit else ""
        raise ValueError(f"{parameter} = {value:g}{suffix} is out of range: allowed {low:g} to {high:g}{suffix}")


def check_choice(parameter, value, allowed):
    """Raise ValueError naming the parameter, its value and the allowed values."""
    if value not in allowed:
        raise ValueError(f"{parameter} = {value!r} is not allowed: allowed {', '.join(map(repr, allowed))}")


def nanometres(parameter, value, step=10):
    """Return a length in um as integer nm, refusing values off the given step."""
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % step:
        raise ValueError(f"{parameter} = {value:g} um is not allowed: it must be a multiple of {step} nm")
    return nm


def box(left, bottom, right, top):
    return np.array([[int(left), int(bottom)], [int(right), int(top)]])


def rect(design, layer, left, bottom, right, top, purpose="drawing"):
    """Append a rectangle on one layer and return it."""
    if right <= left or top <= bottom:
        raise ValueError(f"empty {layer} rectangle ({left}, {bottom}, {right}, {top})")
    shape = Rect(xy=box(left, bottom, right, top), layer=[layer, purpose])
    design.append(shape)
    return shape


def pin(design, name, layer, left, bottom, right, top):
    """Append a port on metal, which assemble.py draws as a pin shape with its label."""
    port = Pin(xy=box(left, bottom, right, top), layer=[layer, "pin"], netname=name, name=name)
    design.append(port)
    return port


def via(design, templates, name, x, y):
    """Append one via instance centred on (x, y)."""
    instance = templates[name].generate(name=f"{name}_{len(design.instances)}")
    instance.xy = np.array([int(x), int(y)])
    design.append(instance)
    return instance


def via_extent(name):
    """Return the half sizes (x, y) of a via's bottom and top pads."""
    definition = VIAS[name]
    half = definition["size"] // 2
    bottom = tuple(half + value for value in definition["bottom_enclosure"])
    top = tuple(half + value for value in definition["top_enclosure"])
    return bottom, top


def place(design, template, name, params, x, y, transform="R0"):
    """Generate an instance of a template and place its origin at (x, y)."""
    instance = template.generate(name=name, params=params, transform=transform)
    instance.xy = np.array([int(x), int(y)])
    design.append(instance)
    return instance


def gate_bar(design, templates, gates, base, metal_left, metal_right):
    """Join a row's gates on a poly bar below it, with a contact on each gate and Metal1 over the contacts."""
    rect(design, "GatPoly", gates[0][0], base + POLY_BAR[0], gates[-1][2], base + POLY_BAR[1])
    for left, bottom, right, top in gates:
        via(design, templates, "ContPoly", (left + right) // 2, base + GATE_CONTACT)
    rect(design, "Metal1", metal_left, base + GATE_METAL[0], metal_right, base + GATE_METAL[1])


def pin_box(instance, pin_name):
    """Return (left, bottom, right, top) of an instance's pin in the parent's coordinates."""
    corners = np.sort(instance.pins[pin_name].xy, axis=0)
    return int(corners[0][0]), int(corners[0][1]), int(corners[1][0]), int(corners[1][1])


def new_design(name):
    return Design(name=name, libname=LIBRARY)
