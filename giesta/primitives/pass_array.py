"""Segmented pass array"""
from dataclasses import dataclass

from giesta.primitives import dummy_row, guard_ring
from giesta.primitives.common import (GATE_METAL, Device, Primitive, check_choice, check_range, gate_bar,
                                      nanometres, new_design, pin, pin_box, place, rect, via)
from giesta.tech.probe import mos_params
from giesta.tech.templates import DEVICE_CELLS

MODEL = "sg13_hv_pmos"
RINGS = ("ntap", "none")

# Column pitch and active width of the kit's pmosHV PCell, in nm
COLUMN_PITCH_OVER_LENGTH = 380
ACTIVE_OVERHANG = 300

# Space from one row's active top to the next row's active bottom. It holds
# the gate end cap, the next gate bar, and keeps the PCells' pSD 320 nm apart
# (pSD.b asks 310 nm), so no pSD notch is left between rows.
ROW_GAP = 1120

# Gate spine on Metal1 left of the rows, joining every row's gate bar
SPINE = (-600, -300)

# Widen each source and drain column to hold a Via1 pad without notches
COLUMN_WIDTH = 290

# Lay Metal2 stripes over each row and Metal3 straps over the array, both
# alternating S and D, and two Metal4 plates, D over the lower half and S
# over the upper half. Wide lines keep the wide-metal spaces (M2.e to M4.f).
STRIPE_PAIR_HEIGHT = 4000
STRIPE_OVERHANG = 200
STRAP_TARGET = 1600
WIDE_SPACE = 240
PLATE_SPACE = 600

# Via cuts on a 410 nm pitch (190 nm cut, 220 nm space), each pad 290 nm.
# An array of more than 3 x 3 cuts keeps 290 nm in y (V2.b1, V3.b1).
VIA_PITCH = 410
ARRAY_PITCH = 480
VIA_PAD = 290
GRID = 5

# Keep every active point within LU.a of the n-tap, and each plate below the
# size at which Slt.i asks for slits
LATCH_UP_REACH = 20000
PLATE_LIMIT = 35000

# Space from the rows to the ring, as in the mirror
SIDE_MARGIN = dummy_row.OXIDE_MARGIN["pmos"] + dummy_row.TIE_CLEARANCE
BOTTOM_MARGIN = dummy_row.OXIDE_MARGIN["pmos"] + 180 + dummy_row.TIE_CLEARANCE


