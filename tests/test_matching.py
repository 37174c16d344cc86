"""Dummy and guard ring check tests"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from giesta.tech.layers import LAYERS

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
LISTED = BUILD / "check-layout.list"
TIMEOUT = 60

# Parent subcircuits that the tests append to a mirror's netlist
PARENT = """
.subckt {parent} IN OUT1 S B
{calls}.ends {parent}
"""


def listed_cells():
    """Return the cells of build/check-layout.list, or [None] when it is missing or empty."""
    try:
        names = LISTED.read_text().split()
    except OSError:
        names = []
    return names or [None]


def run(cell, build):
    """Run the check as a subprocess and return its exit code and output."""
    result = subprocess.run([sys.executable, "-m", "giesta.checks.matching", cell, "--build", str(build)],
                            cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    output = result.stdout + result.stderr
    print(f"$ python -m giesta.checks.matching {cell} --build {build.name}: exit {result.returncode}")
    print(output.rstrip())
    return result.returncode, output


def read_layout(cell):
    path = BUILD / "gds" / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing: run make before the tests"
    layout = db.Layout()
    layout.read(str(path))
    return layout


def read_netlist(cell):
    path = BUILD / "spice" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make before the tests"
    return path.read_text()


def write_build(folder, cell, layout=None, netlist=None):
    """Write a GDS and a netlist of a cell into a build folder of the test."""
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    if layout is not None:
        layout.write(str(folder / "gds" / f"{cell}.gds"))
    if isinstance(netlist, bytes):
        (folder / "spice" / f"{cell}.spice").write_bytes(netlist)
    elif netlist is not None:
        (folder / "spice" / f"{cell}.spice").write_text(netlist)
    return folder


def copy_build(folder, cell):
    """Copy a cell's GDS and netlist from build into a build folder of the test."""
    layout = read_layout(cell)
    return write_build(folder, cell, layout, read_netlist(cell))


def layer(layout, name):
    return layout.layer(*LAYERS[(name, "drawing")])


def flat_cell(layout, name):
    """Return a cell of the layout, flattened so that its shapes can be edited."""
    cell = layout.cell(name)
    assert cell is not None, f"the GDS has no cell {name}"
    cell.flatten(True)
    return cell


def replace(cell, index, region):
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def parent_netlist(cell, parent, instances):
    """Return a mirror's netlist with a parent subcircuit that calls it once an instance name."""
    calls = "".join(f"{name} IN OUT1 S B {cell}\n" for name in instances)
    return read_netlist(cell) + PARENT.format(parent=parent, calls=calls)


def parent_layout(layout, cell, parent, transformations):
    """Add a parent top cell that places a cell once a transformation."""
    top = layout.create_cell(parent)
    for transformation in transformations:
        top.insert(db.CellInstArray(layout.cell(cell).cell_index(), transformation))
    return layout


# Closed kit rings

@pytest.mark.parametrize("cell, ring", [("mirror_n4", "P"), ("mirror_p8", "N")])
def test_closed_kit_ring_passes(tmp_path, cell, ring):
    code, output = run(cell, copy_build(tmp_path, cell))
    assert code == 0
    assert f"matching: {cell} (mirror, {'nmos' if ring == 'P' else 'pmos'}): pass" in output
    assert f"matching: {cell}: 1 instance(s), 0 missed" in output


@pytest.mark.parametrize("cell, ring", [("mirror_n4", "P"), ("mirror_p8", "N")])
def test_gap_in_ring_fails(tmp_path, cell, ring):
    layout = read_layout(cell)
    ring_cell = flat_cell(layout, f"{cell}_ring")
    activ = layer(layout, "Activ")

    # Cut a gap through the middle of the ring's top bar
    region = db.Region(ring_cell.shapes(activ)).merged()
    extent = region.bbox()
    gap = db.Box(extent.center().x - 300, extent.top - 1500, extent.center().x + 300, extent.top + 100)
    replace(ring_cell, activ, region - db.Region(gap))
    print(f"{cell}: gap {gap} cut in the Activ of {ring_cell.name}")

    code, output = run(cell, write_build(tmp_path, cell, layout, read_netlist(cell)))
    assert code == 1
    assert f"no closed {ring} tap ring around its gates" in output
    assert "dummy" not in output


