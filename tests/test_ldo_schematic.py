"""Regulator schematic tests"""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from giesta.export import schematic

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
SCHEMATIC = ROOT / "blocks" / "ldo.sch"
CELL = "ldo"
PORTS = ["VIN", "GND", "VREF", "VOUT", "VSENSE"]

# Kit devices, the only instances that no subcircuit of the netlist defines
KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "cap_cmim")

# First letters of ideal elements
IDEAL = "VIEFGHBRCL"

# Subcircuit instances of the regulator: cell and nets in port order. A
# ladder tap of None is left open, on a net of its own.
LADDER_TAPS = {0: "GND", 20: "FB", 40: "VSENSE"}
INSTANCES = {
    "xcore": ("bias_core", ["VIN", "GND", "PB", "NB", "NCORE"]),
    "xpair": ("pair_p", ["VREF", "FB", "Y", "V1", "tail", "tail"]),
    "xpass": ("pass_ldo", ["G", "VIN", "VOUT", "VIN"]),
    "xlad": ("ladder_rppd", [LADDER_TAPS.get(tap) for tap in range(41)] + ["GND"]),
    "xc1": ("cap_ldo_pole", ["V1", "GND"]),
    "xcm": ("cap_ldo_cm", ["G", "VSENSE"]),
    "xcs": ("cap_ldo_cs", ["Q", "VSENSE"]),
    "xco": ("cap_ldo_out", ["VOUT", "GND"]),
    "xchold": ("cap_ldo_hold", ["HOLD", "GND"]),
}

# Instances that may reach VOUT and the pins, counted from 1, that may sit on
# it: the pass device's drain, C_out's top and the clamp's source and well.
# Every other path from the output starts at VSENSE, so that the loop probe
# between VOUT and VSENSE cuts it.
ON_VOUT = {"xpass": (3,), "xco": (1,), "xclamp": (3, 4)}

# Nets left open on purpose besides the ladder's taps
OPEN_NETS = ("NCORE",)


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def read(path):
    """Return a netlist's text. A missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        pytest.fail(f"there is no netlist {path}")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        pytest.fail(f"{path} is not a text netlist")


def parse(text):
    """Return the subcircuits of a netlist by lower-case name, each element as its words."""
    found = {}
    current = None
    joined = re.sub(r"\n\+", " ", text)
    for number, line in enumerate(joined.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            assert current is None, f"line {number}: .subckt inside .subckt {current.name}"
            assert len(words) >= 2, f"line {number}: .subckt with no name"
            current = Subcircuit(words[1], words[2:])
        elif first == ".ends":
            assert current is not None, f"line {number}: .ends outside a .subckt"
            assert current.name.lower() not in found, f"line {number}: .subckt {current.name} is defined twice"
            found[current.name.lower()] = current
            current = None
        elif current is not None and not first.startswith("."):
            current.elements.append(words)
    assert current is None, f".subckt {current.name} has no .ends"
    return found


def nodes_and_model(words):
    """Return the nodes and the subcircuit name of an instance line."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1] if plain else ""


