"""Divider ladder"""
from giesta.primitives import guard_ring
from giesta.primitives.common import (Device, Primitive, check_choice, check_range, nanometres, new_design, pin,
                                      pin_box, place, rect)
from giesta.tech.probe import resistor_params
from giesta.tech.templates import RESISTOR_CELLS

RINGS = ("ptap", "none")

# Least body length of each device, in um, from the kit's PCells
MINIMUM_LENGTH = {"rppd": 0.5, "rhigh": 0.96}

# Poly space between neighbouring units, in nm. At 360 nm the units' pSD
# abuts and their SalBlock and EXTBlock overlap, so none of these layers
# leaves a gap under its own space rule, and the heads' Metal1 keeps 400 nm.
UNIT_GAP = 360

# Space from the resistors' outermost layer (EXTBlock) to the ring's inside
RING_CLEARANCE = 600


def check(device, w, l, units, dummies, guard_ring_type):
    """Check every parameter and return the body width and length in nm."""
    check_choice("device", device, list(MINIMUM_LENGTH))
    check_range("w", w, 0.5, 20.0, "um")
    check_range("l", l, MINIMUM_LENGTH[device], 100.0, "um")
    check_range("units", units, 2, 40)
    check_range("dummies", dummies, 1, 4)
    check_choice("guard_ring", guard_ring_type, list(RINGS))
    width = nanometres("w", w)
    length = nanometres("l", l)
    resistor_params(device, width, length)
    return width, length


def low_end(unit):
    """Return the head of unit k (from 1) that faces T(k-1): the units run up and down in turn."""
    return "END0" if unit % 2 else "END1"


def high_end(unit):
    """Return the head of unit k (from 1) that faces Tk."""
    return "END1" if unit % 2 else "END0"


def build(name, device, w, l, units, dummies, guard_ring_type, templates, table):
    """Return a divider ladder cell; w and l are the body of one unit in um, the rest counts."""
    width, length = check(device, w, l, units, dummies, guard_ring_type)
    design = new_design(name)
    template = templates[RESISTOR_CELLS[device]]
    params = resistor_params(device, width, length)
    pitch = width + UNIT_GAP

    # Place the row: dummies, the units in series, dummies
    names = ([f"dummy_left{index}" for index in range(dummies)] + [f"unit{unit}" for unit in range(1, units + 1)]
             + [f"dummy_right{index}" for index in range(dummies)])
    row = {instance_name: place(design, template, instance_name, params, index * pitch, 0)
           for index, instance_name in enumerate(names)}
    unit = {number: row[f"unit{number}"] for number in range(1, units + 1)}

    # Join unit k and unit k + 1 at tap Tk, on the heads that face each other
    pin(design, "T0", "Metal1", *pin_box(unit[1], low_end(1)))
    for number in range(1, units):
        left, bottom, _, top = pin_box(unit[number], high_end(number))
        right = pin_box(unit[number + 1], low_end(number + 1))[2]
        rect(design, "Metal1", left, bottom, right, top)
        pin(design, f"T{number}", "Metal1", left, bottom, right, top)
    pin(design, f"T{units}", "Metal1", *pin_box(unit[units], high_end(units)))

    # Surround the row with a guard ring, or tie the substrate with one tap bar below it
    (left, bottom), (right, top) = template.bbox(params=params)
    inside = (int(left) - RING_CLEARANCE, int(bottom) - RING_CLEARANCE,
              int(right) + (len(names) - 1) * pitch + RING_CLEARANCE, int(top) + RING_CLEARANCE)
    tie = guard_ring.enclose(design, name, guard_ring_type, "ptap", inside, templates, table)

    # Short each dummy's heads with Metal1 over its body and run it down to the bottom bar
    bar_middle = inside[1] - guard_ring.BAR_WIDTH["ptap"] // 2
    for instance_name in names[:dummies] + names[-dummies:]:
        left, _, right, _ = pin_box(row[instance_name], "END0")
        top = pin_box(row[instance_name], "END1")[3]
        rect(design, "Metal1", left, bar_middle, right, top)

    # Describe the devices for the subcircuit
    values = {"w": width, "l": length, "b": 0}
    devices = [Device(f"R{number}", device, [f"T{number - 1}", f"T{number}", "B"], dict(values))
               for number in range(1, units + 1)]
    devices += [Device(f"D{side}{index}", device, ["B", "B", "B"], dict(values))
                for side in ("L", "R") for index in range(dummies)]
    return Primitive(name=name, design=design, ports=[f"T{number}" for number in range(units + 1)] + ["B"],
                     devices=devices, subcells=[tie], kind="ladder")
