"""Pass array tests"""

from pathlib import Path

import klayout.db as db
import pytest

from giesta import build, cases
from giesta.export import lg2json, netlist
from giesta.primitives import pass_array
from giesta.primitives.common import new_design

from stand_in import STOP, STOP_TEMPLATES, refused as refused_by

ROOT = Path(__file__).resolve().parents[1]
DEFAULTS = ROOT / "tests" / "cases" / "primitives.toml"
GDS = ROOT / "build" / "gds" / "pass_ldo.gds"

# Sizes inside every limit, in um
PASS = {"w": 2.0, "l": 0.45, "fingers": 4, "columns": 2, "rows": 2, "guard_ring_type": "ntap"}

# Kit figures of the SG13G2 Process Specification, sections 2.13 to 2.15:
# sheet resistance in ohm a square, contact and via resistance in ohm a cut,
# and the largest current in mA a um of width, a narrow Metal1 line or a cut
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088}
CUT = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0}
DENSITY = {"Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0}
NARROW_METAL1 = 0.36
CUT_CURRENT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4}

# The straps are sized for the regulator's full load
LOAD_MA = 10.0

# strap_ohm of pass_ldo, extracted, tt_rtyp_ctyp at 27 C: signoff run on
# 2026-12-25 of a configuration that included the primitives' limits and
# listed only pass_ldo and the passarray bench, at commit 52e9871
SIMULATED_STRAP_OHM = 0.182


def build_pass(**changes):
    return pass_array.build("pass", **{**PASS, **changes}, templates=STOP_TEMPLATES, table=STOP)


def refused(changes, parameter, value, allowed):
    """Check that the pass array refuses the changes before it looks up a PCell"""
    refused_by(build_pass, changes, parameter, value, allowed)


# Refuse each value just past its limits

@pytest.mark.parametrize("changes, parameter, value, allowed", [
    ({"w": 1.19}, "w", "1.19 um", "1.2 to 20 um"),
    ({"w": 20.01}, "w", "20.01 um", "1.2 to 20 um"),
    ({"w": 1.205}, "w", "1.205 um", "multiple of 10 nm"),
    ({"l": 0.39}, "l", "0.39 um", "0.4 to 5 um"),
    ({"l": 5.01}, "l", "5.01 um", "0.4 to 5 um"),
    ({"l": 0.455}, "l", "0.455 um", "multiple of 10 nm"),
    ({"fingers": 1}, "fingers", "1", "2 to 64"),
    ({"fingers": 65}, "fingers", "65", "2 to 64"),
    ({"fingers": 3}, "fingers", "3", "an even number from 2 to 64"),
    ({"columns": 0}, "columns", "0", "1 to 16"),
    ({"columns": 17}, "columns", "17", "1 to 16"),
    ({"rows": 0}, "rows", "0", "1 to 8"),
    ({"rows": 9}, "rows", "9", "1 to 8"),
    ({"guard_ring_type": "ptap"}, "guard_ring", "'ptap'", "'ntap', 'none'"),
    ({"fingers": 8, "columns": 13, "rows": 5}, "total fingers", "520", "2 to 512"),
])
def test_pass_array_refuses(changes, parameter, value, allowed):
    refused(changes, parameter, value, allowed)


# Refuse an array whose farthest active point lies past LU.a from the
# n-tap, across the array (a tall one) and along it (a wide one)

@pytest.mark.parametrize("changes, reach", [
    ({"w": 10.0, "fingers": 46, "columns": 1, "rows": 4}, "20.46 um"),
    ({"w": 18.45, "fingers": 12, "columns": 4, "rows": 2}, "20.01 um"),
    ({"w": 18.61, "fingers": 10, "columns": 1, "rows": 1, "guard_ring_type": "none"}, "20.01 um"),
], ids=["across", "along", "tap_bar"])
def test_pass_array_refuses_latch_up_reach(changes, reach):
    refused(changes, "columns", f"{changes['columns']} and rows = {changes['rows']}", "LU.a allows 20 um")
    with pytest.raises(ValueError, match=reach):
        build_pass(**changes)


