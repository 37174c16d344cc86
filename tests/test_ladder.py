"""Divider ladder tests"""

import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from giesta import cases
from giesta.export import lg2json, netlist
from giesta.primitives import ladder
from giesta.tech.layers import LAYERS

from stand_in import refused as refused_by

ROOT = Path(__file__).resolve().parents[1]
DEFAULTS = ROOT / "tests" / "cases" / "primitives.toml"
BUILD = ROOT / "build"
TIMEOUT = 120

# Sizes inside every limit, in um, and an rhigh ladder with a tap bar
LADDER = {"device": "rppd", "w": 1.2, "l": 17.2, "units": 40, "dummies": 1, "guard_ring_type": "ptap"}
RHIGH = {"device": "rhigh", "w": 0.5, "l": 4.0, "units": 6, "dummies": 2, "guard_ring_type": "none"}


def refused(changes, parameter, value, allowed):
    """Check that the ladder refuses the changes before it looks up a PCell"""
    refused_by(lambda **keys: ladder.build("ladder", **{**LADDER, **keys}, templates=None, table=None),
               changes, parameter, value, allowed)


# Refuse each value just past its limits, for both devices

@pytest.mark.parametrize("changes, parameter, value, allowed", [
    ({"device": "rsil"}, "device", "'rsil'", "'rppd', 'rhigh'"),
    ({"w": 0.49}, "w", "0.49 um", "0.5 to 20 um"),
    ({"device": "rhigh", "w": 0.49}, "w", "0.49 um", "0.5 to 20 um"),
    ({"w": 20.01}, "w", "20.01 um", "0.5 to 20 um"),
    ({"w": 1.205}, "w", "1.205 um", "multiple of 10 nm"),
    ({"l": 0.49}, "l", "0.49 um", "0.5 to 100 um"),
    ({"device": "rhigh", "l": 0.95}, "l", "0.95 um", "0.96 to 100 um"),
    ({"l": 100.01}, "l", "100.01 um", "0.5 to 100 um"),
    ({"device": "rhigh", "l": 100.01}, "l", "100.01 um", "0.96 to 100 um"),
    ({"l": 17.205}, "l", "17.205 um", "multiple of 10 nm"),
    ({"units": 1}, "units", "1", "2 to 40"),
    ({"units": 41}, "units", "41", "2 to 40"),
    ({"dummies": 0}, "dummies", "0", "1 to 4"),
    ({"dummies": 5}, "dummies", "5", "1 to 4"),
    ({"guard_ring_type": "ntap"}, "guard_ring", "'ntap'", "'ptap', 'none'"),
])
def test_ladder_refuses(changes, parameter, value, allowed):
    refused(changes, parameter, value, allowed)


@pytest.mark.parametrize("changes", [
    {"w": 0.5}, {"w": 20.0}, {"l": 0.5}, {"l": 100.0}, {"device": "rhigh", "w": 0.5, "l": 0.96},
    {"device": "rhigh", "l": 100.0}, {"units": 2}, {"units": 40}, {"dummies": 1}, {"dummies": 4},
    {"guard_ring_type": "none"},
])
def test_ladder_checks_pass(changes):
    ladder.check(**{**LADDER, **changes})


# Build the default ladder and an rhigh ladder

def default_case():
    return next(case for case in cases.load(DEFAULTS) if case.kind == "ladder")


@pytest.fixture(scope="module", params=["default", "rhigh"])
def built(request, templates, probe_table):
    """Return the keys and the built cell of the default ladder or the rhigh ladder"""
    if request.param == "default":
        case = default_case()
        keys = {"device": case.device, "w": case.w, "l": case.l, "units": case.units, "dummies": case.dummies,
                "guard_ring_type": case.guard_ring}
        name = case.name
    else:
        keys, name = RHIGH, "ladder_rhigh_test"
    print(f"building {name}: {keys}")
    return keys, ladder.build(name, **keys, templates=templates, table=probe_table)


def test_default_case_is_the_regulator_divider():
    case = default_case()
    body = case.units * case.w * case.l
    print(f"{case.name}: {case.units} units of {case.w} x {case.l} um, {body:.0f} um2 of body")

    assert case.device == "rppd"
    assert case.units <= 40 and case.units % 2 == 0
    assert body >= 800


def test_ports_are_taps_and_bulk(built):
    keys, cell = built

    assert cell.kind == "ladder"
    assert cell.ports == [f"T{tap}" for tap in range(keys["units"] + 1)] + ["B"]
    assert lg2json.export(cell)["top"] == cell.name


def test_subcircuit_joins_units_in_order(built):
    keys, cell = built
    text = netlist.write_text(cell)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    size = f"w={keys['w']:g}u l={keys['l']:g}u b=0"
    units = [f"XR{unit} T{unit - 1} T{unit} B {keys['device']} {size}" for unit in range(1, keys["units"] + 1)]
    dummies = [line for line in lines if line.startswith("XD")]

    assert lines[:keys["units"]] == units
    assert len(dummies) == 2 * keys["dummies"]
    assert all(line.split()[1:5] == ["B", "B", "B", keys["device"]] and line.endswith(size) for line in dummies)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert f".subckt {cell.name} {' '.join(cell.ports)}" in text


