"""Guard ring"""
from giesta.primitives.common import Primitive, check_choice, check_range, nanometres, new_design, pin, pin_box, place, rect
from giesta.tech.probe import tap_params
from giesta.tech.templates import TAP_CELLS

# Bar width of each ring. An ntap1 must be 1 um wide (NBL.a).
BAR_WIDTH = {"ptap": 780, "ntap": 1000}
WELL_MARGIN = 240
CONTACT_SPACE = 180

# The tap PCells centre their contacts along a bar, so the contacts' distance
# to a bar's end moves with its length in a 340 nm cycle. A ring's inside is
# grown in 10 nm steps until the corner contacts keep their space.
GROWTH_STEP = 10
GROWTH_LIMIT = 340


def bars(tap, left, bottom, right, top):
    """Return the four bars (x, y, width, height) of a ring whose outer box is given, in nm."""
    width = BAR_WIDTH[tap]
    return [
        (left, bottom, right - left, width),
        (left, top - width, right - left, width),
        (left, bottom + width, width, top - bottom - 2 * width),
        (right - width, bottom + width, width, top - bottom - 2 * width),
    ]


def _contact_margin(entry, across):
    """Return the least distance of the tap's contacts to its Activ edge along one axis."""
    activ = entry["shapes"]["Activ"][0]
    low, high = (activ[0], activ[2]) if across == "x" else (activ[1], activ[3])
    index = (0, 2) if across == "x" else (1, 3)
    return min(min(contact[index[0]] - low, high - contact[index[1]]) for contact in entry["shapes"]["Cont"])


def corners_legal(horizontal, vertical):
    """Tell whether the contacts of a horizontal and a vertical bar keep their space where they abut."""
    return _contact_margin(horizontal, "y") + _contact_margin(vertical, "y") >= CONTACT_SPACE


def draw(design, templates, table, tap, left, bottom, right, top, prefix="ring"):
    """Draw a closed ring of the given outer box into a design and return the Metal1 band inset."""
    cell = TAP_CELLS[tap]
    width = BAR_WIDTH[tap]
    pieces = bars(tap, left, bottom, right, top)
    entries = [table.entry(cell, tap_params(piece[2], piece[3])) for piece in pieces]

    # Refuse corners where the contacts of two abutting bars come too close
    for horizontal in entries[:2]:
        for vertical in entries[2:]:
            if not corners_legal(horizontal, vertical):
                raise ValueError(f"guard ring {right - left} x {top - bottom} nm: the corner contacts of "
                                 f"the {cell} bars would be closer than {CONTACT_SPACE} nm")

    # Place the four bars
    for index, (x, y, bar_width, bar_height) in enumerate(pieces):
        place(design, templates[cell], f"{prefix}_bar{index}", tap_params(bar_width, bar_height), x, y)

    # Lay Metal1 over the whole ring so that its corners join on metal too
    inset = min(min(metal[1] - entry["shapes"]["Activ"][0][1] for metal in entry["shapes"]["Metal1"])
                for entry in entries[:2])
    inset = min(inset, min(min(metal[0] - entry["shapes"]["Activ"][0][0] for metal in entry["shapes"]["Metal1"])
                           for entry in entries[2:]))
    rect(design, "Metal1", left + inset, bottom + inset, right - inset, bottom + width - inset)
    rect(design, "Metal1", left + inset, top - width + inset, right - inset, top - inset)
    rect(design, "Metal1", left + inset, bottom + inset, left + width - inset, top - inset)
    rect(design, "Metal1", right - width + inset, bottom + inset, right - inset, top - inset)

    # Fill an n-well ring's inside with NWell
    if tap == "ntap":
        rect(design, "NWell", left - WELL_MARGIN, bottom - WELL_MARGIN, right + WELL_MARGIN, top + WELL_MARGIN)
    return inset


def build(name, tap, inner_width, inner_height, templates, table):
    """Return a standalone guard ring cell around a box of inner_width x inner_height um."""
    check_choice("tap", tap, list(BAR_WIDTH))
    check_range("inner_width", inner_width, 1.0, 500.0, "um")
    check_range("inner_height", inner_height, 1.0, 500.0, "um")
    width_nm = nanometres("inner_width", inner_width)
    height_nm = nanometres("inner_height", inner_height)
    return ring_cell(name, tap, 0, 0, width_nm, height_nm, templates, table)


def fit_top(tap, left, bottom, right, top, table):
    """Return the least top edge, at or above the given one, at which the ring's corners are legal."""
    cell = TAP_CELLS[tap]
    width = BAR_WIDTH[tap]
    horizontal = table.entry(cell, tap_params(right - left + 2 * width, width))
    tops = range(top, top + GROWTH_LIMIT + 1, GROWTH_STEP)
    table.ensure([(cell, tap_params(width, candidate - bottom)) for candidate in tops])
    for candidate in tops:
        vertical = table.entry(cell, tap_params(width, candidate - bottom))
        if corners_legal(horizontal, vertical):
            return candidate
    raise ValueError(f"guard ring around {right - left} x {top - bottom} nm: no height up to "
                     f"{GROWTH_LIMIT} nm more keeps the {cell} corner contacts {CONTACT_SPACE} nm apart")


def ring_cell(name, tap, left, bottom, right, top, templates, table):
    """Return a ring cell whose inside is at least the given box in nm.

    The inside may grow upward by up to GROWTH_LIMIT nm, where the tap
    PCells' corner contacts need it.
    """
    design = new_design(name)
    width = BAR_WIDTH[tap]
    top = fit_top(tap, left, bottom, right, top, table)
    outer = (left - width, bottom - width, right + width, top + width)
    inset = draw(design, templates, table, tap, *outer)
    pin(design, "B", "Metal1", outer[0] + inset, outer[1] + inset, outer[2] - inset, outer[1] + width - inset)
    return Primitive(name=name, design=design, ports=["B"], devices=[],
                     fallback=[])


def outer_box(tap, left, bottom, right, top):
    """Return the outer box of a ring around the given inside."""
    width = BAR_WIDTH[tap]
    return left - width, bottom - width, right + width, top + width


def tie_cell(name, tap, inside, templates, table):
    """Return a single tap bar below the given box, for a cell without a ring."""
    design = new_design(name)
    width = BAR_WIDTH[tap]
    left, bottom, right, top = inside
    bar = place(design, templates[TAP_CELLS[tap]], "bar", tap_params(right - left, width), left, bottom - width)
    box = pin_box(bar, "TAP")
    pin(design, "B", "Metal1", *box)
    if tap == "ntap":
        margin = WELL_MARGIN
        rect(design, "NWell", left - margin, bottom - width - margin, right + margin, top)
    return Primitive(name=name, design=design, ports=["B"])


def enclose(design, name, ring, tap, inside, templates, table):
    """Place a ring of the given type around a box in nm, or a tap bar of the given tap below it for
    ring "none", label the bulk port B on it, and return the ring or bar cell."""
    if ring == "none":
        tie = tie_cell(f"{name}_tie", tap, inside, templates, table)
    else:
        tie = ring_cell(f"{name}_ring", ring, *inside, templates, table)
    place(design, tie.design.export_to_template(), "tie", None, 0, 0)
    left, bottom, right, top = (int(value) for value in tie.design.pins["B"].xy.flatten())
    pin(design, "B", "Metal1", left, bottom, right, top)
    return tie
