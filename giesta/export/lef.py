"""LEF writer"""
import argparse
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from giesta.export.cellfiles import InputError, read_layout, read_netlist

# Run as python -m giesta.export.lef CELL [CELL ...] [--build DIR]. It reads
# build/gds/CELL.gds and build/spice/CELL.spice and writes build/lef/CELL.lef.

TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"
DBU = 0.001


class CellError(Exception):
    """A cell whose GDS and netlist do not make a LEF abstract"""

    def __init__(self, reasons):
        super().__init__("; ".join(reasons))
        self.reasons = reasons


@dataclass
class RoutingLayer:
    name: str
    drawing: tuple
    pin: tuple
    label: tuple
    fill: tuple | None = None


@dataclass
class Abstract:
    name: str
    box: db.Box
    dbu: float
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)


def routing_layer_names(text, source):
    """Return the names of the ROUTING layers of a technology LEF, bottom first."""
    names = []
    current = None
    for raw in text.splitlines():
        words = raw.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue

        # Open a layer block, which a LAYER statement ending in ';' does not
        if words[0] == "LAYER" and len(words) == 2 and current is None:
            current = words[1]
        elif words[0] == "END" and current is not None and words[1:2] == [current]:
            current = None
        elif words[0] == "TYPE" and current is not None and words[1:2] == ["ROUTING"]:
            names.append(current)
    if not names:
        raise InputError(f"{source} defines no ROUTING layer")
    return names


def parse_layer_map(text, source):
    """Return {LEF name: {purpose: (layer, datatype)}} from the kit's stream layer map."""
    found = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 4 or not (words[2].isdigit() and words[3].isdigit()):
            raise InputError(f"{source}:{number}: cannot parse the line '{raw.strip()}'")
        name, kinds, layer, datatype = words[0], set(words[1].split(",")), int(words[2]), int(words[3])

        # Name each entry by its purpose
        if name == "NAME":
            if not words[1].endswith("/PIN"):
                continue
            name, purpose = words[1][:-len("/PIN")], "label"
        elif "NET" in kinds:
            purpose = "drawing"
        elif kinds == {"PIN", "LEFPIN"}:
            purpose = "pin"
        elif kinds == {"FILL"}:
            purpose = "fill"
        else:
            continue
        found.setdefault(name, {})[purpose] = (layer, datatype)
    return found


def routing_layers(pdk_root):
    """Return the kit's routing layers with their GDS numbers."""
    if not pdk_root:
        raise InputError("PDK_ROOT is not set, so the kit's technology LEF cannot be found")
    tech = Path(pdk_root) / TECH_LEF
    mapping = Path(pdk_root) / LAYER_MAP
    texts = {}
    for path in (tech, mapping):
        try:
            texts[path] = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise InputError(f"cannot read {path}: {error}") from None
    numbers = parse_layer_map(texts[mapping], mapping)

    # Keep the technology LEF's names and order
    layers = []
    for name in routing_layer_names(texts[tech], tech):
        entry = numbers.get(name, {})
        missing = [purpose for purpose in ("drawing", "pin", "label") if purpose not in entry]
        if missing:
            raise InputError(f"{mapping} gives no {' or '.join(missing)} layer for the routing layer {name}")
        layers.append(RoutingLayer(name, entry["drawing"], entry["pin"], entry["label"], entry.get("fill")))
    return layers


def subcircuit_ports(text, cell, source):
    """Return the ports of the .subckt line of a cell."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found = []
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            found.append([word for word in words[2:] if "=" not in word and word.lower() != "params:"])
    if not found:
        raise InputError(f"{source} has no .subckt {cell}")
    if len(found) > 1:
        raise InputError(f"{source} defines .subckt {cell} {len(found)} times")
    ports = found[0]
    if not ports:
        raise InputError(f"{source}: .subckt {cell} has no port")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise InputError(f"{source}: .subckt {cell} names the port {', '.join(repeated)} twice")
    return ports


def read_inputs(cell, build):
    """Return the netlist's ports and the GDS layout of a cell."""
    text, spice = read_netlist(cell, build)
    ports = subcircuit_ports(text, cell, spice)
    layout = read_layout(cell, build)

    # Keep the kit's LEF database of 1000 units a micron
    if abs(layout.dbu - DBU) > 1e-12:
        gds = build / "gds" / f"{cell}.gds"
        raise InputError(f"{gds} has a database unit of {layout.dbu:g} um, and the kit's LEF needs {DBU:g} um")
    return ports, layout


