"""MIM capacitor array tests"""

import re

import numpy as np
import pytest
from laygo2.object.physical import Instance, Pin, Rect

from giesta import cases
from giesta.build import bench_parameters
from giesta.export import netlist
from giesta.primitives import cap_array
from giesta.tech.probe import capacitor_params

from stand_in import STOP, STOP_TEMPLATES, ChecksPassed

# Sizes inside every limit, in um
ARRAY = {"w": 10.0, "l": 10.0, "columns": 3, "rows": 2, "dummy_ring": False}

# Layers that carry the plates, and the cut that joins them outside a MIM
METALS = ("TopMetal1", "Metal5")
CUT = "TopVia1"


def build_stopped(**changes):
    keys = {**ARRAY, **changes}
    return cap_array.build("cap", keys["w"], keys["l"], keys["columns"], keys["rows"], keys["dummy_ring"],
                           STOP_TEMPLATES, STOP)


def build_full(templates, probe_table, name="cap", **changes):
    keys = {**ARRAY, **changes}
    return cap_array.build(name, keys["w"], keys["l"], keys["columns"], keys["rows"], keys["dummy_ring"],
                           templates, probe_table)


# Refuse each value just past its limits

@pytest.mark.parametrize("changes, parameter, value, allowed", [
    ({"w": 1.99}, "w", "1.99 um", "2 to 75 um"),
    ({"w": 75.01}, "w", "75.01 um", "2 to 75 um"),
    ({"w": 10.005}, "w", "10.005 um", "multiple of 10 nm"),
    ({"l": 1.99}, "l", "1.99 um", "2 to 75 um"),
    ({"l": 75.01}, "l", "75.01 um", "2 to 75 um"),
    ({"l": 10.005}, "l", "10.005 um", "multiple of 10 nm"),
    ({"columns": 0}, "columns", "0", "1 to 16"),
    ({"columns": 17}, "columns", "17", "1 to 16"),
    ({"rows": 0}, "rows", "0", "1 to 16"),
    ({"rows": 17}, "rows", "17", "1 to 16"),
    ({"dummy_ring": 1}, "dummy_ring", "1", "True, False"),
    ({"dummy_ring": "true"}, "dummy_ring", "'true'", "True, False"),
    ({"columns": 14, "rows": 15, "dummy_ring": True}, "units", "272", "1 to 256"),
    ({"columns": 15, "rows": 14, "dummy_ring": True}, "units", "272", "1 to 256"),
])
def test_cap_array_refuses(changes, parameter, value, allowed):
    with pytest.raises(ValueError) as caught:
        build_stopped(**changes)
    message = str(caught.value)
    assert parameter in message, message
    assert f"= {value}" in message, message
    assert allowed in message, message


@pytest.mark.parametrize("changes", [
    {"w": 2.0}, {"w": 75.0}, {"l": 2.0}, {"l": 75.0}, {"columns": 1, "rows": 1}, {"columns": 16, "rows": 16},
    {"columns": 14, "rows": 14, "dummy_ring": True}, {"dummy_ring": True},
])
def test_cap_array_checks_pass(changes):
    with pytest.raises(ChecksPassed):
        build_stopped(**changes)


# Pick the plate's reach past its MIM on any side

def entry_with_plate(plate):
    return {"shapes": {"MIM": [[0, 0, 10000, 10000]], "TopMetal1": [plate]}}


@pytest.mark.parametrize("plate, reach", [
    ([350, 350, 9650, 9650], 0),
    ([-40, 0, 10000, 10000], 40), ([0, -40, 10000, 10000], 40),
    ([0, 0, 10040, 10000], 40), ([0, 0, 10000, 10040], 40),
    ([-20, -60, 10000, 10000], 60), ([-60, -20, 10000, 10000], 60),
    ([0, 0, 10020, 10060], 60), ([0, 0, 10060, 10020], 60),
])
def test_overhang_takes_the_farthest_side(plate, reach):
    assert cap_array.overhang(entry_with_plate(plate)) == reach


def test_gap_is_the_mim_space_without_ring():
    assert cap_array.unit_gap(entry_with_plate([-40, -40, 10040, 10040]), False) == 600


@pytest.mark.parametrize("plate, gap", [([350, 350, 9650, 9650], 1640), ([-40, -40, 10040, 10040], 1720),
                                        ([-35, 0, 10000, 10000], 1710)])
def test_gap_with_ring_keeps_the_topmetal1_space(plate, gap):
    assert cap_array.unit_gap(entry_with_plate(plate), True) == gap


# Describe the subcircuit

def subcircuit_lines(cell):
    text = netlist.write_text(cell)
    return [line for line in text.splitlines() if line.startswith("X")], text


@pytest.mark.parametrize("dummy_ring, dummies", [(False, 0), (True, 14)])
def test_subcircuit_repeats_units_top_first(templates, probe_table, dummy_ring, dummies):
    cell = build_full(templates, probe_table, dummy_ring=dummy_ring)
    lines, text = subcircuit_lines(cell)
    units = [line for line in lines if line.startswith("XC")]
    ring = [line for line in lines if line.startswith("XD")]
    print(f"cap 3 x 2, ring {dummy_ring}: {len(units)} units, {len(ring)} dummies")

    assert cell.kind == "cap_array"
    assert cell.ports == ["TOP", "BOT"]
    assert ".subckt cap TOP BOT\n" in text
    assert len(units) == 6
    assert len(ring) == dummies
    assert all(re.fullmatch(r"XC\d+ TOP BOT cap_cmim w=10u l=10u", line) for line in units), units
    assert all(re.fullmatch(r"XD\d+ BOT BOT cap_cmim w=10u l=10u", line) for line in ring), ring
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