@pytest.mark.parametrize("changes", [
    {"w": 10.0, "fingers": 44, "columns": 1, "rows": 4},
    {"w": 18.43, "fingers": 12, "columns": 4, "rows": 2},
    {"w": 18.59, "fingers": 10, "columns": 1, "rows": 1, "guard_ring_type": "none"},
], ids=["across", "along", "tap_bar"])
def test_pass_array_latch_up_reach_inside(changes):
    frame = pass_array.check(**{**PASS, **changes})
    reach = frame.tap_reach(changes.get("guard_ring_type", "ntap"))
    print(f"{changes}: reach {reach / 1000:g} um")
    assert 19500 < reach <= 20000


# Refuse a Metal4 plate that Slt.i would ask to slit, but not one that is
# only long or only wide

def test_pass_array_refuses_plate_past_slit_size():
    refused({"w": 17.0, "fingers": 42, "columns": 1, "rows": 4}, "columns", "1 and rows = 4",
            "Slt.i asks for slits above 35 x 35 um")


@pytest.mark.parametrize("changes, size", [
    ({"w": 17.0, "fingers": 40, "columns": 1, "rows": 4}, (33900, 35380)),
    ({"w": 16.8, "fingers": 42, "columns": 1, "rows": 4}, (35560, 34980)),
], ids=["narrow", "short"])
def test_pass_array_plate_in_one_direction_passes(changes, size):
    frame = pass_array.check(**{**PASS, **changes})
    for left, bottom, right, top in frame.plates().values():
        assert (right - left, top - bottom) == size


# Pass each value just inside its limits

@pytest.mark.parametrize("changes", [
    {"w": 1.2}, {"w": 20.0, "rows": 1}, {"l": 0.4}, {"l": 5.0}, {"fingers": 2}, {"fingers": 64, "columns": 1},
    {"columns": 1}, {"columns": 16, "fingers": 2}, {"rows": 1}, {"rows": 8, "w": 1.2},
    {"guard_ring_type": "none", "rows": 1}, {"fingers": 8, "columns": 8, "rows": 8, "w": 1.2},
])
def test_pass_array_checks_pass(changes):
    pass_array.check(**{**PASS, **changes})


# Place vias between two edges

@pytest.mark.parametrize("low, high, centres", [
    (0, 290, [145]), (0, 699, [345]), (0, 700, [145, 555]), (5, 1565, [170, 580, 990, 1400]),
])
def test_via_positions_keep_pads_inside(low, high, centres):
    assert pass_array.via_positions(low, high) == centres


def test_via_positions_refuse_a_gap_too_small():
    with pytest.raises(ValueError, match="no via fits"):
        pass_array.via_positions(0, 285)


# Space the rows of a via array wider once it has more than 3 x 3 cuts (V2.b1, V3.b1)

@pytest.mark.parametrize("box, across, up", [
    ((0, 0, 1520, 1520), 4, 480), ((0, 0, 1519, 2000), 3, 410), ((0, 0, 2000, 1519), 5, 410),
], ids=["four_by_four", "three_wide", "three_high"])
def test_via_array_spaces_large_arrays(templates, box, across, up):
    design = new_design("vias")
    count = pass_array.via_array(design, templates, "Via2", box)
    centres = [tuple(int(value) for value in instance.xy) for instance in design.instances.values()]
    xs = sorted({x for x, _ in centres})
    ys = sorted({y for _, y in centres})
    print(f"{box}: {len(xs)} x {len(ys)} cuts")

    assert count == len(centres) == len(xs) * len(ys)
    assert len(xs) == across
    assert all(b - a == 410 for a, b in zip(xs, xs[1:]))
    assert all(b - a == up for a, b in zip(ys, ys[1:]))


# Build small cells in full

def test_small_pass_array_ports_and_subcircuit(templates, probe_table):
    cell = pass_array.build("pass_small", 2.0, 0.45, 4, 2, 3, "ntap", templates, probe_table)
    text = netlist.write_text(cell)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    print(text)

    assert cell.ports == ["G", "S", "D", "B"]
    assert cell.kind == "pass_array"
    assert lg2json.export(cell)["top"] == "pass_small"
    assert ".subckt pass_small G S D B" in text
    assert " m=" not in text.lower()
    assert len(lines) == 6
    assert all(line.split()[1:6] == ["D", "G", "S", "B", "sg13_hv_pmos"] for line in lines)
    assert all(line.endswith("w=8u l=0.45u ng=4") for line in lines)