def region(layout, cell, number, flat):
    """Return the shapes of one GDS layer, flattened or of the cell alone, merged."""
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index) if flat else cell.shapes(index)
    return db.Region(shapes).merged()


def texts(layout, cell, numbers):
    """Return (text, point) of every label of the cell itself on the given GDS layers."""
    found = []
    for number in numbers:
        index = layout.find_layer(*number)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text_string, shape.text_pos))
    return found


def where(point, dbu):
    return f"({point.x * dbu:g}, {point.y * dbu:g})"


def pin_reasons(layer, pins, drawing, labels, ports, dbu):
    """Return the port of each pin shape of one layer, and the misses."""
    reasons = []
    owners = {}

    # Refuse a label that stands on no pin shape or names no port
    for text, point in labels:
        shapes = [polygon for polygon in pins.each() if polygon.inside(point)]
        if not shapes:
            reasons.append(f"label {text} on {layer} at {where(point, dbu)} has no pin shape under it")
            continue
        if text not in ports:
            reasons.append(f"pin label {text} on {layer} at {where(point, dbu)} is no port of the netlist")
            continue
        for polygon in shapes:
            owners.setdefault(polygon, set()).add(text)

    # Refuse a pin shape that is unlabelled, shared or off its metal
    assigned = {}
    for polygon in pins.each():
        names = sorted(owners.get(polygon, ()))
        corner = where(polygon.bbox().p1, dbu)
        if not names:
            reasons.append(f"pin shape on {layer} at {corner} has no label")
        elif len(names) > 1:
            reasons.append(f"pin shape on {layer} at {corner} holds the labels of {' and '.join(names)}")
        elif not (db.Region(polygon) - drawing).is_empty():
            reasons.append(f"pin shape of {names[0]} on {layer} at {corner} is not covered by {layer} drawing")
        else:
            assigned.setdefault(names[0], db.Region()).insert(polygon)
    return assigned, reasons


def abstract(cell_name, ports, layout, layers):
    """Return the abstract of a cell: its box, the pin shapes of each port and the other metal."""
    top = layout.cell(cell_name)
    dbu = layout.dbu
    result = Abstract(cell_name, top.bbox(), dbu, pins={port: {} for port in ports})
    reasons = []
    if result.box.empty():
        raise CellError(["the cell holds no shape"])

    for layer in layers:
        numbers = [layer.drawing, layer.pin] + ([layer.fill] if layer.fill else [])
        metal = db.Region()
        for number in numbers:
            metal += region(layout, top, number, flat=True)
        metal.merge()
        drawing = region(layout, top, layer.drawing, flat=True)
        pins = region(layout, top, layer.pin, flat=False)
        labels = texts(layout, top, [layer.drawing, layer.pin, layer.label])

        # Give each port its pin shapes
        assigned, missed = pin_reasons(layer.name, pins, drawing, labels, ports, dbu)
        reasons += missed
        for port, shapes in assigned.items():
            result.pins[port][layer.name] = shapes

        # Cover all other metal of the layer
        rest = (metal - pins).merged()
        if not rest.is_empty():
            result.obstructions[layer.name] = rest

    # Refuse a port with no pin shape
    for port in ports:
        if not result.pins[port]:
            reasons.append(f"port {port} has no pin shape with its label in the GDS")
    if reasons:
        raise CellError(reasons)
    return result


def pieces(shapes):
    """Return the rectangles and other convex polygons that make up a region, in a fixed order."""
    found = []
    for polygon in shapes.each():
        found += polygon.decompose_convex(db.Polygon.PO_any)
    return sorted(found, key=lambda piece: (piece.bbox().bottom, piece.bbox().left, piece.bbox().top,
                                           piece.bbox().right, str(piece)))


