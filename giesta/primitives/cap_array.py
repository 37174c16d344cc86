"""MIM capacitor array"""
from giesta.primitives.common import Device, Primitive, check_range, nanometres, new_design, pin, place, rect
from giesta.tech.probe import capacitor_params
from giesta.tech.templates import CAPACITOR_CELL

MODEL = "cap_cmim"

# Unit size in um. A single column's TopMetal1 sheet must be 1.64 um wide
# (TM1.a), and 75 um each way keeps one MIM within 5625 um2 (MIM.g).
SIZE_RANGE = (2.0, 75.0)
COUNT_RANGE = (1, 16)

# Limit the units to 256, for which signoff's guide allows Magic 2 to 3 minutes
UNIT_LIMIT = 256

# Rules from the kit's DRC deck, in nm
MIM_SPACE = 600
METAL5_ENCLOSURE = 600
TOPMETAL1_SPACE = 1640
TOPVIA1_SIZE = 420
TOPVIA1_TOPMETAL1_ENCLOSURE = 420

# Keep each TopVia1 of the dummy ring one MIM space clear of the MIM, so
# that it is never read as a via on the plate
TOPVIA1_CLEARANCE = 600
RING_MARGIN = TOPVIA1_CLEARANCE + TOPVIA1_SIZE + TOPVIA1_TOPMETAL1_ENCLOSURE

# Height of the Metal5 strap below the array that carries BOT
STRAP_HEIGHT = 2000


def check(w, l, columns, rows, dummy_ring):
    """Check every parameter and return the unit size (width, length) in nm."""
    check_range("w", w, *SIZE_RANGE, "um")
    check_range("l", l, *SIZE_RANGE, "um")
    width = nanometres("w", w)
    length = nanometres("l", l)
    check_range("columns", columns, *COUNT_RANGE)
    check_range("rows", rows, *COUNT_RANGE)
    if not isinstance(dummy_ring, bool):
        raise ValueError(f"dummy_ring = {dummy_ring!r} is not allowed: allowed True, False")
    ring = 2 if dummy_ring else 0
    check_range("units (columns x rows, with the ring (columns + 2) x (rows + 2))",
                (columns + ring) * (rows + ring), 1, UNIT_LIMIT)
    return width, length


def overhang(entry):
    """Return how far the PCell's TopMetal1 plate reaches past its MIM, 0 when it stays inside."""
    mim = entry["shapes"]["MIM"][0]
    plate = entry["shapes"]["TopMetal1"][0]
    return max(0, mim[0] - plate[0], mim[1] - plate[1], plate[2] - mim[2], plate[3] - mim[3])


def unit_gap(entry, dummy_ring):
    """Return the space between the MIMs of neighbouring units in nm.

    Without a ring the units keep the MIM space, because one TopMetal1 sheet
    covers them all. With a ring, its TopMetal1 must keep the TopMetal1 space
    from the sheet although the PCell's plates may reach past their MIMs, and
    every unit takes that gap, so that the dummies sit at the units' pitch.
    """
    if not dummy_ring:
        return MIM_SPACE
    gap = max(MIM_SPACE, TOPMETAL1_SPACE + 2 * overhang(entry))
    return -(-gap // 10) * 10


def build(name, w, l, columns, rows, dummy_ring, templates, table):
    """Return a MIM capacitor array cell; w and l of one unit in um, the rest counts."""
    width, length = check(w, l, columns, rows, dummy_ring)
    design = new_design(name)
    params = capacitor_params(width, length)
    entry = table.entry(CAPACITOR_CELL, params)
    reach = overhang(entry)
    gap = unit_gap(entry, dummy_ring)
    pitch_x = width + gap
    pitch_y = length + gap

    # Place the units in a grid and the dummy ring around it
    template = templates[CAPACITOR_CELL]
    devices = []
    for row in range(rows):
        for column in range(columns):
            index = row * columns + column + 1
            place(design, template, f"unit{index}", params, column * pitch_x, row * pitch_y)
            devices.append(Device(f"C{index}", MODEL, ["TOP", "BOT"], {"w": width, "l": length}))
    ring = 1 if dummy_ring else 0
    places = [(column, row) for row in range(-ring, rows + ring) for column in range(-ring, columns + ring)
              if not (0 <= column < columns and 0 <= row < rows)]
    for index, (column, row) in enumerate(places, start=1):
        place(design, template, f"dummy{index}", params, column * pitch_x, row * pitch_y)
        devices.append(Device(f"D{index}", MODEL, ["BOT", "BOT"], {"w": width, "l": length}))

    # Join the units' top plates on one TopMetal1 sheet
    top_sheet = (-reach, -reach, (columns - 1) * pitch_x + width + reach, (rows - 1) * pitch_y + length + reach)
    rect(design, "TopMetal1", *top_sheet)
    pin(design, "TOP", "TopMetal1", *top_sheet)

    # Join every bottom plate on one Metal5 sheet
    outer = (-ring * pitch_x, -ring * pitch_y, (columns + ring - 1) * pitch_x + width,
             (rows + ring - 1) * pitch_y + length)
    margin = RING_MARGIN if dummy_ring else METAL5_ENCLOSURE
    sheet = (outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)
    rect(design, "Metal5", *sheet)

    # Tie the dummies' top plates to BOT through a TopMetal1 ring and TopVia1s outside it
    if dummy_ring:
        inner = (top_sheet[0] - gap + 2 * reach, top_sheet[1] - gap + 2 * reach,
                 top_sheet[2] + gap - 2 * reach, top_sheet[3] + gap - 2 * reach)
        rect(design, "TopMetal1", sheet[0], sheet[1], sheet[2], inner[1])
        rect(design, "TopMetal1", sheet[0], inner[3], sheet[2], sheet[3])
        rect(design, "TopMetal1", sheet[0], inner[1], inner[0], inner[3])
        rect(design, "TopMetal1", inner[2], inner[1], sheet[2], inner[3])
        offset = TOPVIA1_CLEARANCE + TOPVIA1_SIZE // 2
        for column in range(-1, columns + 1):
            x = column * pitch_x + width // 2
            top_via(design, x, outer[1] - offset)
            top_via(design, x, outer[3] + offset)
        for row in range(-1, rows + 1):
            y = row * pitch_y + length // 2
            top_via(design, outer[0] - offset, y)
            top_via(design, outer[2] + offset, y)

    # Carry BOT on a Metal5 strap below the sheet
    strap = (sheet[0], sheet[1] - STRAP_HEIGHT, sheet[2], sheet[1])
    rect(design, "Metal5", *strap)
    pin(design, "BOT", "Metal5", *strap)
    return Primitive(name=name, design=design, ports=["TOP", "BOT"], devices=devices, kind="cap_array")


def top_via(design, x, y):
    """Draw one TopVia1 cut centred on (x, y), between sheets that already enclose it."""
    half = TOPVIA1_SIZE // 2
    rect(design, "TopVia1", x - half, y - half, x + half, y + half)
