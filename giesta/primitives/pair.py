"""Common-centroid differential pair"""
from giesta.primitives import dummy_row, guard_ring
from giesta.primitives.common import (Device, Primitive, check_choice, check_range, new_design, pin, pin_box,
                                      place, rect, via)
from giesta.tech.grids import routing_grid
from giesta.tech.layers import PITCH
from giesta.tech.probe import mos_params
from giesta.tech.templates import DEVICE_CELLS

RINGS = {"nmos": ("ptap", "none"), "pmos": ("ntap", "none")}

# Rows and gate tracks in the middle, on the Metal2 grid from y = 0 down.
# The top row's active area starts at TOP_ROW and the bottom row, mirrored,
# ends at BOTTOM_ROW, so the two rows mirror about track -2. TOP_ROW keeps
# 180 nm between a gate's contact pad and its via pad on the nearest track,
# because a shorter stub between them is a Metal1 notch.
GATE_TRACKS = {"top": {"A": 0, "B": -1}, "bottom": {"A": -3, "B": -4}}
TOP_ROW = 780
BOTTOM_ROW = -4 * PITCH["Metal2"] - TOP_ROW

# Gate poly, contact and Metal1 pad towards the middle, in nm from the row's edge
POLY_END = 470
GATE_CONTACT = 320

# Space from the dummy combs to the first drain track, and from the
# device's outermost layer to the guard ring
TRACK_START = 700
RING_CLEARANCE = dummy_row.TIE_CLEARANCE
OXIDE_MARGIN = dummy_row.OXIDE_MARGIN

# Refuse gates under 0.45 um: half a column pitch must hold a gate stub,
# a gate strap's via pad and the Metal1 space between them
MINIMUM_LENGTH = 0.45


def check(device, w, l, fingers, multiplier, dummies, guard_ring_type):
    """Check every parameter and return the sizes in nm."""
    check_range("l", l, MINIMUM_LENGTH, 20.0, "um")
    finger_width, length = dummy_row.check_device(device, w, l, fingers, fingers_range=(2, 16))
    if fingers % 2:
        raise ValueError(f"fingers = {fingers} is not allowed: an even number from 2 to 16, "
                         f"so that each unit device has its source on both sides")
    check_range("multiplier", multiplier, 1, 8)
    check_range("dummies", dummies, 1, 4)
    check_choice("guard_ring", guard_ring_type, list(RINGS[device]))
    return finger_width, length


def unit_order(multiplier, row):
    """Return the unit devices along one row: ABBA groups on top, BAAB groups below."""
    group = ["A", "B", "B", "A"] if row == "top" else ["B", "A", "A", "B"]
    return group * multiplier


class Row:
    """One row of the pair, drawn in its own frame and mirrored for the bottom row.

    The frame's y runs away from the middle, with the active area's inner edge
    at 0, as in the PCell. base and sign map it onto the cell's y.
    """

    def __init__(self, design, base, sign):
        self.design = design
        self.base = base
        self.sign = sign

    def y(self, local):
        return self.base + self.sign * local

    def rect(self, layer, left, low, right, high):
        first, second = sorted((self.y(low), self.y(high)))
        return rect(self.design, layer, left, first, right, second)


def track_y(track):
    return track * PITCH["Metal2"]