# Trace each plate to the ports on the laygo2 Design

def corners(xy):
    points = np.sort(np.asarray(xy), axis=0)
    return int(points[0][0]), int(points[0][1]), int(points[1][0]), int(points[1][1])


def shapes_of(design):
    """Return (layer, box, owner) for every plate, sheet, cut and port of a design."""
    shapes = []
    for name, element in design.items():
        if isinstance(element, Instance):
            for plate in ("TOP", "BOT"):
                shapes.append((element.pins[plate].layer[0], corners(element.pins[plate].xy), (name, plate)))
        elif isinstance(element, Pin):
            shapes.append((element.layer[0], corners(element.xy), ("port", element.netname)))
        elif isinstance(element, Rect):
            shapes.append((element.layer[0], corners(element.xy), None))
    return shapes


def touch(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def plate_ports(shapes):
    """Return the ports that each unit's plate reaches, by (instance, plate)."""
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    # Join shapes on one metal that touch, and metal shapes through a cut that they both cover
    for first, (layer, box, _) in enumerate(shapes):
        for second, (other_layer, other_box, _) in enumerate(shapes[:first]):
            same = layer == other_layer and layer in METALS
            through = CUT in (layer, other_layer) and {layer, other_layer} & set(METALS)
            if (same or through) and touch(box, other_box):
                parent[root(first)] = root(second)

    ports = {}
    for index, (_, _, owner) in enumerate(shapes):
        if owner and owner[0] == "port":
            ports.setdefault(root(index), set()).add(owner[1])
    return {owner: ports.get(root(index), set()) for index, (_, _, owner) in enumerate(shapes)
            if owner and owner[0] != "port"}


def misses(shapes):
    """Return each plate that does not reach exactly the port it should."""
    found = []
    for (instance, plate), reached in plate_ports(shapes).items():
        wanted = {"TOP"} if instance.startswith("unit") and plate == "TOP" else {"BOT"}
        if reached != wanted:
            found.append(f"{instance} {plate} reaches {sorted(reached) or 'nothing'}")
    return found


@pytest.mark.parametrize("changes", [
    {}, {"dummy_ring": True}, {"w": 2.0, "l": 2.0, "columns": 2, "rows": 2, "dummy_ring": True},
    {"w": 20.0, "l": 10.0, "columns": 1, "rows": 3, "dummy_ring": True},
], ids=["grid", "ring", "smallest_ring", "column_ring"])
def test_every_plate_reaches_its_port(templates, probe_table, changes):
    cell = build_full(templates, probe_table, **changes)
    shapes = shapes_of(cell.design)
    traced = plate_ports(shapes)
    print(f"cap {changes}: {len(traced)} plates traced")

    assert len(traced) == 2 * len(cell.devices)
    assert misses(shapes) == []


def test_missing_topvia1_leaves_the_dummy_plates_open(templates, probe_table):
    cell = build_full(templates, probe_table, dummy_ring=True)
    shapes = [shape for shape in shapes_of(cell.design) if shape[0] != CUT]
    found = misses(shapes)

    assert len(found) == 14, found
    assert all(re.fullmatch(r"dummy\d+ TOP reaches nothing", line) for line in found), found


def test_short_topmetal1_sheet_leaves_far_units_open(templates, probe_table):
    cell = build_full(templates, probe_table)
    first = corners(cell.design.instances["unit1"].pins["TOP"].xy)
    shapes = shapes_of(cell.design)
    sheet = [shape for shape in shapes if shape[0] == "TopMetal1" and shape[2] in (None, ("port", "TOP"))]
    shapes = [shape for shape in shapes if shape not in sheet]
    shapes.append(("TopMetal1", first, ("port", "TOP")))
    found = misses(shapes)

    assert len(found) == 5, found
    assert "unit1 TOP" not in " ".join(found)


def test_units_keep_the_gap_on_the_grid(templates, probe_table):
    for dummy_ring in (False, True):
        cell = build_full(templates, probe_table, dummy_ring=dummy_ring)
        entry = probe_table.entry("cmim", capacitor_params(10000, 10000))
        gap = cap_array.unit_gap(entry, dummy_ring)
        origins = sorted({tuple(int(value) for value in instance.xy) for instance in cell.design.instances.values()})
        xs = sorted({x for x, _ in origins})
        ys = sorted({y for _, y in origins})

        assert len(origins) == len(cell.devices)
        assert set(np.diff(xs)) == {10000 + gap}
        assert set(np.diff(ys)) == {10000 + gap}


# Hand the testbench its parameters

def test_bench_parameters_give_units_and_size():
    case = cases.CapArray(name="cap_x", w=32.2, l=12.5, columns=8, rows=3, dummy_ring=True)
    lines = bench_parameters([("cases.toml", case)]).splitlines()

    assert ".param cap_x_units = 24" in lines
    assert ".param cap_x_w = 32.2u" in lines
    assert ".param cap_x_l = 12.5u" in lines
