"""LEF writer tests"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from giesta.export import lef
from giesta.tech.layers import LAYERS

ROOT = Path(__file__).resolve().parents[1]
ROUTING = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def box(x1, y1, x2, y2):
    """Return a box given in um."""
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def layer(layout, name, purpose="drawing"):
    return layout.layer(*LAYERS[(name, purpose)])


def add_pin(layout, cell, name, layer_name, shape, label=True, drawing=True):
    """Draw a pin as the assembly does: drawing, pin and label purposes."""
    if drawing:
        cell.shapes(layer(layout, layer_name)).insert(shape)
    cell.shapes(layer(layout, layer_name, "pin")).insert(shape)
    if label:
        cell.shapes(layer(layout, layer_name, "label")).insert(db.Text(name, db.Trans(shape.center())))


def write_cell(build, name, ports, draw, netlist=None, dbu=0.001):
    """Write a GDS drawn by draw(layout, top) and a netlist with the given ports into a build folder."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(name)
    draw(layout, top)
    (build / "gds").mkdir(parents=True, exist_ok=True)
    (build / "spice").mkdir(parents=True, exist_ok=True)
    layout.write(str(build / "gds" / f"{name}.gds"))
    text = netlist if netlist is not None else f"* test\n.subckt {name} {' '.join(ports)}\n.ends {name}\n"
    (build / "spice" / f"{name}.spice").write_text(text)
    return build


def run(build, *cells):
    """Run the writer in this process and return its exit code and output."""
    print(f"$ python -m giesta.export.lef {' '.join(cells)} --build {build.name}")
    return lef.main(list(cells) + ["--build", str(build)])


def read_back(path):
    """Read a LEF with KLayout's reader: the outline, the pin shapes of each port and the obstructions."""
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.lefdef_config.pin_property_name = "pin"
    layout.read(str(path), options)
    tops = layout.top_cells()
    assert len(tops) == 1
    top = tops[0]
    outline = None
    pins = {}
    obstructions = {}
    for index in layout.layer_indexes():
        name = layout.get_info(index).name
        shapes = top.shapes(index)
        if name == "OUTLINE":
            outline = [shape.box for shape in shapes.each()]
        elif name.endswith(".PIN"):
            for shape in shapes.each():
                pins.setdefault(shape.property("pin"), {}).setdefault(name[:-4], db.Region()).insert(shape.polygon)
        elif name.endswith(".OBS"):
            obstructions[name[:-4]] = db.Region(shapes)
    return top.name, outline, pins, obstructions


def header(path):
    """Return the ORIGIN and SIZE lines of a LEF as numbers."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["ORIGIN"]:
            found["origin"] = (float(words[1]), float(words[2]))
        if words[:1] == ["SIZE"]:
            found["size"] = (float(words[1]), float(words[3]))
    return found


def as_region(shapes):
    return shapes if isinstance(shapes, db.Region) else db.Region(shapes)


def same(first, second):
    """Tell whether two regions or boxes cover the same area."""
    return (as_region(first) ^ as_region(second)).is_empty()


# Cells of the tests

def draw_metal2_pin(layout, top):
    """A Metal2 pin A, other Metal1 and Metal2 in the cell and in a placed subcell, and a Metal1 pin B."""
    add_pin(layout, top, "A", "Metal2", box(0, 3, 4, 3.2))
    top.shapes(layer(layout, "Metal2")).insert(box(3.8, 3, 4, 5))
    top.shapes(layer(layout, "Metal1")).insert(box(0, 0, 0.16, 3.2))
    add_pin(layout, top, "B", "Metal1", box(1, 0, 2, 0.3))
    top.shapes(layer(layout, "Metal1")).insert(box(1, 0.3, 1.16, 2))
    child = layout.create_cell("child")
    child.shapes(layer(layout, "Metal1")).insert(box(0, 0, 0.5, 0.5))
    child.shapes(layer(layout, "Metal2")).insert(box(0, 0, 1, 0.2))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Trans.R90, 2500, 1000)))


def draw_top_metal(layout, top):
    """A cap array's plates: TOP on TopMetal1 and BOT on Metal5, each with metal beyond its pin."""
    top.shapes(layer(layout, "Metal5")).insert(box(0, 0, 20, 20))
    add_pin(layout, top, "BOT", "Metal5", box(0, 0, 2, 2))
    top.shapes(layer(layout, "TopMetal1")).insert(box(1, 1, 19, 19))
    add_pin(layout, top, "TOP", "TopMetal1", box(17, 17, 19, 19))
    top.shapes(layer(layout, "MIM")).insert(box(1.5, 1.5, 18.5, 18.5))