def test_pass_array_without_ring_builds_a_tap_bar(templates, probe_table):
    cell = pass_array.build("pass_bar", 2.0, 0.45, 2, 1, 1, "none", templates, probe_table)
    exported = lg2json.export(cell)

    assert "pass_bar_tie" in exported["cells"]
    assert [pin["name"] for pin in exported["cells"]["pass_bar"]["pins"]] == ["G", "D", "S", "B"]


def test_default_case_total_width():
    case = next(case for case in cases.load(DEFAULTS) if case.kind == "pass_array")
    width = case.w * case.fingers * case.columns * case.rows
    print(f"{case.name}: {width:g} um of total width at l = {case.l:g} um")

    assert case.name == "pass_ldo"
    assert 800 <= width <= 900
    assert case.l == 0.45


# Check the default cell's connectivity on its GDS

@pytest.fixture(scope="module")
def extracted():
    """Connectivity of pass_ldo's GDS: every conductor from Activ to Metal4, with the port labels"""
    assert GDS.exists(), f"{GDS} is missing: run make before the tests"
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    # Name each layer
    def layer(name, number, datatype=0):
        return l2n.make_polygon_layer(layout.layer(number, datatype), name)

    activ, poly, cont = layer("activ", 1), layer("poly", 5), layer("cont", 6)
    metals = [layer(f"metal{index}", number) for index, number in enumerate((8, 10, 30, 50), start=1)]
    vias = [layer(f"via{index}", number) for index, number in enumerate((19, 29, 49), start=1)]
    labels = [l2n.make_text_layer(layout.layer(number, 25), f"label{index}")
              for index, number in enumerate((8, 10, 30, 50), start=1)]
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")

    # Join the conductors through their cuts
    for conductor in (diffusion, poly, cont, *metals, *vias):
        l2n.connect(conductor)
    l2n.connect(diffusion, cont)
    l2n.connect(poly, cont)
    l2n.connect(cont, metals[0])
    for lower, cut, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, cut)
        l2n.connect(cut, upper)
    for metal, label in zip(metals, labels):
        l2n.connect(metal, label)
    l2n.extract_netlist()

    gates = (activ & poly).merged()
    columns = diffusion.interacting(gates).merged()
    return {"l2n": l2n, "layers": {"poly": poly, "diffusion": diffusion, "vias": vias, "metals": metals,
                                   "cont": cont},
            "gates": gates, "columns": columns}


def net_at(data, layer, box):
    net = data["l2n"].probe_net(layer, box.center())
    return net.expanded_name() if net else None


def test_gate_bus_reaches_every_gate(extracted):
    gates = list(extracted["gates"].each())
    names = {net_at(extracted, extracted["layers"]["poly"], gate.bbox()) for gate in gates}
    print(f"pass_ldo: {len(gates)} gates on nets {names}")

    assert len(gates) == 80
    assert names == {"G"}


