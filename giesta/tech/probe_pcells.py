"""Probe of the kit's device PCells"""
import json
import sys

import klayout.db as db

# Run as klayout -zz -r giesta/tech/probe_pcells.py -rd request=REQUEST.json
# -rd output=TABLE.json with KLAYOUT_PATH at the kit's klayout folder
LIBRARY = "SG13_dev"
PROBED_LAYERS = {
    (1, 0): "Activ",
    (5, 0): "GatPoly",
    (6, 0): "Cont",
    (7, 0): "nSD",
    (8, 0): "Metal1",
    (14, 0): "pSD",
    (28, 0): "SalBlock",
    (31, 0): "NWell",
    (32, 0): "nBuLay",
    (36, 0): "MIM",
    (44, 0): "ThickGateOx",
    (67, 0): "Metal5",
    (111, 0): "EXTBlock",
    (126, 0): "TopMetal1",
    (128, 0): "PolyRes",
}


def key(cell, params):
    """Return the table key of one PCell parameter set."""
    return cell + ":" + ",".join(f"{name}={params[name]}" for name in sorted(params))


def fail(message):
    sys.stderr.write(f"probe_pcells: {message}\n")
    sys.exit(2)


def probe(layout, cell, params):
    variant = layout.create_cell(cell, LIBRARY, params)
    if variant is None:
        fail(f"library {LIBRARY} has no PCell {cell}")
    entry = {"cell": cell, "params": params, "bbox": list(box_of(variant.bbox())), "shapes": {}}

    # Collect every shape of the probed layers
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = PROBED_LAYERS.get((info.layer, info.datatype))
        if name is None:
            continue
        boxes = []
        shapes = variant.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                boxes.append(list(box_of(shape.polygon.transformed(shapes.trans()).bbox())))
            shapes.next()
        if boxes:
            entry["shapes"][name] = sorted(boxes)
    return entry


def box_of(box):
    return box.left, box.bottom, box.right, box.top


def main():
    request_path = globals().get("request")
    output_path = globals().get("output")
    if not request_path or not output_path:
        fail("give -rd request=FILE -rd output=FILE")
    try:
        with open(request_path) as handle:
            request = json.load(handle)
    except (OSError, ValueError) as error:
        fail(f"cannot read request {request_path}: {error}")

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    if layout.dbu != 0.001:
        fail(f"database unit is {layout.dbu} um, expected 0.001")
    if db.Library.library_by_name(LIBRARY) is None:
        fail(f"PCell library {LIBRARY} is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

    # Probe each parameter set once
    table = {}
    for item in request:
        cell, params = item["cell"], {name: str(value) for name, value in item["params"].items()}
        table[key(cell, params)] = probe(layout, cell, params)
        print(f"probe_pcells: {key(cell, params)}")

    with open(output_path, "w") as handle:
        json.dump(table, handle, indent=1, sort_keys=True)
    print(f"probe_pcells: {len(table)} parameter sets written to {output_path}")


main()