@dataclass
class Frame:
    """Where the rows, stripes, straps and plates of one array lie, in nm."""

    finger_width: int
    length: int
    fingers: int
    columns: int
    rows: int

    @property
    def pitch(self):
        return self.length + COLUMN_PITCH_OVER_LENGTH

    @property
    def row_fingers(self):
        return self.fingers * self.columns

    @property
    def active_width(self):
        return self.row_fingers * self.pitch + ACTIVE_OVERHANG

    @property
    def row_pitch(self):
        return self.finger_width + ROW_GAP

    @property
    def height(self):
        """Top of the top row's active area; the bottom row starts at 0."""
        return (self.rows - 1) * self.row_pitch + self.finger_width

    def row_bottom(self, row):
        return row * self.row_pitch

    def column_centre(self, index):
        return ACTIVE_OVERHANG // 2 + index * self.pitch

    @staticmethod
    def column_net(index):
        return "S" if index % 2 == 0 else "D"

    def stripes(self, row):
        """Return the Metal2 stripes (net, bottom, top) over one row, S lowest."""
        count = 2 * max(1, round(self.finger_width / STRIPE_PAIR_HEIGHT))
        width = (self.finger_width - (count - 1) * WIDE_SPACE) // count // GRID * GRID
        base = self.row_bottom(row)
        return [("S" if index % 2 == 0 else "D", base + index * (width + WIDE_SPACE),
                 base + index * (width + WIDE_SPACE) + width) for index in range(count)]

    def straps(self):
        """Return the Metal3 straps (net, left, right), S leftmost."""
        count = 2 * max(1, (self.active_width + WIDE_SPACE) // (2 * (STRAP_TARGET + WIDE_SPACE)))
        width = (self.active_width - (count - 1) * WIDE_SPACE) // count // 10 * 10
        return [("S" if index % 2 == 0 else "D", index * (width + WIDE_SPACE),
                 index * (width + WIDE_SPACE) + width) for index in range(count)]

    def plates(self):
        """Return the Metal4 plates {net: (left, bottom, right, top)}."""
        middle = self.height // 2 // GRID * GRID
        left, right = -STRIPE_OVERHANG, self.active_width + STRIPE_OVERHANG
        return {"D": (left, 0, right, middle - PLATE_SPACE // 2),
                "S": (left, middle + PLATE_SPACE // 2, right, self.height)}

    def inside(self):
        """Return the box that the ring or tap bar must leave free."""
        return (-SIDE_MARGIN, -BOTTOM_MARGIN, self.active_width + SIDE_MARGIN, self.height + SIDE_MARGIN)

    def tap_reach(self, ring):
        """Return the largest distance from any active point to the n-tap, in nm.

        A ring's top may grow by up to guard_ring.GROWTH_LIMIT, which is
        counted here in full.
        """
        left, bottom, right, top = self.inside()
        if ring == "none":
            return self.height - bottom
        top += guard_ring.GROWTH_LIMIT
        across = min(self.active_width / 2 - left, right - self.active_width / 2)
        middle = (bottom + top) / 2
        along = 0
        for row in range(self.rows):
            low = self.row_bottom(row)
            y = min(max(middle, low), low + self.finger_width)
            along = max(along, min(y - bottom, top - y))
        return min(across, along)


def check(w, l, fingers, columns, rows, guard_ring_type):
    """Check every parameter and return the array's Frame."""
    check_range("w", w, 1.2, 20.0, "um")
    check_range("l", l, 0.4, 5.0, "um")
    check_range("fingers", fingers, 2, 64)
    if fingers % 2:
        raise ValueError(f"fingers = {fingers} is not allowed: an even number from 2 to 64, "
                         f"so that each segment has its source on both sides")
    check_range("columns", columns, 1, 16)
    check_range("rows", rows, 1, 8)
    check_choice("guard_ring", guard_ring_type, list(RINGS))
    check_range("total fingers (fingers x columns x rows)", fingers * columns * rows, 2, 512)
    finger_width = nanometres("w", w)
    length = nanometres("l", l)
    mos_params(finger_width, length, fingers, "pmos")
    frame = Frame(finger_width, length, fingers, columns, rows)

    # Refuse an array whose middle lies too far from its n-tap (LU.a)
    reach = frame.tap_reach(guard_ring_type)
    if reach > LATCH_UP_REACH:
        raise ValueError(f"columns = {columns} and rows = {rows} are out of range for w = {w:g} um and "
                         f"guard_ring = {guard_ring_type!r}: the farthest active point would lie {reach / 1000:g} um "
                         f"from the n-tap, and LU.a allows {LATCH_UP_REACH / 1000:g} um")

    # Refuse a Metal4 plate that would need slits (Slt.i)
    for net, (left, bottom, right, top) in frame.plates().items():
        if right - left > PLATE_LIMIT and top - bottom > PLATE_LIMIT:
            raise ValueError(f"columns = {columns} and rows = {rows} are out of range for w = {w:g} um: the {net} "
                             f"plate would be {(right - left) / 1000:g} x {(top - bottom) / 1000:g} um, and Slt.i "
                             f"asks for slits above {PLATE_LIMIT / 1000:g} x {PLATE_LIMIT / 1000:g} um")
    return frame


def via_positions(low, high, pitch=VIA_PITCH):
    """Return the centres of as many via cuts as fit, pads inside, between low and high."""
    count = (high - low - VIA_PAD) // pitch + 1
    if count < 1:
        raise ValueError(f"no via fits between {low} and {high} nm")
    start = (low + high - (count - 1) * pitch) // 2 // GRID * GRID
    return [start + index * pitch for index in range(count)]


def via_array(design, templates, name, box):
    """Fill a box with via cuts and return how many were placed."""
    left, bottom, right, top = box
    xs, ys = via_positions(left, right), via_positions(bottom, top)
    if len(xs) > 3 and len(ys) > 3:
        ys = via_positions(bottom, top, ARRAY_PITCH)
    for x in xs:
        for y in ys:
            via(design, templates, name, x, y)
    return len(xs) * len(ys)


def build(name, w, l, fingers, columns, rows, guard_ring_type, templates, table):
    """Return a pass array cell; w and l are in um, the rest counts."""
    frame = check(w, l, fingers, columns, rows, guard_ring_type)
    design = new_design(name)
    params = mos_params(frame.finger_width, frame.length, fingers, "pmos")
    cell = DEVICE_CELLS["pmos"]

    # Place the segments, each sharing its outer source columns with its neighbours
    segments = {}
    for row in range(rows):
        for column in range(columns):
            segments[row, column] = place(design, templates[cell], f"segment_{row}_{column}", params,
                                          column * fingers * frame.pitch, frame.row_bottom(row))

    # Refuse a kit PCell whose columns moved, because every strap is placed from them
    first = segments[0, 0]
    centre = (pin_box(first, "SD0")[0] + pin_box(first, "SD0")[2]) // 2
    pitch = pin_box(first, "SD1")[0] - pin_box(first, "SD0")[0]
    if (centre, pitch) != (frame.column_centre(0), frame.pitch):
        raise ValueError(f"the kit's {cell} PCell puts its first column at {centre} nm with a {pitch} nm pitch, "
                         f"not at {frame.column_centre(0)} nm with {frame.pitch} nm")

    for row in range(rows):
        base = frame.row_bottom(row)
        gates = [pin_box(segments[row, column], f"G{index}") for column in range(columns)
                 for index in range(fingers)]

        # Join the row's gates on a poly bar with a contact on each gate
        last_gate = (gates[-1][0] + gates[-1][2]) // 2
        gate_bar(design, templates, gates, base, SPINE[0], last_gate + 130)

        # Widen every column over the active area
        for index in range(frame.row_fingers + 1):
            x = frame.column_centre(index)
            rect(design, "Metal1", x - COLUMN_WIDTH // 2, base, x + COLUMN_WIDTH // 2, base + frame.finger_width)

        # Lay the Metal2 stripes and drop Via1 on each column of the stripe's net
        for net, bottom, top in frame.stripes(row):
            rect(design, "Metal2", -STRIPE_OVERHANG, bottom, frame.active_width + STRIPE_OVERHANG, top)
            for index in range(frame.row_fingers + 1):
                if frame.column_net(index) == net:
                    x = frame.column_centre(index)
                    via_array(design, templates, "Via1", (x - VIA_PAD // 2, bottom, x + VIA_PAD // 2, top))

    # Join the rows' gate bars on the spine, which carries port G
    spine = (SPINE[0], GATE_METAL[0], SPINE[1], frame.row_bottom(rows - 1) + GATE_METAL[1])
    rect(design, "Metal1", *spine)
    pin(design, "G", "Metal1", *spine)

    # Run the Metal3 straps over all rows, with Via2 on each stripe of the strap's net
    plates = frame.plates()
    for net, left, right in frame.straps():
        rect(design, "Metal3", left, 0, right, frame.height)
        for row in range(rows):
            for stripe_net, bottom, top in frame.stripes(row):
                if stripe_net == net:
                    via_array(design, templates, "Via2", (left, bottom, right, top))

        # Drop Via3 where the strap runs under the plate of its net
        plate_bottom, plate_top = plates[net][1], plates[net][3]
        via_array(design, templates, "Via3", (left, plate_bottom, right, plate_top))

    # Lay the Metal4 plates, which carry ports S and D
    for net, box in plates.items():
        rect(design, "Metal4", *box)
        pin(design, net, "Metal4", *box)

    # Surround the array with an n-tap ring, or tie the well with one tap bar
    tie = guard_ring.enclose(design, name, guard_ring_type, "ntap", frame.inside(), templates, table)

    # Describe one kit device a segment, repeated, never multiplied
    devices = [Device(f"M{row}_{column}", MODEL, ["D", "G", "S", "B"],
                      {"w": frame.finger_width * fingers, "l": frame.length, "ng": fingers})
               for row in range(rows) for column in range(columns)]
    return Primitive(name=name, design=design, ports=["G", "S", "D", "B"], devices=devices, subcells=[tie],
                     kind="pass_array")