def problems(text):
    """Return every way in which a netlist of the regulator falls short, empty when none."""
    found = []
    try:
        subcircuits = parse(text)
    except AssertionError as error:
        return [f"the netlist is garbled: {error}"]
    top = subcircuits.get(CELL)
    if top is None:
        return [f"the netlist has no .subckt {CELL}"]
    if top.ports != PORTS:
        found.append(f".subckt {CELL} {' '.join(top.ports)} is not .subckt {CELL} {' '.join(PORTS)}")

    # Walk the subcircuits under the regulator
    reached = []
    waiting = [CELL]
    while waiting:
        name = waiting.pop(0)
        if name in reached:
            continue
        reached.append(name)
        for words in subcircuits[name].elements:
            line = " ".join(words)
            letter = words[0][0].upper()
            if letter in IDEAL:
                found.append(f"ideal element in {subcircuits[name].name}: {line}")
                continue
            if letter != "X":
                found.append(f"element that is no instance in {subcircuits[name].name}: {line}")
                continue
            if any(word.lower().startswith("m=") for word in words):
                found.append(f"instance with m= in {subcircuits[name].name}: {line}")
            nodes, model = nodes_and_model(words)
            if model.lower() in subcircuits:
                defined = subcircuits[model.lower()]
                if len(nodes) != len(defined.ports):
                    found.append(f"{line}: {len(nodes)} nodes for the {len(defined.ports)} ports of {model}")
                waiting.append(model.lower())
            elif model not in KIT_DEVICES:
                found.append(f"{line}: {model} is neither a subcircuit of the netlist nor a kit device")

    # Check the subcircuit instances of the regulator
    lines = {words[0].lower(): words for words in top.elements}
    for instance, (cell, nets) in INSTANCES.items():
        if instance not in lines:
            found.append(f"the regulator has no instance {instance} of {cell}")
            continue
        nodes, model = nodes_and_model(lines[instance])
        if model != cell:
            found.append(f"{instance} is an instance of {model}, not {cell}")
            continue
        if len(nodes) != len(nets):
            found.append(f"{instance} has {len(nodes)} nodes, not {len(nets)}")
            continue
        for index, (node, net) in enumerate(zip(nodes, nets)):
            if net is not None and node != net:
                found.append(f"{instance} port {index + 1} of {cell} is on {node}, not {net}")
        counted = [node for words in top.elements for node in nodes_and_model(words)[0]] + top.ports
        for index, (node, net) in enumerate(zip(nodes, nets)):
            if net is None and counted.count(node) != 1:
                found.append(f"{instance} port {index + 1} of {cell} is meant to be open, but {node} "
                             f"appears {counted.count(node)} times")
    # Refuse a net that reaches one pin only, which a mistyped label makes
    counted = [node for words in top.elements for node in nodes_and_model(words)[0]] + top.ports
    allowed = set(OPEN_NETS)
    if "xlad" in lines:
        nodes = nodes_and_model(lines["xlad"])[0]
        allowed.update(node for node, net in zip(nodes, INSTANCES["xlad"][1]) if net is None)
    for net in dict.fromkeys(counted):
        if counted.count(net) == 1 and net not in allowed:
            found.append(f"net {net} reaches one pin only")
    for cell, _ in INSTANCES.values():
        count = sum(nodes_and_model(words)[1] == cell for words in top.elements)
        if count > 1:
            found.append(f"the regulator holds {count} instances of {cell}, not one")

    # Refuse a path from VOUT that bypasses VSENSE
    for words in top.elements:
        pins = tuple(index for index, node in enumerate(nodes_and_model(words)[0], start=1) if node == "VOUT")
        allowed = ON_VOUT.get(words[0].lower(), ())
        if any(pin not in allowed for pin in pins):
            found.append(f"{words[0]} reaches VOUT at pin {', '.join(map(str, pins))}, where only "
                         f"{', '.join(f'{name} at {list(at)}' for name, at in ON_VOUT.items())} may: {' '.join(words)}")
    return found


# The regulator's own netlist

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """Netlist blocks/ldo.sch with xschem, as the Makefile does."""
    for cell, _ in INSTANCES.values():
        if cell != "bias_core" and not (BUILD / "sym" / f"{cell}.sym").is_file():
            pytest.fail(f"build/sym/{cell}.sym is missing: run make before the tests")
    work = tmp_path_factory.mktemp("xschem")
    try:
        library = [schematic.kit_symbols(os.environ.get("PDK_ROOT")), BUILD / "sym", ROOT / "blocks"]
        text, included, ports, seconds = schematic.netlist(SCHEMATIC, work, library)
    except schematic.NetlistError as error:
        pytest.fail(f"{SCHEMATIC}: {error}")
    print(f"xschem: {seconds:.2f} s, .subckt {CELL} {' '.join(ports)}, {len(included)} included netlists")
    (work / "ldo.spice").write_text(text)
    return work / "ldo.spice"


def test_regulator_netlist_has_every_device_in_place(netlist):
    found = problems(read(netlist))
    for problem in found:
        print(problem)
    assert found == []


def test_regulator_subcircuit_line(netlist):
    line = next(line for line in read(netlist).splitlines() if line.lower().startswith(f".subckt {CELL} "))
    print(line)
    assert line.split() == [".subckt", CELL, *PORTS]