def draw_offset(layout, top):
    """A cell whose bounding box, set by NWell, starts at (-1.5, 2.25)."""
    top.shapes(layer(layout, "NWell")).insert(box(-1.5, 2.25, 4, 6))
    add_pin(layout, top, "P", "Metal1", box(0, 3, 1, 3.5))


def draw_slanted(layout, top):
    """A pin and a Metal3 wire with a 45 degree end."""
    add_pin(layout, top, "N", "Metal3", box(0, 0, 1, 1))
    slanted = db.Polygon([db.Point(0, 1000), db.Point(0, 3000), db.Point(1000, 2000), db.Point(1000, 1000)])
    top.shapes(layer(layout, "Metal3")).insert(slanted)


@pytest.fixture
def build(tmp_path):
    return tmp_path / "build"


def metal(layout_path, cell, name):
    """Return the flattened drawing and pin metal of one layer of a GDS."""
    layout = db.Layout()
    layout.read(str(layout_path))
    top = layout.cell(cell)
    found = db.Region()
    for purpose in ("drawing", "pin"):
        index = layout.find_layer(*LAYERS[(name, purpose)])
        if index is not None:
            found += db.Region(top.begin_shapes_rec(index))
    return found.merged(), layout


# Normal operation

def test_metal2_pin_and_obstructions(build):
    write_cell(build, "cell_m2", ["A", "B"], draw_metal2_pin)
    assert run(build, "cell_m2") == 0
    path = build / "lef" / "cell_m2.lef"
    name, outline, pins, obstructions = read_back(path)
    assert name == "cell_m2"
    print(path.read_text())

    # Check each port's rectangles
    assert set(pins) == {"A", "B"}
    assert set(pins["A"]) == {"Metal2"} and same(pins["A"]["Metal2"], box(0, 3, 4, 3.2))
    assert set(pins["B"]) == {"Metal1"} and same(pins["B"]["Metal1"], box(1, 0, 2, 0.3))

    # Check that the obstructions are the metal not under a pin, flattened
    assert set(obstructions) == {"Metal1", "Metal2"}
    for layer_name in ("Metal1", "Metal2"):
        drawn, layout = metal(build / "gds" / "cell_m2.gds", "cell_m2", layer_name)
        pin_shapes = db.Region()
        for shapes in pins.values():
            pin_shapes += shapes.get(layer_name, db.Region())
        assert same(obstructions[layer_name], drawn - pin_shapes), layer_name
        assert (obstructions[layer_name] & pin_shapes).is_empty()

    # Check Metal2 by hand: the wire beyond pin A and the subcell's wire turned by 90 degrees
    assert same(obstructions["Metal2"], db.Region([box(3.8, 3.2, 4, 5), box(2.3, 1, 2.5, 2)]))
    assert not (obstructions["Metal1"] & box(2.0, 1.0, 2.5, 1.5)).is_empty(), "subcell Metal1 is not covered"

    # Check the outline and the header against the GDS box
    gds = db.Layout()
    gds.read(str(build / "gds" / "cell_m2.gds"))
    extent = gds.cell("cell_m2").bbox()
    assert outline == [extent]
    assert header(path) == {"origin": (-extent.left / 1000, -extent.bottom / 1000),
                            "size": (extent.width() / 1000, extent.height() / 1000)}
    text = path.read_text()
    assert "CLASS BLOCK ;" in text and "FOREIGN cell_m2 ;" in text
    assert text.count("DIRECTION INOUT ;") == 2 and text.count("USE SIGNAL ;") == 2
    assert text.index("PIN A") < text.index("PIN B"), "pins are not in the netlist's order"