# Check the layout on the GDS: each tap's Metal1 joins the heads of its two units

def assemble(cell, folder):
    """Write a cell's laygo2 export and assemble its GDS in KLayout."""
    source = folder / f"{cell.name}.json"
    output = folder / f"{cell.name}.gds"
    lg2json.write(cell, source)
    environment = {**os.environ, "TMPDIR": str(folder),
                   "KLAYOUT_PATH": os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")}
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "giesta" / "export" / "assemble.py"), "-rd",
                             f"input={source}", "-rd", f"output={output}"], env=environment, capture_output=True,
                            text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stderr
    return output


def region(layout, cell, name, purpose="drawing"):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[(name, purpose)]))).merged()


class Heads:
    """The resistor bodies of a ladder GDS along the row and the contacts of their heads"""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        (self.top,) = self.layout.top_cells()
        self.bodies = sorted((polygon.bbox() for polygon in region(self.layout, self.top, "PolyRes").each()),
                             key=lambda box: box.left)
        contacts = db.Region(self.top.begin_shapes_rec(self.layout.layer(*LAYERS[("Cont", "drawing")])))
        contacts = contacts.interacting(region(self.layout, self.top, "GatPoly"))
        self.metal = region(self.layout, self.top, "Metal1")
        self.heads = {}
        for index, body in enumerate(self.bodies):
            for end in ("bottom", "top"):
                chosen = [contact for contact in contacts.each()
                          if body.left <= contact.bbox().center().x <= body.right
                          and (contact.bbox().top <= body.bottom if end == "bottom"
                               else contact.bbox().bottom >= body.top)
                          and abs(contact.bbox().center().y - (body.bottom if end == "bottom" else body.top)) < 1000]
                self.heads[index, end] = db.Region(chosen)

    def labels(self):
        layer = self.layout.layer(*LAYERS[("Metal1", "label")])
        return {shape.text.string: shape.text.position() for shape in self.top.shapes(layer).each() if shape.is_text()}

    def touched(self, label):
        """Return the heads (body index, end) that the Metal1 under a label reaches."""
        point = self.labels()[label]
        piece = self.metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        assert piece.count() == 1, f"label {label} lies on {piece.count()} Metal1 pieces"
        return {head for head, contacts in self.heads.items() if not contacts.interacting(piece).is_empty()}


@pytest.fixture(scope="module")
def drawn(built, tmp_path_factory):
    """Return the keys and the heads of the default ladder's GDS from make, or of the rhigh ladder assembled here"""
    keys, cell = built
    if cell.name == default_case().name:
        path = BUILD / "gds" / f"{cell.name}.gds"
        assert path.is_file(), f"{path} is missing: run make before the tests"
    else:
        path = assemble(cell, tmp_path_factory.mktemp("ladder"))
    print(f"reading {path}")
    return keys, Heads(path)


def test_every_body_has_the_unit_size(drawn):
    keys, heads = drawn
    sizes = {(box.width(), box.height()) for box in heads.bodies}

    assert len(heads.bodies) == keys["units"] + 2 * keys["dummies"]
    assert sizes == {(round(keys["w"] * 1000), round(keys["l"] * 1000))}
    assert all(contacts.count() >= 1 for contacts in heads.heads.values())


def test_each_tap_lies_on_the_joint_of_its_units(drawn):
    keys, heads = drawn
    first = keys["dummies"]
    units = keys["units"]

    assert set(heads.labels()) == {f"T{tap}" for tap in range(units + 1)} | {"B"}
    for tap in range(units + 1):
        touched = heads.touched(f"T{tap}")
        bodies = sorted(index for index, _ in touched)
        expected = [index for index in (first + tap - 1, first + tap) if first <= index < first + units]
        print(f"T{tap}: heads {sorted(touched)}")
        assert bodies == expected, f"T{tap}"


def test_dummies_and_only_dummies_sit_on_b(drawn):
    keys, heads = drawn
    dummies = [index for index in range(len(heads.bodies))
               if not keys["dummies"] <= index < keys["dummies"] + keys["units"]]
    touched = heads.touched("B")

    assert touched == {(index, end) for index in dummies for end in ("bottom", "top")}


def test_b_is_the_ptap_ring_or_bar(drawn):
    keys, heads = drawn
    layout, top = heads.layout, heads.top
    point = heads.labels()["B"]
    piece = heads.metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    taps = (region(layout, top, "Activ") & region(layout, top, "pSD")).interacting(piece)
    bodies = db.Region(heads.bodies)

    assert taps.count() == 1
    (tap,) = taps.each()
    print(f"B: ptap {tap.bbox()} with {tap.holes()} hole(s), bodies in {bodies.bbox()}")
    if keys["guard_ring_type"] == "ptap":
        assert tap.holes() == 1
        assert bodies.bbox().inside(tap.bbox()) and (bodies & taps).is_empty()
    else:
        assert tap.holes() == 0
        assert tap.bbox().top < bodies.bbox().bottom