def test_regulator_primitives_are_written_in_once(netlist):
    text = read(netlist)
    for cell, _ in INSTANCES.values():
        count = len(re.findall(rf"^\.subckt {cell}\s", text, re.M | re.I))
        print(f"{cell}: defined {count} time(s)")
        assert count == 1, cell
    assert not re.search(r"^\.inc", text, re.M | re.I), "the netlist still includes a file"


# Check the checks on hand-made netlists

LADDER_NETS = " ".join(LADDER_TAPS.get(tap) or f"net{tap}" for tap in range(41)) + " GND"
GOOD = f"""* hand-made regulator
.subckt ldo VIN GND VREF VOUT VSENSE
xcore VIN GND PB NB NCORE bias_core
xt0 tail PB VIN VIN sg13_hv_pmos w=2u l=4u ng=1
xpair VREF FB Y V1 tail tail pair_p
xm3 Y Y GND GND sg13_hv_nmos w=40u l=4u ng=4
xm4 V1 Y GND GND sg13_hv_nmos w=40u l=4u ng=4
xc1 V1 GND cap_ldo_pole
xmc Q V1 VSENSE VSENSE sg13_hv_pmos w=20u l=1u ng=2
xsink Q NB GND GND sg13_hv_nmos w=8u l=4u ng=2
xcas G NB Q GND sg13_hv_nmos w=20u l=1u ng=2
xsrc G PB VIN VIN sg13_hv_pmos w=8u l=4u ng=2
xclamp Q VSENSE VOUT VOUT sg13_hv_pmos w=10u l=1u ng=1
xpass G VIN VOUT VIN pass_ldo
xlad {LADDER_NETS}
+ ladder_rppd
xcm G VSENSE cap_ldo_cm
xcs Q VSENSE cap_ldo_cs
xco VOUT GND cap_ldo_out
xhold G HOLD VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1
xchold HOLD GND cap_ldo_hold
.ends
.subckt bias_core VIN GND PB NB NC
xpb PB PB VIN VIN sg13_hv_pmos w=2u l=4u ng=1
.ends
.subckt pair_p INP INN OUTP OUTN S B
xa OUTP INP S B sg13_hv_pmos w=32u l=2u ng=8
.ends pair_p
.subckt cap_ldo_pole TOP BOT
XC1 TOP BOT cap_cmim w=28.8u l=28.8u
.ends cap_ldo_pole
.subckt pass_ldo G S D B
XM0_0 D G S B sg13_hv_pmos w=106u l=0.45u ng=10
.ends pass_ldo
.subckt ladder_rppd {" ".join(f"T{tap}" for tap in range(41))} B
XR1 T0 T1 B rppd w=1.2u l=17.2u b=0
.ends ladder_rppd
.subckt cap_ldo_cm TOP BOT
XC1 TOP BOT cap_cmim w=25.8u l=25.8u
.ends cap_ldo_cm
.subckt cap_ldo_cs TOP BOT
XC1 TOP BOT cap_cmim w=31.6u l=31.6u
.ends cap_ldo_cs
.subckt cap_ldo_out TOP BOT
XC1 TOP BOT cap_cmim w=25.4u l=25.4u
.ends cap_ldo_out
.subckt cap_ldo_hold TOP BOT
XC1 TOP BOT cap_cmim w=25.8u l=25.8u
.ends cap_ldo_hold
"""


def swapped(old, new, count=1):
    assert GOOD.count(old) >= count, old
    return GOOD.replace(old, new, count)


def test_hand_made_regulator_passes():
    assert problems(GOOD) == []


