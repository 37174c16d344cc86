"""Dummy row"""
from giesta.primitives import guard_ring
from giesta.primitives.common import (Device, Primitive, check_choice, check_range, nanometres, new_design, pin,
                                      pin_box, place, rect, via)
from giesta.tech.probe import mos_params
from giesta.tech.templates import DEVICE_CELLS

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# Gate contact rows above the active area, in nm from its top edge
CONTACT_CENTRE = 220
POLY_TOP = 370
COMB_BOTTOM = 90
COMB_TOP = 350

# Thick oxide margin around the active area, and the space kept beyond it to a tap
OXIDE_MARGIN = {"nmos": 270, "pmos": 620}
TIE_CLEARANCE = 600


def check_device(device, finger_width, length, fingers, fingers_range=(1, 64)):
    """Check the common MOS parameters and return (finger_width, length) in nm."""
    check_choice("device", device, list(MODELS))
    check_range("w", finger_width, 0.3, 20.0, "um")
    check_range("l", length, {"nmos": 0.45, "pmos": 0.4}[device], 20.0, "um")
    check_range("fingers", fingers, *fingers_range)
    width_nm = nanometres("w", finger_width)
    length_nm = nanometres("l", length)
    mos_params(width_nm, length_nm, 1, device)
    return width_nm, length_nm


def build(name, device, w, l, fingers, templates, table):
    """Return a standalone dummy row cell of the given finger width, length and count (um)."""
    width_nm, length_nm = check_device(device, w, l, fingers)
    row = row_cell(f"{name}_row", device, width_nm, length_nm, fingers, templates, table)

    # Tie the bulk with a tap bar below the row, as a lone row has no ring
    design = new_design(name)
    place(design, row.design.export_to_template(), "row", None, 0, 0)
    left, bottom, right, top = (int(value) for value in row.design.pins["RAIL"].xy.flatten())
    pin(design, "RAIL", "Metal1", left, bottom, right, top)
    margin = OXIDE_MARGIN[device] + TIE_CLEARANCE
    activ_right = pin_box(row.design.instances["row"], f"SD{fingers}")[2] + 70
    tap = {"nmos": "ptap", "pmos": "ntap"}[device]
    tie = guard_ring.enclose(design, name, "none", tap, (-margin, -margin, activ_right + margin, top + TIE_CLEARANCE),
                             templates, table)
    return Primitive(name=name, design=design, ports=["RAIL", "B"],
                     devices=[Device("ROW", row.name, ["RAIL", "B"])], subcells=[row, tie])


def row_cell(name, device, finger_width, length, fingers, templates, table):
    """Return a dummy row cell with its PCell origin at (0, 0), sizes in nm."""
    design = new_design(name)
    cell = DEVICE_CELLS[device]
    params = mos_params(finger_width, length, fingers, device)
    row = place(design, templates[cell], "row", params, 0, 0)
    top = finger_width

    # Extend each gate upward and contact it
    for index in range(fingers):
        left, bottom, right, gate_top = pin_box(row, f"G{index}")
        rect(design, "GatPoly", left, gate_top - 10, right, top + POLY_TOP)
        via(design, templates, "ContPoly", (left + right) // 2, top + CONTACT_CENTRE)

    # Join gates and columns with a Metal1 comb
    columns = [pin_box(row, f"SD{index}") for index in range(fingers + 1)]
    for left, bottom, right, column_top in columns:
        rect(design, "Metal1", left, column_top - 100, right, top + COMB_TOP)
    rect(design, "Metal1", columns[0][0], top + COMB_BOTTOM, columns[-1][2], top + COMB_TOP)
    pin(design, "RAIL", "Metal1", columns[0][0], top + COMB_BOTTOM, columns[-1][2], top + COMB_TOP)

    device_line = Device(name="D", model=MODELS[device], nodes=["RAIL", "RAIL", "RAIL", "B"],
                         params={"w": finger_width * fingers, "l": length, "ng": fingers})
    return Primitive(name=name, design=design, ports=["RAIL", "B"], devices=[device_line])