def test_top_metal_and_metal5(build):
    write_cell(build, "cell_cap", ["TOP", "BOT"], draw_top_metal)
    assert run(build, "cell_cap") == 0
    path = build / "lef" / "cell_cap.lef"
    name, outline, pins, obstructions = read_back(path)
    print(path.read_text())
    assert same(pins["TOP"]["TopMetal1"], box(17, 17, 19, 19))
    assert same(pins["BOT"]["Metal5"], box(0, 0, 2, 2))
    assert set(obstructions) == {"Metal5", "TopMetal1"}
    assert same(obstructions["Metal5"], db.Region(box(0, 0, 20, 20)) - db.Region(box(0, 0, 2, 2)))
    assert same(obstructions["TopMetal1"], db.Region(box(1, 1, 19, 19)) - db.Region(box(17, 17, 19, 19)))
    assert "LAYER MIM" not in path.read_text()
    assert header(path) == {"origin": (0.0, 0.0), "size": (20.0, 20.0)}


def test_origin_of_offset_box(build):
    write_cell(build, "cell_offset", ["P"], draw_offset)
    assert run(build, "cell_offset") == 0
    path = build / "lef" / "cell_offset.lef"
    name, outline, pins, obstructions = read_back(path)
    print(path.read_text())
    assert header(path) == {"origin": (1.5, -2.25), "size": (5.5, 3.75)}
    assert outline == [box(-1.5, 2.25, 4, 6)]
    assert same(pins["P"]["Metal1"], box(0, 3, 1, 3.5))
    assert obstructions == {}


def test_slanted_metal_is_a_polygon(build):
    write_cell(build, "cell_slant", ["N"], draw_slanted)
    assert run(build, "cell_slant") == 0
    path = build / "lef" / "cell_slant.lef"
    name, outline, pins, obstructions = read_back(path)
    print(path.read_text())
    assert "POLYGON" in path.read_text()
    drawn, layout = metal(build / "gds" / "cell_slant.gds", "cell_slant", "Metal3")
    assert same(obstructions["Metal3"], drawn - db.Region(box(0, 0, 1, 1)))


