"""xschem symbol writer"""
import re

# Pin pitch and pin stub length, on xschem's 10 unit snap grid
PITCH = 20
STUB = 20
GRID = 10
PIN_HALF = 2.5

# Text sizes and the width of one character at each, in xschem units
LABEL_SIZE = 0.2
NAME_SIZE = 0.3
LABEL_CHARACTER = 7
NAME_CHARACTER = 10

# Ports of each side. Every other port goes to the right
TOP_PORTS = ("TOP",)
BOTTOM_PORTS = ("B", "BOT")
LEFT_PORTS = ("IN", "INP", "INN", "G", "S", "RAIL")

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
NAME_RULE = "a letter followed by letters, digits and underscores"


def check(name, ports):
    """Refuse a cell name or port list that xschem or SPICE would read wrongly."""
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise ValueError(f"name = {name!r} is not allowed: {NAME_RULE}")
    if not isinstance(ports, (list, tuple)) or not ports:
        raise ValueError(f"ports = {ports!r} is not allowed: a list of one port or more")
    for index, port in enumerate(ports):
        if not isinstance(port, str) or not NAME.fullmatch(port):
            raise ValueError(f"ports[{index}] = {port!r} is not allowed: {NAME_RULE}")

    # Compare without case, because SPICE node names ignore it
    first = {}
    for index, port in enumerate(ports):
        key = port.upper()
        if key in first:
            raise ValueError(f"ports[{index}] = {port!r} is not allowed: it repeats ports[{first[key]}] = "
                             f"{ports[first[key]]!r}, and port names must differ ignoring case")
        first[key] = index


def sides(ports):
    """Return the ports of each side of the symbol, each side in port order."""
    placed = {"left": [], "right": [], "top": [], "bottom": []}
    for port in ports:
        if port in TOP_PORTS:
            placed["top"].append(port)
        elif port in BOTTOM_PORTS:
            placed["bottom"].append(port)
        elif port in LEFT_PORTS:
            placed["left"].append(port)
        else:
            placed["right"].append(port)
    return placed


def snap(value):
    """Round a length up to the snap grid."""
    return -(-value // GRID) * GRID


def pin(port, number, x, y, edge_x, edge_y):
    """Return the pin box at (x, y) and its stub to the body edge.

    Give every pin sim_pinnumber, its place in the port list. xschem sorts
    the pins by it only when every pin has one, and otherwise netlists them
    in drawing order without a message.
    """
    return [f"L 4 {x} {y} {edge_x} {edge_y} {{}}",
            f"B 5 {x - PIN_HALF:g} {y - PIN_HALF:g} {x + PIN_HALF:g} {y + PIN_HALF:g} "
            f"{{name={port} dir=inout pinnumber={number} sim_pinnumber={number}}}"]


def write_text(name, ports):
    """Return the symbol text of a cell from its name and its ports in subcircuit order."""
    check(name, ports)
    placed = sides(ports)
    number = {port: index + 1 for index, port in enumerate(ports)}
    rows = max(len(placed["left"]), len(placed["right"]))

    # Stack the name, top labels, side pins and bottom labels down from the top edge
    name_y = PITCH
    top_label_y = name_y + PITCH
    first_row = top_label_y + (PITCH if placed["top"] else 0)
    bottom_label_y = first_row + PITCH * rows
    height = bottom_label_y + (PITCH if placed["bottom"] else 0)

    # Size the body to its widest row
    left_width = max((len(port) * LABEL_CHARACTER for port in placed["left"]), default=0)
    right_width = max((len(port) * LABEL_CHARACTER for port in placed["right"]), default=0)
    spread = 2 * PITCH * max(len(placed["top"]), len(placed["bottom"]))
    width = max(left_width + right_width + 4 * GRID, len(name) * NAME_CHARACTER + 4 * GRID, spread + 2 * GRID)
    half = snap(-(-width // 2))

    # Centre the body on the origin, keeping every pin on the grid
    top = -(height // 2 // GRID * GRID)
    bottom = top + height
    lines = [f"L 4 {-half} {top} {half} {top} {{}}",
             f"L 4 {half} {top} {half} {bottom} {{}}",
             f"L 4 {half} {bottom} {-half} {bottom} {{}}",
             f"L 4 {-half} {bottom} {-half} {top} {{}}",
             f"T {{@symname}} 0 {top + name_y} 0 0 {NAME_SIZE} {NAME_SIZE} {{hcenter=true vcenter=true}}",
             f"T {{@name}} {-half} {top - 2 * GRID} 0 0 {LABEL_SIZE} {LABEL_SIZE} {{}}"]

    # Draw the side pins, each label inside the body beside its pin
    for index, port in enumerate(placed["left"]):
        y = top + first_row + PITCH * index
        lines += pin(port, number[port], -half - STUB, y, -half, y)
        lines.append(f"T {{{port}}} {-half + GRID // 2} {y} 0 0 {LABEL_SIZE} {LABEL_SIZE} {{vcenter=true}}")
    for index, port in enumerate(placed["right"]):
        y = top + first_row + PITCH * index
        lines += pin(port, number[port], half + STUB, y, half, y)
        lines.append(f"T {{{port}}} {half - GRID // 2} {y} 0 1 {LABEL_SIZE} {LABEL_SIZE} {{vcenter=true}}")

    # Draw the top and bottom pins centred on the body
    for edge, edge_y, stub, label_y in (("top", top, -STUB, top_label_y), ("bottom", bottom, STUB, bottom_label_y)):
        count = len(placed[edge])
        for index, port in enumerate(placed[edge]):
            x = 2 * PITCH * index - PITCH * (count - 1)
            lines += pin(port, number[port], x, edge_y + stub, x, edge_y)
            lines.append(f"T {{{port}}} {x} {top + label_y} 0 0 {LABEL_SIZE} {LABEL_SIZE} "
                         f"{{hcenter=true vcenter=true}}")

    # Include the cell's netlist from the spice folder beside the symbol's
    # folder. Without spice_sym_def xschem finds no schematic for the cell
    # and writes an empty .subckt of it into every netlist.
    include = f"tcleval(.include [file normalize [file dirname [abs_sym_path {name}.sym]]/../spice/{name}.spice])"
    header = ["v {xschem version=3.4.7 file_version=1.2",
              f"* {name}: written by giesta.export.symbol from the port list; do not edit",
              "}",
              "G {}",
              "K {type=subcircuit",
              'format="@name @pinlist @symname"',
              'template="name=x1"',
              f'spice_sym_def="{include}"',
              "}",
              "V {}",
              "S {}",
              "E {}"]
    return "\n".join(header + lines) + "\n"


def write(primitive, path):
    text = write_text(primitive.name, primitive.ports)
    with open(path, "w") as handle:
        handle.write(text)
