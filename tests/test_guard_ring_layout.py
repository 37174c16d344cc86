"""Guard ring connectivity"""
import pathlib

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "guard_ring_p.gds"

# Stand in for the lvs item of guard_ring_p, which signoff refuses because
# the cell holds no device. make builds the GDS before the tests run.


def merged(layout, cell, layer, datatype):
    region = db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype)))
    region.merge()
    return region


@pytest.fixture(scope="module")
def ring():
    assert GDS.exists(), f"{GDS} is missing: run make before the tests"
    layout = db.Layout()
    layout.read(str(GDS))
    assert len(layout.top_cells()) == 1, "the GDS must hold one top cell"
    return layout, layout.top_cells()[0]


def test_tap_activ_is_one_loop(ring):
    layout, cell = ring
    activ = merged(layout, cell, 1, 0)
    print(f"guard_ring_p: {activ.count()} Activ polygon(s)")
    assert activ.count() == 1
    polygon = next(iter(activ.each()))
    assert polygon.holes() == 1


def test_metal1_is_one_loop(ring):
    layout, cell = ring
    metal = merged(layout, cell, 8, 0)
    assert metal.count() == 1
    assert next(iter(metal.each())).holes() == 1


def test_port_b_lies_on_the_ring_metal(ring):
    layout, cell = ring
    metal = merged(layout, cell, 8, 0)
    labels = [shape.text for shape in cell.shapes(layout.layer(8, 25)).each() if shape.is_text()]
    assert [label.string for label in labels] == ["B"]
    assert metal.interacting(db.Region(db.Box(labels[0].position(), labels[0].position()).enlarged(1, 1))).count() == 1


def test_tap_is_p_type_outside_any_well(ring):
    layout, cell = ring
    activ = merged(layout, cell, 1, 0)
    assert (activ - merged(layout, cell, 14, 0)).is_empty(), "the ptap ring must lie under pSD"
    assert (activ & merged(layout, cell, 31, 0)).is_empty(), "the ptap ring must lie outside NWell"


def test_a_gap_in_the_ring_is_seen(ring):
    layout, cell = ring
    activ = merged(layout, cell, 1, 0)
    box = activ.bbox()
    gap = db.Region(db.Box(box.center().x - 100, box.bottom - 10, box.center().x + 100, box.top + 10))
    cut = activ - gap
    print(f"guard_ring_p with a gap: {cut.count()} Activ polygon(s)")
    assert cut.count() == 2 and all(polygon.holes() == 0 for polygon in cut.each())