def test_ring_of_wrong_type_fails(tmp_path):
    layout = read_layout("mirror_n4")
    ring_cell = flat_cell(layout, "mirror_n4_ring")

    # Turn the ring's pSD into NWell, which makes the ptap an N tap
    select, well = layer(layout, "pSD"), layer(layout, "NWell")
    ring_cell.shapes(well).insert(ring_cell.shapes(select))
    ring_cell.shapes(select).clear()
    print("mirror_n4: the ring's pSD moved to NWell")

    code, output = run("mirror_n4", write_build(tmp_path, "mirror_n4", layout, read_netlist("mirror_n4")))
    assert code == 1
    assert "no closed P tap ring around its gates (a closed N tap ring encloses them" in output


def test_ring_drawn_by_parent_passes(tmp_path):
    layout = read_layout("mirror_n4")
    mirror, ring = layout.cell("mirror_n4"), layout.cell("mirror_n4_ring")

    # Move the ring placement from the mirror into a parent
    placements = [instance for instance in mirror.each_inst() if instance.cell_index == ring.cell_index()]
    assert len(placements) == 1
    transformation = placements[0].trans
    placements[0].delete()
    parent_layout(layout, "mirror_n4", "ringed", [db.Trans()])
    layout.cell("ringed").insert(db.CellInstArray(ring.cell_index(), transformation))
    print("ringed: places mirror_n4 without its ring, and the ring beside it")

    code, output = run("ringed", write_build(tmp_path, "ringed", layout, parent_netlist("mirror_n4", "ringed", ["XM"])))
    assert code == 0
    assert "matching: ringed/XM (mirror, nmos): pass" in output


def test_ringless_mirror_fails(tmp_path):
    layout = read_layout("mirror_n4")
    mirror, ring = layout.cell("mirror_n4"), layout.cell("mirror_n4_ring")
    for instance in [instance for instance in mirror.each_inst() if instance.cell_index == ring.cell_index()]:
        instance.delete()
    print("mirror_n4: ring placement deleted")

    code, output = run("mirror_n4", write_build(tmp_path, "mirror_n4", layout, read_netlist("mirror_n4")))
    assert code == 1
    assert "no closed P tap ring around its gates" in output


# Dummies

@pytest.mark.parametrize("cell", ["mirror_n4", "mirror_p8"])
def test_dummies_on_one_end_fail(tmp_path, cell):
    layout = read_layout(cell)
    mirror, dummies = layout.cell(cell), layout.cell(f"{cell}_dummies")

    # Delete the rightmost dummy placement
    placements = [instance for instance in mirror.each_inst() if instance.cell_index == dummies.cell_index()]
    assert len(placements) == 2
    right = max(placements, key=lambda instance: instance.trans.disp.x)
    print(f"{cell}: dummy placement at {right.trans} deleted")
    right.delete()

    code, output = run(cell, write_build(tmp_path, cell, layout, read_netlist(cell)))
    assert code == 1
    assert "no dummy gate at the right end of row 1" in output
    assert "left end" not in output
    assert "tap ring" not in output


def test_turned_mirror_with_dummies_on_one_end_fails(tmp_path):
    layout = read_layout("mirror_n4")
    mirror, dummies = layout.cell("mirror_n4"), layout.cell("mirror_n4_dummies")

    # Delete the rightmost dummy, then turn the mirror so that its row runs upward
    placements = [instance for instance in mirror.each_inst() if instance.cell_index == dummies.cell_index()]
    max(placements, key=lambda instance: instance.trans.disp.x).delete()
    parent_layout(layout, "mirror_n4", "turned", [db.Trans(db.Trans.R90, 0, 0)])
    print("turned: mirror_n4 without its right dummy, turned by 90 degrees")

    code, output = run("turned", write_build(tmp_path, "turned", layout, parent_netlist("mirror_n4", "turned", ["XM"])))
    assert code == 1
    assert "matching: turned/XM (mirror, nmos): miss: no dummy gate at the top end of row 1" in output
    assert "bottom end" not in output


