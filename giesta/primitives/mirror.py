"""Current mirror"""
from giesta.primitives import dummy_row, guard_ring
from giesta.primitives.common import (GATE_METAL, POLY_BAR, Device, Primitive, check_choice, check_range, gate_bar,
                                      new_design, pin, pin_box, place, rect)
from giesta.tech.grids import routing_grid
from giesta.tech.layers import PITCH
from giesta.tech.probe import mos_params
from giesta.tech.templates import DEVICE_CELLS

RINGS = {"nmos": ("ptap", "none"), "pmos": ("ntap", "none")}

# Space from the dummy combs to the first Metal2 track, and from the
# device's outermost layer to the guard ring
TRACK_START = 700
RING_CLEARANCE = dummy_row.TIE_CLEARANCE
OXIDE_MARGIN = dummy_row.OXIDE_MARGIN


def check(device, w, l, fingers, multiplier, ratio, dummies, guard_ring_type):
    """Check every parameter and return the sizes in nm."""
    finger_width, length = dummy_row.check_device(device, w, l, fingers, fingers_range=(2, 32))
    if fingers % 2:
        raise ValueError(f"fingers = {fingers} is not allowed: an even number from 2 to 32, "
                         f"so that each unit device has its source on both sides")
    check_range("multiplier", multiplier, 1, 16)
    if not isinstance(ratio, list) or not 1 <= len(ratio) <= 8:
        raise ValueError(f"ratio = {ratio!r} is not allowed: a list of 1 to 8 outputs")
    for index, value in enumerate(ratio):
        check_range(f"ratio[{index}]", value, 1, 16)
    check_range("dummies", dummies, 1, 4)
    check_choice("guard_ring", guard_ring_type, list(RINGS[device]))
    units = multiplier * (1 + sum(ratio))
    check_range("total fingers (fingers x multiplier x (1 + sum of ratio))", units * fingers, 2, 256)
    return finger_width, length


def unit_order(counts):
    """Return the unit devices' names along the row.

    Devices with an odd count put one unit in the middle, and the rest are
    added in pairs, one at each end, taking the devices in turn. The row is
    symmetric about its centre when at most one device has an odd count.
    """
    middle = [name for name, count in counts if count % 2]
    left, right = [], []
    remaining = {name: count - (count % 2) for name, count in counts}
    while any(remaining.values()):
        for name, _ in counts:
            if remaining[name]:
                left.insert(0, name)
                right.append(name)
                remaining[name] -= 2
    return left + middle + right


def build(name, device, w, l, fingers, multiplier, ratio, dummies, guard_ring_type, templates, table):
    """Return a current mirror cell; w and l are in um, the rest counts."""
    finger_width, length = check(device, w, l, fingers, multiplier, ratio, dummies, guard_ring_type)
    design = new_design(name)
    outputs = [f"OUT{index + 1}" for index in range(len(ratio))]
    order = unit_order([("IN", multiplier)] + [(output, multiplier * value) for output, value in zip(outputs, ratio)])
    active_fingers = len(order) * fingers

    # Place the active row between two dummy rows that share its end columns
    cell = DEVICE_CELLS[device]
    row = place(design, templates[cell], "row", mos_params(finger_width, length, active_fingers, device), 0, 0)
    pitch = pin_box(row, "SD1")[0] - pin_box(row, "SD0")[0]
    dummies_cell = dummy_row.row_cell(f"{name}_dummies", device, finger_width, length, dummies, templates, table)
    dummy_template = dummies_cell.design.export_to_template()
    place(design, dummy_template, "dummies_left", None, -dummies * pitch, 0)
    place(design, dummy_template, "dummies_right", None, active_fingers * pitch, 0)
    top = finger_width

    # Name each column by the net it carries
    nets = []
    for unit in order:
        nets += ["S", unit] * (fingers // 2)
    nets.append("S")
    columns = [pin_box(row, f"SD{index}") for index in range(active_fingers + 1)]
    gates = [pin_box(row, f"G{index}") for index in range(active_fingers)]

    # Join the active gates on a poly bar with a contact on each gate
    gate_left = (gates[0][0] + gates[0][2]) // 2 - 130
    gate_right = (gates[-1][0] + gates[-1][2]) // 2 + 130
    gate_bar(design, templates, gates, 0, gate_left, gate_right)
    pin(design, "IN", "Metal1", gate_left, GATE_METAL[0], gate_right, GATE_METAL[1])

    # Tie the input device's drains down to the gate bar
    for net, (left, bottom, right, column_top) in zip(nets, columns):
        if net == "IN":
            rect(design, "Metal1", left, GATE_METAL[0], right, bottom + 100)

    # Run sources and outputs up to their Metal2 tracks
    centre_offset = (columns[0][0] + columns[0][2]) // 2
    grid = routing_grid("m1m2", templates, vertical_pitch=pitch, vertical_offset=centre_offset)
    first_track = -(-(top + dummy_row.COMB_TOP + TRACK_START) // PITCH["Metal2"])
    tracks = {net: first_track + index for index, net in enumerate(["S"] + outputs)}
    for net, track in tracks.items():
        indexes = [index for index, column_net in enumerate(nets) if column_net == net]
        y = track * PITCH["Metal2"]
        for index in indexes:
            left, bottom, right, column_top = columns[index]
            rect(design, "Metal1", left, column_top - 100, right, y)
            design.via(grid, [index, track])
        wire = design.route(grid, [[indexes[0], track], [indexes[-1], track]])
        left, bottom = (int(value) for value in wire.bbox[0])
        right, upper = (int(value) for value in wire.bbox[1])
        pin(design, net, "Metal2", left - int(wire.hextension), bottom - int(wire.vextension),
            right + int(wire.hextension), upper + int(wire.vextension))
    track_top = (first_track + len(tracks) - 1) * PITCH["Metal2"] + 200

    # Surround the row with a guard ring, or tie the bulk with one tap bar
    activ_left = -dummies * pitch
    activ_right = columns[-1][2] + columns[0][0] + dummies * pitch
    margin = OXIDE_MARGIN[device] + RING_CLEARANCE
    inside = (activ_left - margin, min(POLY_BAR[0], -OXIDE_MARGIN[device] - 180) - RING_CLEARANCE,
              activ_right + margin, track_top + RING_CLEARANCE)
    tie = guard_ring.enclose(design, name, guard_ring_type, RINGS[device][0], inside, templates, table)

    # Describe the devices for the subcircuit
    model = dummy_row.MODELS[device]
    devices = [Device("DL", dummies_cell.name, ["S", "B"]), Device("DR", dummies_cell.name, ["S", "B"])]
    for net in ["IN"] + outputs:
        count = order.count(net) * fingers
        devices.append(Device(f"M{net}", model, [net, "IN", "S", "B"],
                              {"w": finger_width * count, "l": length, "ng": count}))
    return Primitive(name=name, design=design, ports=["IN"] + outputs + ["S", "B"], devices=devices,
                     subcells=[dummies_cell, tie], kind="mirror")