def microns(value, dbu):
    text = f"{value * dbu:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def geometry_lines(shapes, dbu, indent):
    """Return the RECT and POLYGON lines of a region."""
    lines = []
    for piece in pieces(shapes):
        if piece.is_box():
            box = piece.bbox()
            corners = (box.left, box.bottom, box.right, box.top)
            lines.append(f"{indent}RECT {' '.join(microns(value, dbu) for value in corners)} ;")
        else:
            points = " ".join(f"{microns(point.x, dbu)} {microns(point.y, dbu)}" for point in piece.each_point())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def lef_text(result, sources):
    """Return the LEF of one abstract."""
    dbu = result.dbu
    box = result.box
    lines = [f"# {result.name}: written by giesta.export.lef from {sources}; do not edit",
             "VERSION 5.7 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             f"MACRO {result.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {result.name} ;",
             f"  ORIGIN {microns(-box.left, dbu)} {microns(-box.bottom, dbu)} ;",
             f"  SIZE {microns(box.width(), dbu)} BY {microns(box.height(), dbu)} ;"]

    # Write one PIN a port, in the netlist's order
    for port, shapes in result.pins.items():
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", "    USE SIGNAL ;", "    PORT"]
        for layer, region_of_layer in shapes.items():
            lines.append(f"      LAYER {layer} ;")
            lines += geometry_lines(region_of_layer, dbu, "        ")
        lines += ["    END", f"  END {port}"]

    # Write the obstructions of every routing layer
    if result.obstructions:
        lines.append("  OBS")
        for layer, shapes in result.obstructions.items():
            lines.append(f"    LAYER {layer} ;")
            lines += geometry_lines(shapes, dbu, "      ")
        lines.append("  END")
    lines += [f"END {result.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(path.name + ".partial")
    scratch.write_text(text)
    os.replace(scratch, path)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m giesta.export.lef",
                                     description="Write the LEF abstract of each cell from its GDS and netlist.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    options = parser.parse_args(arguments)
    build = Path(options.build)

    # Read the kit's routing layers
    try:
        layers = routing_layers(os.environ.get("PDK_ROOT"))
    except InputError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 2

    # Make every abstract before writing any
    texts_by_cell = {}
    status = 0
    for cell in options.cells:
        start = time.perf_counter()
        try:
            ports, layout = read_inputs(cell, build)
            result = abstract(cell, ports, layout, layers)
        except InputError as error:
            print(f"lef: {cell}: {error}", file=sys.stderr)
            status = 2
            continue
        except CellError as error:
            for reason in error.reasons:
                print(f"lef: {cell}: {reason}", file=sys.stderr)
            status = max(status, 1)
            continue
        sources = f"gds/{cell}.gds and spice/{cell}.spice"
        texts_by_cell[cell] = lef_text(result, sources)
        count = sum(len(pieces(shapes)) for shapes in result.obstructions.values())
        print(f"lef: {cell}: {len(result.pins)} port(s), {count} obstruction shape(s) on "
              f"{len(result.obstructions)} layer(s), {microns(result.box.width(), result.dbu)} by "
              f"{microns(result.box.height(), result.dbu)} um ({time.perf_counter() - start:.3f} s)")

    # Write nothing when any cell failed, and drop the failed cells' stale abstracts
    if status:
        for cell in options.cells:
            stale = build / "lef" / f"{cell}.lef"
            if cell not in texts_by_cell and stale.exists():
                stale.unlink()
                print(f"lef: {cell}: removed the stale {stale}", file=sys.stderr)
        print(f"lef: {len(options.cells) - len(texts_by_cell)} of {len(options.cells)} cells failed; "
              "no LEF was written", file=sys.stderr)
        return status
    for cell, text in texts_by_cell.items():
        write_atomic(build / "lef" / f"{cell}.lef", text)
    print(f"lef: wrote {len(texts_by_cell)} abstract(s) to {build / 'lef'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