def test_dummy_with_floating_gate_fails(tmp_path):
    layout = read_layout("mirror_n4")

    # Delete the poly contact that ties the dummy gate to the rail
    dummies = layout.cell("mirror_n4_dummies")
    contact = layer(layout, "Cont")
    assert dummies.shapes(contact).size() == 1
    dummies.shapes(contact).clear()
    print("mirror_n4: the dummy gate's contact deleted")

    code, output = run("mirror_n4", write_build(tmp_path, "mirror_n4", layout, read_netlist("mirror_n4")))
    assert code == 1
    assert "no dummy gate at the left end of row 1" in output
    assert "no dummy gate at the right end of row 1" in output


# Instances

@pytest.mark.parametrize("cell", ["guard_ring_p", "dummy_row_n"])
def test_cell_without_instance_fails(tmp_path, cell):
    code, output = run(cell, copy_build(tmp_path, cell))
    assert code == 1
    assert "no mirror or pair instance found" in output


def test_two_placed_instances_pass(tmp_path):
    layout = parent_layout(read_layout("mirror_n4"), "mirror_n4", "two_mirrors",
                           [db.Trans(), db.Trans(db.Trans.R90, 40000, 0)])
    netlist = parent_netlist("mirror_n4", "two_mirrors", ["XA", "XB"])
    print("two_mirrors: two mirror_n4, one turned by 90 degrees")

    code, output = run("two_mirrors", write_build(tmp_path, "two_mirrors", layout, netlist))
    assert code == 0
    assert output.count("(mirror, nmos): pass") == 2
    assert "matching: two_mirrors: 2 instance(s), 0 missed" in output


def test_kit_passives_beside_a_mirror_pass(tmp_path):
    layout = parent_layout(read_layout("mirror_n4"), "mirror_n4", "two_mirrors", [db.Trans()])
    netlist = parent_netlist("mirror_n4", "two_mirrors", ["XA"]).replace(
        "XA IN OUT1 S B mirror_n4\n",
        "XA IN OUT1 S B mirror_n4\nXR1 OUT1 S B rppd w=1u l=10u b=0\nXR2 OUT1 S B rhigh w=1u l=10u b=0\n"
        "XC1 IN S cap_cmim w=10u l=10u\n")
    print("two_mirrors: one mirror_n4 beside an rppd, an rhigh and a cap_cmim")

    code, output = run("two_mirrors", write_build(tmp_path, "two_mirrors", layout, netlist))
    assert code == 0
    assert "matching: two_mirrors: 1 instance(s), 0 missed" in output


def test_expected_instance_missing_fails(tmp_path):
    layout = parent_layout(read_layout("mirror_n4"), "mirror_n4", "two_mirrors", [db.Trans()])
    netlist = parent_netlist("mirror_n4", "two_mirrors", ["XA", "XB"])
    print("two_mirrors: the netlist calls two mirror_n4, the GDS places one")

    code, output = run("two_mirrors", write_build(tmp_path, "two_mirrors", layout, netlist))
    assert code == 1
    assert "expected instance missing" in output
    assert "matching: two_mirrors: 2 instance(s), 1 missed" in output


def test_extra_instance_fails(tmp_path):
    layout = parent_layout(read_layout("mirror_n4"), "mirror_n4", "two_mirrors",
                           [db.Trans(), db.Trans(40000, 0)])
    netlist = parent_netlist("mirror_n4", "two_mirrors", ["XA"])
    print("two_mirrors: the netlist calls one mirror_n4, the GDS places two")

    code, output = run("two_mirrors", write_build(tmp_path, "two_mirrors", layout, netlist))
    assert code == 1
    assert "instance not in the netlist" in output


