"""GDS assembly"""
import json
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from giesta.tech.layers import LAYERS, VIAS  # noqa: E402

# Run as klayout -zz -r giesta/export/assemble.py -rd input=CELL.json
# -rd output=CELL.gds with KLAYOUT_PATH at the kit's klayout folder
FORMAT = "giesta-lg2/1"
TRANSFORMS = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
              "MX": db.Trans.M0, "MY": db.Trans.M90}


def fail(message):
    sys.stderr.write(f"assemble: {message}\n")
    sys.exit(2)


def layer(layout, name, purpose="drawing"):
    if (name, purpose) not in LAYERS:
        fail(f"layer {name}/{purpose} is not in the SG13G2 layer table")
    number, datatype = LAYERS[(name, purpose)]
    return layout.layer(number, datatype)


def draw_via(layout, cell, name, x, y):
    if name not in VIAS:
        fail(f"via {name} is not in the SG13G2 via table")
    definition = VIAS[name]
    half = definition["size"] // 2
    cell.shapes(layer(layout, definition["cut"])).insert(db.Box(x - half, y - half, x + half, y + half))
    for side in ("bottom", "top"):
        extend_x, extend_y = definition[f"{side}_enclosure"]
        cell.shapes(layer(layout, definition[side])).insert(
            db.Box(x - half - extend_x, y - half - extend_y, x + half + extend_x, y + half + extend_y))


def build_cell(layout, name, content, cells):
    cell = layout.create_cell(name)

    # Place PCells and project subcells
    for instance in content["instances"]:
        if instance["library"] == "SG13_dev":
            child = layout.create_cell(instance["cell"], "SG13_dev", instance["params"])
            if child is None:
                fail(f"{name}/{instance['name']}: PCell {instance['cell']} could not be made")
        elif instance["cell"] in cells:
            child = cells[instance["cell"]]
        else:
            fail(f"{name}/{instance['name']}: subcell {instance['cell']} is not defined before it is used")
        if instance["transform"] not in TRANSFORMS:
            fail(f"{name}/{instance['name']}: transform {instance['transform']} is not supported")
        x, y = instance["xy"]
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans(TRANSFORMS[instance["transform"]], x, y)))

    # Draw wires, vias and fallback shapes
    for shape in content["rects"]:
        cell.shapes(layer(layout, shape["layer"], shape["purpose"])).insert(db.Box(*shape["box"]))
    for item in content["vias"]:
        draw_via(layout, cell, item["via"], *item["xy"])
    for shape in content.get("fallback", []):
        cell.shapes(layer(layout, shape["layer"])).insert(db.Box(*shape["box"]))

    # Draw each port as a pin shape with its label on the same metal
    for port in content["pins"]:
        box = db.Box(*port["box"])
        cell.shapes(layer(layout, port["layer"], "drawing")).insert(box)
        cell.shapes(layer(layout, port["layer"], "pin")).insert(box)
        cell.shapes(layer(layout, port["layer"], "label")).insert(db.Text(port["name"], db.Trans(box.center())))
    for text in content["texts"]:
        cell.shapes(layer(layout, text["layer"], "label")).insert(db.Text(text["text"], db.Trans(*text["xy"])))
    return cell


def main():
    input_path = globals().get("input")
    output_path = globals().get("output")
    if not input_path or not output_path:
        fail("give -rd input=CELL.json -rd output=CELL.gds")
    try:
        with open(input_path) as handle:
            document = json.load(handle)
    except (OSError, ValueError) as error:
        fail(f"cannot read {input_path}: {error}")
    if document.get("format") != FORMAT:
        fail(f"{input_path} is not a {FORMAT} export")

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    if db.Library.library_by_name("SG13_dev") is None:
        fail("PCell library SG13_dev is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

    # Build the cells leaves first, as the export lists them
    cells = {}
    for name, content in document["cells"].items():
        cells[name] = build_cell(layout, name, content, cells)
    top = cells[document["top"]]

    # Turn PCell variants into plain cells and keep only the top's tree
    statics = {}
    for cell in list(layout.each_cell()):
        if cell.is_proxy():
            statics[cell.cell_index()] = layout.convert_cell_to_static(cell.cell_index())
    for cell in list(layout.each_cell()):
        for instance in list(cell.each_inst()):
            if instance.cell_index in statics:
                instance.cell_index = statics[instance.cell_index]
    for index in [cell.cell_index() for cell in layout.top_cells() if cell.name != top.name]:
        layout.delete_cell_rec(index)
    layout.write(output_path)
    print(f"assemble: {document['top']} written to {output_path}")


main()