def test_command_line_writes_several_cells(build):
    write_cell(build, "cell_m2", ["A", "B"], draw_metal2_pin)
    write_cell(build, "cell_cap", ["TOP", "BOT"], draw_top_metal)
    result = subprocess.run([sys.executable, "-m", "giesta.export.lef", "cell_m2", "cell_cap", "--build", str(build)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert (build / "lef" / "cell_m2.lef").is_file() and (build / "lef" / "cell_cap.lef").is_file()


# Failures: a message naming the cell and the port, and nothing written

def refused(build, capsys, cells, code, *phrases):
    """Run the writer, expect the exit code and phrases, and check that no LEF was written."""
    status = run(build, *cells)
    output = capsys.readouterr()
    text = output.out + output.err
    print(text)
    assert status == code
    for phrase in phrases:
        assert phrase in text, f"'{phrase}' is not in the output"
    for cell in cells:
        assert not (build / "lef" / f"{cell}.lef").exists(), f"{cell}.lef was written"


def test_missing_gds(build, capsys):
    write_cell(build, "cell_m2", ["A", "B"], draw_metal2_pin)
    (build / "gds" / "cell_m2.gds").unlink()
    refused(build, capsys, ["cell_m2"], 2, "lef: cell_m2: cannot read the GDS")


def test_garbled_gds(build, capsys):
    write_cell(build, "cell_m2", ["A", "B"], draw_metal2_pin)
    (build / "gds" / "cell_m2.gds").write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    refused(build, capsys, ["cell_m2"], 2, "lef: cell_m2: cannot read the GDS")


def test_gds_without_the_cell(build, capsys):
    write_cell(build, "cell_m2", ["A", "B"], draw_metal2_pin)
    (build / "gds" / "cell_m2.gds").rename(build / "gds" / "other.gds")
    write_cell(build, "other", ["A", "B"], draw_metal2_pin)
    (build / "gds" / "other.gds").rename(build / "gds" / "cell_m2.gds")
    refused(build, capsys, ["cell_m2"], 2, "has no cell cell_m2")


def test_other_database_unit(build, capsys):
    write_cell(build, "cell_m2", ["A", "B"], draw_metal2_pin, dbu=0.0005)
    refused(build, capsys, ["cell_m2"], 2, "lef: cell_m2:", "database unit of 0.0005 um")


def test_empty_cell(build, capsys):
    write_cell(build, "cell_m2", ["A", "B"], lambda layout, top: None)
    refused(build, capsys, ["cell_m2"], 1, "lef: cell_m2: the cell holds no shape")


def test_missing_netlist(build, capsys):
    write_cell(build, "cell_m2", ["A", "B"], draw_metal2_pin)
    (build / "spice" / "cell_m2.spice").unlink()
    refused(build, capsys, ["cell_m2"], 2, "lef: cell_m2: cannot read the netlist")


def test_netlist_without_the_subcircuit(build, capsys):
    write_cell(build, "cell_m2", ["A", "B"], draw_metal2_pin, netlist=".subckt other A B\n.ends other\n")
    refused(build, capsys, ["cell_m2"], 2, "has no .subckt cell_m2")


def test_binary_netlist(build, capsys):
    write_cell(build, "cell_m2", ["A", "B"], draw_metal2_pin)
    (build / "spice" / "cell_m2.spice").write_bytes(b"\xff\xfe\x00garbled")
    refused(build, capsys, ["cell_m2"], 2, "lef: cell_m2: cannot read the netlist")


def test_port_without_pin(build, capsys):
    write_cell(build, "cell_m2", ["A", "B", "C"], draw_metal2_pin)
    refused(build, capsys, ["cell_m2"], 1, "lef: cell_m2: port C has no pin shape with its label")


def test_label_without_pin_shape(build, capsys):
    def draw(layout, top):
        draw_metal2_pin(layout, top)
        top.shapes(layer(layout, "Metal1", "label")).insert(db.Text("B", db.Trans(80, 1000)))
    write_cell(build, "cell_m2", ["A", "B"], draw)
    refused(build, capsys, ["cell_m2"], 1, "lef: cell_m2: label B on Metal1 at (0.08, 1) has no pin shape under it")


def test_pin_label_that_is_no_port(build, capsys):
    def draw(layout, top):
        draw_metal2_pin(layout, top)
        add_pin(layout, top, "X", "Metal2", box(0, 4, 1, 4.2))
    write_cell(build, "cell_m2", ["A", "B"], draw)
    refused(build, capsys, ["cell_m2"], 1, "lef: cell_m2: pin label X on Metal2 at (0.5, 4.1) is no port")


def test_pin_shape_without_label(build, capsys):
    def draw(layout, top):
        draw_metal2_pin(layout, top)
        add_pin(layout, top, "A", "Metal2", box(0, 4, 1, 4.2), label=False)
    write_cell(build, "cell_m2", ["A", "B"], draw)
    refused(build, capsys, ["cell_m2"], 1, "lef: cell_m2: pin shape on Metal2 at (0, 4) has no label")


def test_pin_shape_of_two_ports(build, capsys):
    def draw(layout, top):
        draw_metal2_pin(layout, top)
        top.shapes(layer(layout, "Metal2", "label")).insert(db.Text("B", db.Trans(3000, 3100)))
    write_cell(build, "cell_m2", ["A", "B"], draw)
    refused(build, capsys, ["cell_m2"], 1, "lef: cell_m2: pin shape on Metal2 at (0, 3) holds the labels of A and B")


def test_pin_shape_off_metal(build, capsys):
    def draw(layout, top):
        add_pin(layout, top, "A", "Metal2", box(0, 3, 4, 3.2), drawing=False)
        add_pin(layout, top, "B", "Metal1", box(1, 0, 2, 0.3))
    write_cell(build, "cell_m2", ["A", "B"], draw)
    refused(build, capsys, ["cell_m2"], 1, "lef: cell_m2: pin shape of A on Metal2 at (0, 3) is not covered")


def test_failed_cell_stops_every_cell_and_drops_its_stale_abstract(build, capsys):
    write_cell(build, "cell_m2", ["A", "B"], draw_metal2_pin)
    write_cell(build, "cell_cap", ["TOP", "BOT"], draw_top_metal)
    assert run(build, "cell_cap") == 0
    (build / "lef" / "cell_cap.lef").unlink()
    (build / "lef" / "cell_m2.lef").write_text("stale")
    write_cell(build, "cell_m2", ["A", "B", "C"], draw_metal2_pin)
    refused(build, capsys, ["cell_cap", "cell_m2"], 1, "port C", "removed the stale", "1 of 2 cells failed")


def test_missing_kit(build, capsys, monkeypatch, tmp_path):
    write_cell(build, "cell_m2", ["A", "B"], draw_metal2_pin)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    refused(build, capsys, ["cell_m2"], 2, "cannot read", "sg13g2_tech.lef")
    monkeypatch.delenv("PDK_ROOT")
    refused(build, capsys, ["cell_m2"], 2, "PDK_ROOT is not set")


# Kit files and netlist parsing

def test_kit_routing_layers_agree_with_the_layer_table():
    layers = lef.routing_layers(os.environ["PDK_ROOT"])
    names = [item.name for item in layers]
    print("routing layers:", ", ".join(names))
    assert names == ROUTING
    for item in layers:
        for purpose in ("drawing", "pin", "label"):
            if (item.name, purpose) in LAYERS:
                assert getattr(item, purpose) == LAYERS[(item.name, purpose)], (item.name, purpose)
    assert layers[5].drawing == (126, 0) and layers[4].pin == (67, 2)


def test_technology_lef_parsing():
    text = ("PROPERTYDEFINITIONS\n  LAYER contactLimit INTEGER ;\nEND PROPERTYDEFINITIONS\n"
            "LAYER Cont\n  TYPE CUT ;\nEND Cont\nLAYER Metal1\n  TYPE ROUTING ;\nEND Metal1\n"
            "VIA Via1 DEFAULT\n  LAYER Metal1 ;\n  RECT 0 0 1 1 ;\nEND Via1\n"
            "LAYER Metal2\n  TYPE\tROUTING ;\nEND Metal2\n")
    assert lef.routing_layer_names(text, "tech.lef") == ["Metal1", "Metal2"]
    with pytest.raises(lef.InputError, match="no ROUTING layer"):
        lef.routing_layer_names("LAYER Cont\n  TYPE CUT ;\nEND Cont\n", "tech.lef")


def test_layer_map_parsing():
    text = ("# comment\nMetal1 NET,SPNET,PIN,LEFPIN,VIA 8 0\nMetal1 PIN,LEFPIN 8 2\nMetal1 FILL 8 22\n"
            "Metal1 LEFOBS 8 4\nNAME Metal1/PIN 8 25\nNAME COMP 63 0\n")
    assert lef.parse_layer_map(text, "map") == {"Metal1": {"drawing": (8, 0), "pin": (8, 2), "fill": (8, 22),
                                                           "label": (8, 25)}}
    with pytest.raises(lef.InputError, match="map:2: cannot parse"):
        lef.parse_layer_map("Metal1 NET 8 0\nMetal1 PIN eight 2\n", "map")


def test_netlist_ports():
    text = "* x\n.subckt cell_row A B\n.ends\n.SUBCKT cell IN OUT1\n+ S B params: w=1\n.ends cell\n"
    assert lef.subcircuit_ports(text, "cell", "cell.spice") == ["IN", "OUT1", "S", "B"]
    with pytest.raises(lef.InputError, match="defines .subckt cell 2 times"):
        lef.subcircuit_ports(text + ".subckt cell A\n.ends\n", "cell", "cell.spice")
    with pytest.raises(lef.InputError, match="names the port A twice"):
        lef.subcircuit_ports(".subckt cell A B A\n.ends\n", "cell", "cell.spice")
    with pytest.raises(lef.InputError, match="has no port"):
        lef.subcircuit_ports(".subckt cell\n.ends\n", "cell", "cell.spice")
