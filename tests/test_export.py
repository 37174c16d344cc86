"""Export tests"""

import json
import re
from pathlib import Path

import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Rect

from giesta import cases
from giesta.export import lg2json, netlist
from giesta.primitives import mirror
from giesta.tech.grids import routing_grid
from giesta.tech.layers import PITCH, RULES
from giesta.tech.probe import mos_params

ROOT = Path(__file__).resolve().parents[1]
DEFAULTS = ROOT / "tests" / "cases" / "primitives.toml"
KIT_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


def whole_numbers(value):
    """True when every number inside a JSON value is an int"""
    if isinstance(value, dict):
        return all(map(whole_numbers, value.values()))
    if isinstance(value, list):
        return all(map(whole_numbers, value))
    return not isinstance(value, float)


def exported_rect(wire):
    design = Design(name="wire", libname="giesta")
    design.append(wire)
    (rect,) = lg2json.design_to_dict(design, set())["rects"]
    return rect


@pytest.fixture(scope="module")
def default_mirror(templates, probe_table):
    """The NMOS mirror of the default case file"""
    case = next(case for case in cases.load(DEFAULTS) if case.kind == "mirror")
    primitive = mirror.build(case.name, case.device, case.w, case.l, case.fingers, case.multiplier, case.ratio,
                             case.dummies, case.guard_ring, templates, probe_table)
    return case, primitive


# Export one small design

def test_small_design_exports_whole_nm(templates):
    params = mos_params(2000, 1000, 2, "nmos")
    design = Design(name="small", libname="giesta")

    # Place a PCell, a rectangle, a via and a pin
    device = templates["nmosHV"].generate(name="M0", params=params)
    device.xy = np.array([840, -420])
    design.append(device)
    design.append(Rect(xy=[[0, 0], [160, 900]], layer=["Metal1", "drawing"], name="R0"))
    via = templates["Via1"].generate(name="V0")
    via.xy = np.array([80, 700])
    design.append(via)
    design.append(Pin(xy=[[0, 600], [400, 800]], layer=["Metal2", "pin"], netname="A", name="A"))

    cell = json.loads(json.dumps(lg2json.design_to_dict(design, set())))
    assert whole_numbers(cell)
    assert cell["instances"] == [{"name": "M0", "library": "SG13_dev", "cell": "nmosHV",
                                  "params": {"w": "4u", "l": "1u", "ng": "2"}, "xy": [840, -420],
                                  "transform": "R0"}]
    assert cell["rects"] == [{"layer": "Metal1", "purpose": "drawing", "box": [0, 0, 160, 900]}]
    assert cell["vias"] == [{"via": "Via1", "xy": [80, 700]}]
    assert cell["pins"] == [{"name": "A", "layer": "Metal2", "box": [0, 600, 400, 800]}]
    assert cell["texts"] == []


def test_horizontal_wire_exports_width_and_extension(templates):
    grid = routing_grid("m1m2", templates)
    wire = Design(name="route", libname="giesta").route(grid, [[0, 1], [2, 1]])
    extension = int(grid.hextension[0])

    rect = exported_rect(wire)
    left, bottom, right, top = rect["box"]
    assert rect["layer"] == "Metal2"
    assert top - bottom == RULES["Metal2.width"]
    assert (bottom + top) // 2 == PITCH["Metal2"]
    assert (left, right) == (-extension, 2 * PITCH["Metal1"] + extension)


def test_vertical_wire_exports_width_and_extension(templates):
    grid = routing_grid("m1m2", templates)
    wire = Design(name="route", libname="giesta").route(grid, [[1, 0], [1, 2]])
    extension = int(grid.vextension[0])

    rect = exported_rect(wire)
    left, bottom, right, top = rect["box"]
    assert rect["layer"] == "Metal1"
    assert right - left == RULES["Metal1.width"]
    assert (left + right) // 2 == PITCH["Metal1"]
    assert (bottom, top) == (-extension, 2 * PITCH["Metal2"] + extension)


# Refuse what assemble.py cannot draw

def test_unknown_library_refused():
    design = Design(name="foreign", libname="giesta")
    design.append(Instance(xy=[0, 0], libname="other_lib", cellname="blob", name="X0"))

    with pytest.raises(ValueError, match="other_lib/blob"):
        lg2json.design_to_dict(design, set())


def test_subcell_outside_hierarchy_refused():
    design = Design(name="parent", libname="giesta")
    design.append(Instance(xy=[0, 0], libname="giesta", cellname="child", name="X0"))

    with pytest.raises(ValueError, match="giesta/child"):
        lg2json.design_to_dict(design, {"sibling"})
    assert lg2json.design_to_dict(design, {"child"})["instances"][0]["library"] == "giesta"


def test_fractional_coordinate_refused():
    design = Design(name="fraction", libname="giesta")
    rect = Rect(xy=[[0, 0], [160, 900]], layer=["Metal1", "drawing"], name="R0")

    # Set the corners past the xy setter, which truncates to int. The export must still refuse them.
    rect._xy = np.array([[0.5, 0.0], [160.0, 900.0]])
    design.append(rect)

    with pytest.raises(ValueError, match="whole number of nm"):
        lg2json.design_to_dict(design, set())


def test_fractional_extension_refused():
    design = Design(name="fraction", libname="giesta")
    design.append(Rect(xy=[[0, 0], [160, 900]], layer=["Metal1", "drawing"], hextension=72.5, name="R0"))

    with pytest.raises(ValueError, match="whole number of nm"):
        lg2json.design_to_dict(design, set())


# Write the mirror's netlist

def test_mirror_netlist_has_no_multiplier(default_mirror):
    _, primitive = default_mirror

    assert not re.search(r"\bm\s*=", netlist.write_text(primitive), re.IGNORECASE)


def test_mirror_netlist_devices_have_w_l_ng(default_mirror):
    case, primitive = default_mirror
    lines = [line.split() for line in netlist.write_text(primitive).splitlines()]
    devices = [words for words in lines if words and words[0].startswith("X") and set(words) & set(KIT_MODELS)]

    assert devices
    for words in devices:
        params = dict(word.split("=") for word in words if "=" in word)
        assert set(params) == {"w", "l", "ng"}, words
        assert float(params["w"].removesuffix("u")) / int(params["ng"]) == pytest.approx(case.w), words
        assert params["l"] == f"{case.l:g}u", words


def test_mirror_netlist_subcells_before_top(default_mirror):
    case, primitive = default_mirror
    defined = []

    # Walk the subcircuits in order, checking each instance's cell is defined above
    for words in (line.split() for line in netlist.write_text(primitive).splitlines()):
        if words and words[0] == ".subckt":
            defined.append(words[1])
        elif words and words[0].startswith("X"):
            model = next(word for word in reversed(words) if "=" not in word)
            assert model in KIT_MODELS or model in defined[:-1], words
    assert defined[-1] == case.name
    assert len(defined) == len(set(defined))


def test_mirror_netlist_port_order(default_mirror):
    case, primitive = default_mirror
    top = next(line for line in netlist.write_text(primitive).splitlines()
               if line.startswith(f".subckt {case.name} "))

    assert top.split()[2:] == ["IN", "OUT1", "S", "B"]


def test_mirror_export_lists_subcells_before_top(default_mirror):
    case, primitive = default_mirror
    document = lg2json.export(primitive)

    assert list(document["cells"])[-1] == document["top"] == case.name
    assert whole_numbers(document)