def test_straps_reach_every_source_and_drain_column(extracted):
    columns = sorted(extracted["columns"].each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    rows = {}
    for column in columns:
        rows.setdefault(column.bbox().bottom, []).append(net_at(extracted, extracted["layers"]["diffusion"],
                                                                column.bbox()))
    for bottom, nets in rows.items():
        print(f"pass_ldo row at {bottom} nm: {''.join(nets)}")

    assert len(rows) == 2
    for nets in rows.values():
        assert nets == ["S" if index % 2 == 0 else "D" for index in range(41)]


# Estimate the strap resistance and current density by hand from the drawn geometry

def shapes_of(data, net_name, layer):
    net = data["l2n"].netlist().top_circuit().net_by_name(net_name)
    assert net is not None, f"no net {net_name}"
    return data["l2n"].shapes_of_net(net, layer, True)


def distributed_squares(length_nm, width_nm):
    """Squares of a line that collects a uniform current along its length at one end"""
    return length_nm / width_nm / 3


@pytest.fixture(scope="module")
def hand_figures(extracted):
    """Each level's resistance in ohm and its current at the full load, for S and D, from the GDS"""
    layers = extracted["layers"]
    plates = {net: shapes_of(extracted, net, layers["metals"][3]).merged().bbox() for net in ("S", "D")}
    figures = {}
    for net, other in (("S", "D"), ("D", "S")):
        cuts = {name: shapes_of(extracted, net, layer).merged().count()
                for name, layer in (("Cont", layers["cont"]), ("Via1", layers["vias"][0]),
                                    ("Via2", layers["vias"][1]), ("Via3", layers["vias"][2]))}
        stripes = [polygon.bbox() for polygon in shapes_of(extracted, net, layers["metals"][1]).merged().each()]
        straps = [polygon.bbox() for polygon in shapes_of(extracted, net, layers["metals"][2]).merged().each()]
        stripe_width = min(stripe.height() for stripe in stripes)
        strap_width = min(strap.width() for strap in straps)
        plate = plates[net]

        # Run the far half's current along each strap to the plate, spread it
        # under the plate, and carry the plate's current to the label at its centre
        run = plates[other].height()
        strap_ohm = SHEET["Metal3"] * (run / strap_width / 4 + distributed_squares(plate.height(), strap_width) / 4)
        plate_ohm = SHEET["Metal4"] * distributed_squares(plate.width() / 2, plate.height()) / 2
        levels = {name: CUT[name] / count for name, count in cuts.items()}
        levels["Metal3"] = strap_ohm / len(straps)
        levels["Metal4"] = plate_ohm
        figures[net] = {
            "ohm": levels,
            "stripe_ma_per_um": LOAD_MA / len(stripes) / (stripe_width / 1000),
            "strap_ma_per_um": LOAD_MA / len(straps) / (strap_width / 1000),
            "plate_ma_per_um": LOAD_MA / (plate.height() / 1000),
            "cut_ma": {name: LOAD_MA / count for name, count in cuts.items()},
        }
        print(f"pass_ldo {net}: {len(stripes)} stripes {stripe_width} nm wide, {len(straps)} straps {strap_width} nm "
              f"wide, plate {plate.width()} x {plate.height()} nm, cuts {cuts}")
        print(f"pass_ldo {net}: " + ", ".join(f"{name} {value:.4f} ohm" for name, value in levels.items()))
    return figures


def test_straps_below_one_ohm_by_hand(hand_figures):
    total = sum(sum(figures["ohm"].values()) for figures in hand_figures.values())
    print(f"pass_ldo straps by hand: {total:.3f} ohm, extracted and simulated: {SIMULATED_STRAP_OHM} ohm")

    assert total < 1.0
    assert SIMULATED_STRAP_OHM / 2 < total < SIMULATED_STRAP_OHM * 2


def test_straps_carry_ten_milliamps(hand_figures, extracted):
    column_ma = 2 * LOAD_MA / 80
    for net, figures in hand_figures.items():
        print(f"pass_ldo {net}: stripe {figures['stripe_ma_per_um']:.2f} mA/um, strap "
              f"{figures['strap_ma_per_um']:.2f} mA/um, plate {figures['plate_ma_per_um']:.2f} mA/um, "
              f"cuts {figures['cut_ma']}")
        assert figures["stripe_ma_per_um"] < DENSITY["Metal2"]
        assert figures["strap_ma_per_um"] < DENSITY["Metal3"]
        assert figures["plate_ma_per_um"] < DENSITY["Metal4"]
        for name, current in figures["cut_ma"].items():
            assert current < CUT_CURRENT[name], name

    # Feed each column from the two fingers beside it, on a Metal1 line under 0.36 um
    assert column_ma < NARROW_METAL1


# Write the testbench's kit device from the case's total size

def test_bench_parameters_give_the_total_size():
    found = [(DEFAULTS, case) for case in cases.load(DEFAULTS)]
    lines = build.bench_parameters(found).splitlines()
    print("\n".join(line for line in lines if "pass_ldo" in line))

    assert ".param pass_ldo_w = 848u" in lines
    assert ".param pass_ldo_l = 0.45u" in lines
    assert ".param pass_ldo_ng = 80" in lines