@pytest.mark.parametrize("text, named", [
    (swapped(".subckt ldo VIN GND VREF VOUT VSENSE", ".subckt ldo GND VIN VREF VOUT VSENSE"),
     ".subckt ldo GND VIN VREF VOUT VSENSE is not"),
    (swapped("xc1 V1 GND cap_ldo_pole", "xc1 V1 GND cap_ldo_pole\nr1 V1 GND 2k"), "ideal element in ldo: r1 V1 GND 2k"),
    (swapped("xpb PB PB VIN VIN", "iref PB GND 1u\nxpb PB PB VIN VIN"), "ideal element in bias_core: iref"),
    (swapped("XC1 TOP BOT cap_cmim w=25.8u l=25.8u", "C1 TOP BOT 2p"), "ideal element in cap_ldo_cm: C1"),
    (swapped("xt0 tail PB VIN VIN sg13_hv_pmos w=2u l=4u ng=1", "xt0 tail PB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 m=1"),
     "instance with m= in ldo: xt0"),
    (swapped("xpass G VIN VOUT VIN pass_ldo", "xpass G VIN VOUT VIN pass_ldo m=2"), "instance with m= in ldo: xpass"),
    (swapped("XM0_0 D G S B sg13_hv_pmos w=106u l=0.45u ng=10", "XM0_0 D G S B sg13_hv_pmos w=106u l=0.45u ng=10 M=2"),
     "instance with m= in pass_ldo"),
    (swapped("xpair VREF FB Y V1 tail tail pair_p", "xpair FB VREF Y V1 tail tail pair_p"),
     "xpair port 1 of pair_p is on FB, not VREF"),
    (swapped("xcm G VSENSE cap_ldo_cm", "xcm G VOUT cap_ldo_cm"), "xcm port 2 of cap_ldo_cm is on VOUT, not VSENSE"),
    (swapped("xcs Q VSENSE cap_ldo_cs", "xcs Q VOUT cap_ldo_cs"), "xcs reaches VOUT at pin 2, where only"),
    (swapped("xmc Q V1 VSENSE VSENSE", "xmc Q V1 VOUT VOUT"), "xmc reaches VOUT at pin 3, 4, where only"),
    (swapped("xclamp Q VSENSE VOUT VOUT", "xclamp Q VOUT VOUT VOUT"), "xclamp reaches VOUT at pin 2, 3, 4, where only"),
    (swapped("xco VOUT GND cap_ldo_out\n", ""), "the regulator has no instance xco of cap_ldo_out"),
    (swapped("xc1 V1 GND cap_ldo_pole", "xc1 V1 GND cap_ldo_cs"), "xc1 is an instance of cap_ldo_cs, not cap_ldo_pole"),
    (swapped("xco VOUT GND cap_ldo_out", "xco VOUT GND cap_ldo_out\nxco2 VOUT GND cap_ldo_out"),
     "the regulator holds 2 instances of cap_ldo_out, not one"),
    (swapped("net21 ", "FB "), "xlad port 22 of ladder_rppd is meant to be open, but FB appears"),
    (swapped("net21 ", "net22 "), "xlad port 22 of ladder_rppd is meant to be open, but net22 appears 2 times"),
    (swapped("xt0 tail PB VIN VIN", "xt0 tail PBB VIN VIN"), "net PBB reaches one pin only"),
    (swapped(".subckt pass_ldo G S D B", ".subckt pass_ldo G S D"), "4 nodes for the 3 ports of pass_ldo"),
    (swapped(".subckt cap_ldo_cs TOP BOT\nXC1 TOP BOT cap_cmim w=31.6u l=31.6u\n.ends cap_ldo_cs\n", ""),
     "cap_ldo_cs is neither a subcircuit of the netlist nor a kit device"),
    (swapped(".ends pair_p", ""), "the netlist is garbled: line"),
    (swapped(".subckt ldo VIN", "**.subckt ldo VIN"), "the netlist is garbled"),
    ("\x00\x17garbled\n.ends\n", "the netlist is garbled"),
    ("", "the netlist has no .subckt ldo"),
], ids=["pin_order", "plain_resistor", "current_source_in_core", "plain_capacitor_in_primitive", "m_on_kit_device",
        "m_on_primitive", "m_inside_primitive", "pair_inputs_swapped", "cm_on_vout", "cs_on_vout",
        "control_device_on_vout", "clamp_gate_on_vout", "missing_output_cap",
        "wrong_cap_cell", "repeated_cap", "open_tap_on_feedback", "open_taps_shared", "mistyped_net", "port_count",
        "missing_definition", "missing_ends", "commented_top", "binary", "empty"])
def test_each_fault_is_named(text, named):
    found = problems(text)
    print("\n".join(found))
    assert any(named in problem for problem in found), found


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="there is no netlist"):
        read(tmp_path / "ldo.spice")


def test_garbled_netlist_file_fails(tmp_path):
    path = tmp_path / "ldo.spice"
    path.write_bytes(b"\xff\xfe\x00garbled")
    with pytest.raises(pytest.fail.Exception, match="is not a text netlist"):
        read(path)
