"""Device templates"""
import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate, ParameterizedInstanceTemplate

from giesta.tech.layers import VIAS

LIBRARY = "SG13_dev"
DEVICE_CELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}
TAP_CELLS = {"ptap": "ptap1", "ntap": "ntap1"}
RESISTOR_CELLS = {"rppd": "rppd", "rhigh": "rhigh"}
CAPACITOR_CELL = "cmim"


def _box(coordinates):
    return np.array([[coordinates[0], coordinates[1]], [coordinates[2], coordinates[3]]])


def _mos_pins(entry):
    pins = {}
    columns = sorted(entry["shapes"]["Metal1"])
    gates = sorted(entry["shapes"]["GatPoly"])
    fingers = int(entry["params"]["ng"])

    # Refuse a probe whose columns or gates do not match its finger count
    if len(columns) != fingers + 1 or len(gates) != fingers or "Cont" not in entry["shapes"]:
        raise ValueError(f"PCell {entry['cell']} {entry['params']} was drawn broken "
                         f"({len(columns)} columns, {len(gates)} gates for {fingers} fingers)")
    for index, column in enumerate(columns):
        pins[f"SD{index}"] = Pin(xy=_box(column), layer=["Metal1", "drawing"], netname=f"SD{index}")
    for index, gate in enumerate(gates):
        pins[f"G{index}"] = Pin(xy=_box(gate), layer=["GatPoly", "drawing"], netname=f"G{index}")
    return pins


def _tap_pins(entry):
    metal = entry["shapes"]["Metal1"]
    left = min(box[0] for box in metal)
    bottom = min(box[1] for box in metal)
    right = max(box[2] for box in metal)
    top = max(box[3] for box in metal)
    return {"TAP": Pin(xy=_box([left, bottom, right, top]), layer=["Metal1", "drawing"], netname="TAP")}


def _resistor_pins(entry):
    ends = sorted(entry["shapes"]["Metal1"], key=lambda box: box[1])
    if len(ends) != 2 or "PolyRes" not in entry["shapes"]:
        raise ValueError(f"PCell {entry['cell']} {entry['params']} was drawn broken "
                         f"({len(ends)} Metal1 contact heads for one straight resistor)")
    return {name: Pin(xy=_box(end), layer=["Metal1", "drawing"], netname=name)
            for name, end in zip(("END0", "END1"), ends)}


def _capacitor_pins(entry):
    shapes = entry["shapes"]
    if len(shapes.get("Metal5", [])) != 1 or len(shapes.get("TopMetal1", [])) != 1 or "MIM" not in shapes:
        raise ValueError(f"PCell {entry['cell']} {entry['params']} was drawn broken "
                         f"(expected one MIM, one Metal5 plate and one TopMetal1 plate)")
    return {"BOT": Pin(xy=_box(shapes["Metal5"][0]), layer=["Metal5", "drawing"], netname="BOT"),
            "TOP": Pin(xy=_box(shapes["TopMetal1"][0]), layer=["TopMetal1", "drawing"], netname="TOP")}


def load(table):
    """Return the device and via templates that read their geometry from a ProbeTable."""
    templates = {}

    # MOS and tap PCells
    for cell in DEVICE_CELLS.values():
        templates[cell] = ParameterizedInstanceTemplate(
            libname=LIBRARY, cellname=cell,
            bbox_func=lambda params, cell=cell: _box(table.entry(cell, params)["bbox"]),
            pins_func=lambda params, cell=cell: _mos_pins(table.entry(cell, params)))
    for cell in TAP_CELLS.values():
        templates[cell] = ParameterizedInstanceTemplate(
            libname=LIBRARY, cellname=cell,
            bbox_func=lambda params, cell=cell: _box(table.entry(cell, params)["bbox"]),
            pins_func=lambda params, cell=cell: _tap_pins(table.entry(cell, params)))

    # Straight resistors and MIM capacitors
    for cell in RESISTOR_CELLS.values():
        templates[cell] = ParameterizedInstanceTemplate(
            libname=LIBRARY, cellname=cell,
            bbox_func=lambda params, cell=cell: _box(table.entry(cell, params)["bbox"]),
            pins_func=lambda params, cell=cell: _resistor_pins(table.entry(cell, params)))
    templates[CAPACITOR_CELL] = ParameterizedInstanceTemplate(
        libname=LIBRARY, cellname=CAPACITOR_CELL,
        bbox_func=lambda params: _box(table.entry(CAPACITOR_CELL, params)["bbox"]),
        pins_func=lambda params: _capacitor_pins(table.entry(CAPACITOR_CELL, params)))

    # Vias, drawn by assemble.py from the layer table
    for name, via in VIAS.items():
        half = via["size"] // 2 + max(via["bottom_enclosure"] + via["top_enclosure"])
        templates[name] = NativeInstanceTemplate(libname="giesta_via", cellname=name,
                                                 bbox=np.array([[-half, -half], [half, half]]))
    return templates