def build(name, device, w, l, fingers, multiplier, dummies, guard_ring_type, templates, table):
    """Return a differential pair cell; w and l are in um, the rest counts."""
    finger_width, length = check(device, w, l, fingers, multiplier, dummies, guard_ring_type)
    design = new_design(name)
    cell = DEVICE_CELLS[device]
    units = 4 * multiplier
    active_fingers = units * fingers
    params = mos_params(finger_width, length, active_fingers, device)
    nets_of_unit = {"A": ("INP", "OUTP"), "B": ("INN", "OUTN")}

    # Place both rows, the bottom one mirrored so that both gate sides face the middle
    rows = {"top": place(design, templates[cell], "row_top", params, 0, TOP_ROW),
            "bottom": place(design, templates[cell], "row_bottom", params, 0, BOTTOM_ROW, transform="MX")}
    frames = {"top": Row(design, TOP_ROW, 1), "bottom": Row(design, BOTTOM_ROW, -1)}
    columns = [pin_box(rows["top"], f"SD{index}") for index in range(active_fingers + 1)]
    gates = [pin_box(rows["top"], f"G{index}") for index in range(active_fingers)]
    pitch = columns[1][0] - columns[0][0]

    # End each row with a dummy row on both sides, sharing the outer source columns
    dummies_cell = dummy_row.row_cell(f"{name}_dummies", device, finger_width, length, dummies, templates, table)
    dummy_template = dummies_cell.design.export_to_template()
    for row, base, transform in (("top", TOP_ROW, "R0"), ("bottom", BOTTOM_ROW, "MX")):
        place(design, dummy_template, f"dummies_{row}_left", None, -dummies * pitch, base, transform)
        place(design, dummy_template, f"dummies_{row}_right", None, active_fingers * pitch, base, transform)

    # Set up grids on the source and drain columns and on the gates
    column_centre = (columns[0][0] + columns[0][2]) // 2
    gate_centre = (gates[0][0] + gates[0][2]) // 2
    column_grid = routing_grid("m1m2", templates, vertical_pitch=pitch, vertical_offset=column_centre)
    gate_grid = routing_grid("m1m2", templates, vertical_pitch=pitch, vertical_offset=gate_centre)
    strap_grid = routing_grid("m2m3", templates, vertical_pitch=pitch, vertical_offset=column_centre)
    centre = active_fingers // 2

    # Take each gate down to its track in the middle
    gate_end = gates[0][1] - TOP_ROW
    gate_tracks = {}
    for row, frame in frames.items():
        order = unit_order(multiplier, row)
        for index, (left, bottom, right, top) in enumerate(gates):
            unit = order[index // fingers]
            x = (left + right) // 2
            track = GATE_TRACKS[row][unit]
            frame.rect("GatPoly", left, -POLY_END, right, gate_end + 10)
            via(design, templates, "ContPoly", x, frame.y(-GATE_CONTACT))
            low, high = sorted((frame.y(-GATE_CONTACT), track_y(track)))
            rect(design, "Metal1", x - 80, low, x + 80, high)
            design.via(gate_grid, [index, track])
            gate_tracks.setdefault((unit, track), []).append(x)

    # Run each gate track over its gates, and join the two tracks of a gate on
    # Metal1 beside the centre column, where no gate stub runs. Bridge a strap's
    # via pad to the stub pads beside it on the same track, because at short
    # gates the pads stand closer than the Metal1 space.
    gate_straps = {"A": centre - 1, "B": centre + 1}
    gate_wires = {}
    for (unit, track), xs in gate_tracks.items():
        strap = gate_straps[unit]
        strap_x = column_centre + strap * pitch
        design.via(column_grid, [strap, track])
        near = [x for x in xs if abs(x - strap_x) < pitch]
        if near:
            rect(design, "Metal1", min(near + [strap_x]) - 145, track_y(track) - 145,
                 max(near + [strap_x]) + 145, track_y(track) + 145)
        gate_wires[unit, track] = rect(design, "Metal2", min(xs + [strap_x]) - 145, track_y(track) - 100,
                                       max(xs + [strap_x]) + 145, track_y(track) + 100)
    for unit, strap in gate_straps.items():
        design.route(column_grid, [[strap, GATE_TRACKS["top"][unit]], [strap, GATE_TRACKS["bottom"][unit]]])

    # Run sources and drains away from the middle to their Metal2 tracks. The
    # bottom row takes its drain tracks in the other order, so each side gets
    # one near and one far track.
    first = -(-(TOP_ROW + finger_width + dummy_row.COMB_TOP + TRACK_START) // PITCH["Metal2"])
    drain_tracks = {"top": {"S": first, "OUTP": first + 1, "OUTN": first + 2},
                    "bottom": {"S": -4 - first, "OUTN": -5 - first, "OUTP": -6 - first}}
    drain_wires = {}
    for row, frame in frames.items():
        order = unit_order(multiplier, row)
        nets = []
        for unit in order:
            nets += ["S", nets_of_unit[unit][1]] * (fingers // 2)
        nets.append("S")
        for net, track in drain_tracks[row].items():
            indexes = [index for index, column_net in enumerate(nets) if column_net == net]
            for index in indexes:
                left, bottom, right, top = columns[index]
                low, high = sorted((frame.y(finger_width - 100), track_y(track)))
                rect(design, "Metal1", left, low, right, high)
                design.via(column_grid, [index, track])
            drain_wires[row, net] = design.route(column_grid, [[min(indexes + [centre - 2]), track],
                                                               [max(indexes + [centre + 2]), track]])

    # Join the top and bottom tracks of each drain and the source on Metal3 over the rows
    drain_straps = {"OUTP": centre - 2, "S": centre, "OUTN": centre + 2}
    for net, strap in drain_straps.items():
        top, bottom = drain_tracks["top"][net], drain_tracks["bottom"][net]
        design.via(strap_grid, [strap, top])
        design.via(strap_grid, [strap, bottom])
        design.route(strap_grid, [[strap, bottom], [strap, top]])

    # Label the ports on the top row's tracks
    for net in ("S", "OUTP", "OUTN"):
        wire = drain_wires["top", net]
        (left, bottom), (right, top) = wire.bbox
        pin(design, net, "Metal2", int(left) - int(wire.hextension), int(bottom) - int(wire.vextension),
            int(right) + int(wire.hextension), int(top) + int(wire.vextension))
    for unit, net in (("A", "INP"), ("B", "INN")):
        (left, bottom), (right, top) = gate_wires[unit, GATE_TRACKS["top"][unit]].bbox
        pin(design, net, "Metal2", int(left), int(bottom), int(right), int(top))

    # Surround both rows with a guard ring, or tie the bulk with one tap bar
    activ_left = -dummies * pitch
    activ_right = columns[-1][2] + columns[0][0] + dummies * pitch
    margin = OXIDE_MARGIN[device] + RING_CLEARANCE
    inside = (activ_left - margin, track_y(drain_tracks["bottom"]["OUTP"]) - 200 - RING_CLEARANCE,
              activ_right + margin, track_y(drain_tracks["top"]["OUTN"]) + 200 + RING_CLEARANCE)
    tie = guard_ring.enclose(design, name, guard_ring_type, RINGS[device][0], inside, templates, table)

    # Describe the devices for the subcircuit
    model = dummy_row.MODELS[device]
    devices = [Device(f"D{row}{side}", dummies_cell.name, ["S", "B"])
               for row in ("T", "B") for side in ("L", "R")]
    count = 4 * multiplier * fingers
    devices.append(Device("MA", model, ["OUTP", "INP", "S", "B"], {"w": finger_width * count, "l": length,
                                                                   "ng": count}))
    devices.append(Device("MB", model, ["OUTN", "INN", "S", "B"], {"w": finger_width * count, "l": length,
                                                                   "ng": count}))
    return Primitive(name=name, design=design, ports=["INP", "INN", "OUTP", "OUTN", "S", "B"], devices=devices,
                     subcells=[dummies_cell, tie], kind="pair")