def test_placement_of_unmarked_netlist_fails(tmp_path):
    netlist = read_netlist("mirror_n4").replace("* giesta primitive: mirror\n", "")
    print("mirror_n4: netlist without the primitive marker")

    code, output = run("mirror_n4", write_build(tmp_path, "mirror_n4", read_layout("mirror_n4"), netlist))
    assert code == 1
    assert "no mirror or pair instance found" in output


def test_mirror_of_both_types_fails(tmp_path):
    netlist = read_netlist("mirror_n4").replace("XMIN IN IN S B sg13_hv_nmos", "XMIN IN IN S B sg13_hv_pmos")
    assert "sg13_hv_pmos" in netlist
    print("mirror_n4: one device of the netlist turned PMOS")

    code, output = run("mirror_n4", write_build(tmp_path, "mirror_n4", read_layout("mirror_n4"), netlist))
    assert code == 1
    assert "holds both sg13_hv_nmos and sg13_hv_pmos" in output


# Unreadable inputs

def test_truncated_gds_exits_2(tmp_path):
    folder = copy_build(tmp_path, "mirror_n4")
    path = folder / "gds" / "mirror_n4.gds"
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    print(f"mirror_n4.gds cut from {len(data)} to {len(data) // 2} bytes")

    code, output = run("mirror_n4", folder)
    assert code == 2
    assert "cannot read the GDS" in output


def test_missing_gds_exits_2(tmp_path):
    folder = write_build(tmp_path, "mirror_n4", netlist=read_netlist("mirror_n4"))
    code, output = run("mirror_n4", folder)
    assert code == 2
    assert "cannot read the GDS" in output


def test_gds_without_the_cell_exits_2(tmp_path):
    folder = write_build(tmp_path, "mirror_n4", read_layout("mirror_p8"), read_netlist("mirror_n4"))
    code, output = run("mirror_n4", folder)
    assert code == 2
    assert "has no cell mirror_n4" in output


NETLIST_FAULTS = {
    "garbled line": (lambda text: text.replace("XMIN ", "garbage XMIN "), "cannot parse the line"),
    "truncated": (lambda text: text[:text.rindex(".ends")], "has no .ends"),
    "not UTF-8": (lambda text: b"\xff\xfe" + text.encode()[:40], "cannot read the netlist"),
    "no top subckt": (lambda text: text.replace("mirror_n4 IN OUT1", "mirror_x IN OUT1")
                      .replace(".ends mirror_n4\n", ".ends mirror_x\n"), "has no .subckt mirror_n4"),
    "marker astray": (lambda text: text.replace("* giesta primitive: mirror\n", "* giesta primitive: mirror\n*\n"),
                      "not directly before a .subckt"),
    "unknown call": (lambda text: text.replace("S B mirror_n4_dummies", "S B mirror_n4_dummy"),
                     "neither a .subckt"),
    "empty": (lambda text: "", "has no .subckt mirror_n4"),
}


@pytest.mark.parametrize("fault", NETLIST_FAULTS)
def test_garbled_netlist_exits_2(tmp_path, fault):
    change, words = NETLIST_FAULTS[fault]
    netlist = change(read_netlist("mirror_n4"))
    print(f"mirror_n4.spice: {fault}")

    code, output = run("mirror_n4", write_build(tmp_path, "mirror_n4", read_layout("mirror_n4"), netlist))
    assert code == 2
    assert words in output


def test_missing_netlist_exits_2(tmp_path):
    folder = write_build(tmp_path, "mirror_n4", read_layout("mirror_n4"))
    code, output = run("mirror_n4", folder)
    assert code == 2
    assert "cannot read the netlist" in output


# Cells that make check-layout checks

@pytest.mark.parametrize("cell", listed_cells())
def test_listed_cell_passes(cell):
    assert cell is not None, f"{LISTED} is missing or empty: run make before the tests"
    code, output = run(cell, BUILD)
    assert code == 0
    assert f"matching: {cell}: " in output and " 0 missed" in output
