"""xschem symbol tests"""

import os
import re
import shutil
import subprocess
import time
import types
from pathlib import Path

import pytest

from giesta import cases
from giesta.export import symbol

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
DEFAULTS = ROOT / "tests" / "cases" / "primitives.toml"
TIMEOUT = 60

# Hand-made port lists. The first draws its pins in another order than its
# ports, and the second is a 41-tap ladder, the longest list planned.
CROSSED = ("crossed", ["OUT1", "B", "IN", "TOP", "S", "D"])
LADDER = ("ladder_t41", [f"T{index}" for index in range(41)] + ["B"])

# The symbol of a two-port cell, worked out by hand from the writer's rules
TWO_PORTS = """v {xschem version=3.4.7 file_version=1.2
* cell_a: written by giesta.export.symbol from the port list; do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path cell_a.sym]]/../spice/cell_a.spice])"
}
V {}
S {}
E {}
L 4 -50 -30 50 -30 {}
L 4 50 -30 50 30 {}
L 4 50 30 -50 30 {}
L 4 -50 30 -50 -30 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -50 -50 0 0 0.2 0.2 {}
L 4 -70 10 -50 10 {}
B 5 -72.5 7.5 -67.5 12.5 {name=IN dir=inout pinnumber=1 sim_pinnumber=1}
T {IN} -45 10 0 0 0.2 0.2 {vcenter=true}
L 4 70 10 50 10 {}
B 5 67.5 7.5 72.5 12.5 {name=OUT dir=inout pinnumber=2 sim_pinnumber=2}
T {OUT} 45 10 0 1 0.2 0.2 {vcenter=true}
"""

PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=inout pinnumber=(\d+) sim_pinnumber=(\d+)\}$", re.M)
BODY = re.compile(r"^L 4 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \{\}$", re.M)

# Lines of xschem's output that report a fault
FAULT = re.compile(r"error|not found|missing|unable|undriven|warning|cannot|can not|fail", re.I)


def pins(text):
    """Return (name, number, sim_pinnumber, x, y) of each pin in drawing order."""
    found = []
    for left, bottom, right, top, name, number, sim_number in PIN.findall(text):
        found.append((name, int(number), int(sim_number), (float(left) + float(right)) / 2,
                      (float(bottom) + float(top)) / 2))
    return found


def body(text):
    """Return the body box (left, top, right, bottom), the span of its four edge lines."""
    edges = BODY.findall(text)[:4]
    xs = [int(value) for edge in edges for value in (edge[0], edge[2])]
    ys = [int(value) for edge in edges for value in (edge[1], edge[3])]
    return min(xs), min(ys), max(xs), max(ys)


def subcircuit_ports(path, cell):
    """Return the ports of a cell's .subckt line in a netlist file."""
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise AssertionError(f"{path} holds no .subckt {cell}")


def instance_nets(netlist, instance, cell):
    """Return the nets of an instance line and fail unless it ends in the cell's name."""
    joined = re.sub(r"\n\+", " ", netlist)
    for line in joined.splitlines():
        words = line.split()
        if words and words[0] == instance:
            assert words[-1] == cell, f"{instance} calls {words[-1]}, not {cell}: {line}"
            return words[1:-1]
    raise AssertionError(f"the netlist has no instance line {instance}")


def faults(output, expected):
    """Return xschem's fault lines, less one occurrence of each expected one, and the expected ones not seen."""
    unseen = list(expected)
    found = []
    for line in output.splitlines():
        match = next((prefix for prefix in unseen if line.startswith(prefix)), None)
        if match:
            unseen.remove(match)
        elif FAULT.search(line):
            found.append(line)
    return found, unseen


def net_names(cell, ports):
    """Name the net of each port so that sorting by name would reverse the port order."""
    return [f"{cell}_w{999 - index}" for index in range(len(ports))]


def wrapper(cells, folder):
    """Write a schematic that places each cell's symbol with a labelled pin on every port.

    cells holds (cell, ports, symbol text). Each instance stands clear of the
    last one, so that no two pins touch.
    """
    lines = ["v {xschem version=3.4.7 file_version=1.2", "* Test wrapper written by tests/test_symbol.py", "}",
             "G {}", "K {}", "V {}", "S {}", "E {}"]
    offset = 0
    for cell, ports, text in cells:
        found = pins(text)
        nets = dict(zip(ports, net_names(cell, ports)))
        left = min(x for _, _, _, x, _ in found)
        right = max(x for _, _, _, x, _ in found)
        origin = offset - left
        lines.append(f"C {{{cell}.sym}} {origin:g} 0 0 0 {{name=x_{cell}}}")
        for index, (name, _, _, x, y) in enumerate(found):
            lines.append(f"C {{lab_pin.sym}} {origin + x:g} {y:g} 0 {1 if x > 0 else 0} "
                         f"{{name=l_{cell}_{index} lab={nets[name]}}}")
        offset += right - left + 400
    (folder / "wrapper.sch").write_text("\n".join(lines) + "\n")
    return folder / "wrapper.sch"


def run_xschem(schematic, folder, library):
    """Netlist a schematic with xschem in batch mode under its own HOME and rc file.

    Return the netlist text and xschem's output. A missing xschem, a non-zero
    exit, a time-out or a missing netlist fails the test.
    """
    program = shutil.which("xschem")
    if program is None:
        pytest.fail("xschem is not on PATH; the symbol test needs it")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out = folder / "netlist"
    out.mkdir(exist_ok=True)
    rc = folder / "xschemrc"
    paths = ":".join(str(path) for path in library)
    rc.write_text(f'set XSCHEM_LIBRARY_PATH "{paths}:$XSCHEM_SHAREDIR/xschem_library/devices"\n'
                  f'set netlist_dir "{out}"\n')
    environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    environment["HOME"] = str(home)
    command = [program, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rc), "-o", str(out), "-N", "wrapper.spice",
               str(schematic)]
    print("$ " + " ".join(command))
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"xschem did not finish within {TIMEOUT} s")
    output = result.stdout + result.stderr
    print(output.rstrip())
    print(f"xschem: exit {result.returncode} in {time.monotonic() - start:.2f} s")
    assert result.returncode == 0, f"xschem exited {result.returncode}"
    netlist = out / "wrapper.spice"
    assert netlist.is_file(), f"xschem wrote no netlist {netlist}"
    return netlist.read_text(), output


# Write the symbol text

def test_two_port_symbol_text():
    assert symbol.write_text("cell_a", ["IN", "OUT"]) == TWO_PORTS


@pytest.mark.parametrize("ports, named", [
    ([], "ports = [] is not allowed: a list of one port or more"),
    ("IN", "ports = 'IN' is not allowed"),
    (["IN", "OUT", "IN"], "ports[2] = 'IN' is not allowed: it repeats ports[0] = 'IN'"),
    (["out", "IN", "OUT"], "ports[2] = 'OUT' is not allowed: it repeats ports[0] = 'out'"),
    (["IN", "OUT 1"], "ports[1] = 'OUT 1' is not allowed: a letter followed by letters, digits and underscores"),
    (["IN", "1OUT"], "ports[1] = '1OUT' is not allowed"),
    (["IN", "OUT}"], "ports[1] = 'OUT}' is not allowed"),
], ids=["empty", "string", "repeated", "repeated_in_other_case", "space", "leading_digit", "brace"])
def test_bad_port_list_is_refused_and_nothing_written(tmp_path, ports, named):
    path = tmp_path / "cell_a.sym"
    with pytest.raises(ValueError) as refusal:
        symbol.write(types.SimpleNamespace(name="cell_a", ports=ports), path)
    print(refusal.value)
    assert named in str(refusal.value)
    assert not path.exists()


@pytest.mark.parametrize("name", ["", "2cell", "cell a", "cell\"a"], ids=["empty", "digit", "space", "quote"])
def test_bad_cell_name_is_refused(name):
    with pytest.raises(ValueError, match="name = .* is not allowed"):
        symbol.write_text(name, ["IN", "OUT"])


def test_sides_follow_the_port_roles():
    placed = symbol.sides(CROSSED[1])

    assert placed == {"left": ["IN", "S"], "right": ["OUT1", "D"], "top": ["TOP"], "bottom": ["B"]}


@pytest.mark.parametrize("cell, ports", [CROSSED, LADDER, ("mirror_a", ["IN", "OUT1", "OUT2", "S", "B"])],
                         ids=["crossed", "ladder", "mirror"])
def test_every_pin_is_numbered_in_port_order(cell, ports):
    found = pins(symbol.write_text(cell, ports))

    assert len(found) == len(ports)
    assert all(number == sim_number for _, number, sim_number, _, _ in found)
    assert [name for name, *_ in sorted(found, key=lambda pin: pin[2])] == ports


def test_crossed_symbol_draws_its_pins_out_of_port_order():
    drawn = [name for name, *_ in pins(symbol.write_text(*CROSSED))]

    assert drawn == ["IN", "S", "OUT1", "D", "TOP", "B"]
    assert drawn != CROSSED[1]


@pytest.mark.parametrize("cell, ports", [CROSSED, LADDER], ids=["crossed", "ladder"])
def test_pins_sit_apart_on_the_grid_outside_the_body(cell, ports):
    text = symbol.write_text(cell, ports)
    found = pins(text)
    left, top, right, bottom = body(text)
    places = [(x, y) for _, _, _, x, y in found]

    assert len(set(places)) == len(places)
    for name, _, _, x, y in found:
        assert x % symbol.GRID == 0 and y % symbol.GRID == 0, name
        assert not (left < x < right and top < y < bottom), name
    gaps = sorted(y for name, _, _, x, y in found if x > right)
    assert all(upper - lower == symbol.PITCH for lower, upper in zip(gaps, gaps[1:]))


def test_ladder_of_41_taps_stays_narrow_and_tall():
    left, top, right, bottom = body(symbol.write_text(*LADDER))
    print(f"ladder_t41 body: {right - left} wide, {bottom - top} high")

    assert bottom - top >= 41 * symbol.PITCH
    assert right - left <= 200


@pytest.mark.parametrize("ports", [["IN", "OUT_WITH_A_LONG_NAME", "OUT2"], ["IN", "OUT2", "OUT_WITH_A_LONG_NAME"]],
                         ids=["long_first", "long_last"])
def test_body_fits_the_longest_label_in_either_order(ports):
    left, _, right, _ = body(symbol.write_text("cell_a", ports))
    needed = (len("IN") + len("OUT_WITH_A_LONG_NAME")) * symbol.LABEL_CHARACTER + 4 * symbol.GRID

    assert right - left == symbol.snap(needed)


@pytest.mark.parametrize("name", ["a_cell_with_a_very_long_name", "cell_a"], ids=["long", "short"])
def test_body_fits_the_cell_name(name):
    left, _, right, _ = body(symbol.write_text(name, ["IN", "OUT"]))

    assert right - left >= len(name) * symbol.NAME_CHARACTER + 4 * symbol.GRID


# Check the checks of the netlist test

def test_missing_instance_line_fails():
    with pytest.raises(AssertionError, match="no instance line x_mirror_n4"):
        instance_nets("x_other a b other\n", "x_mirror_n4", "mirror_n4")


def test_instance_of_another_cell_fails():
    with pytest.raises(AssertionError, match="calls mirror_p8, not mirror_n4"):
        instance_nets("x_mirror_n4 a b c d mirror_p8\n", "x_mirror_n4", "mirror_n4")


def test_xschem_fault_lines_are_found_and_expected_ones_must_appear():
    output = "Sourcing rc init file\nl_s_d(): Symbol not found: a.sym\nexpected fault here\n"

    assert faults(output, ["expected fault"]) == (["l_s_d(): Symbol not found: a.sym"], [])
    assert faults("", ["expected fault"]) == ([], ["expected fault"])


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="xschem is not on PATH"):
        run_xschem(tmp_path / "wrapper.sch", tmp_path, [])


def test_missing_symbol_fails_the_xschem_run(tmp_path):
    schematic = wrapper([("absent", ["IN", "OUT"], symbol.write_text("absent", ["IN", "OUT"]))], tmp_path)
    with pytest.raises(AssertionError, match="xschem exited"):
        run_xschem(schematic, tmp_path, [tmp_path / "nowhere"])


# Netlist every symbol with xschem

def test_xschem_netlists_every_symbol_in_port_order(tmp_path):
    """Place the default cells' symbols from build/ and the hand-made ones, and netlist them in one xschem run.

    The default cells' symbols include their netlists from build/spice, and
    xschem takes the pin order from each included .subckt line. The
    hand-made cells have no netlist, so xschem reports the missing include
    once for each and falls back on sim_pinnumber.
    """
    placed = []
    for case in cases.load(DEFAULTS):
        path = BUILD / "sym" / f"{case.name}.sym"
        assert path.is_file(), f"{path} is missing: run make before the tests"
        ports = subcircuit_ports(BUILD / "spice" / f"{case.name}.spice", case.name)
        placed.append((case.name, ports, path.read_text()))
    defaults = len(placed)
    assert defaults > 0, f"{DEFAULTS} holds no case"

    # Write the hand-made symbols, with no netlist beside them
    hand_made = tmp_path / "sym"
    hand_made.mkdir()
    for cell, ports in (CROSSED, LADDER):
        text = symbol.write_text(cell, ports)
        (hand_made / f"{cell}.sym").write_text(text)
        placed.append((cell, ports, text))

    schematic = wrapper(placed, tmp_path)
    netlist, output = run_xschem(schematic, tmp_path, [hand_made, BUILD / "sym"])

    # Accept only the reports of the hand-made cells' missing includes
    missing = [f"has_included_subcircuit: error opening file {tmp_path / 'spice' / cell}.spice"
               for cell, _ in (CROSSED, LADDER)]
    found, unseen = faults(output, missing)
    assert found == [], "xschem reported faults"
    assert unseen == [], "xschem did not report the hand-made cells' missing netlists"

    # Refuse any subcircuit body that xschem wrote itself
    bodies = [line for line in netlist.splitlines() if line.lower().startswith(".subckt")]
    assert bodies == [], f"xschem wrote subcircuits of its own: {bodies}"

    for cell, ports, text in placed:
        nets = instance_nets(netlist, f"x_{cell}", cell)
        print(f"{cell}: {len(ports)} ports, instance nets follow the port order: {nets == net_names(cell, ports)}")
        assert nets == net_names(cell, ports), cell
        assert [name for name, *_ in sorted(pins(text), key=lambda pin: pin[2])] == ports, cell

    # Check that each default cell's netlist is included once
    includes = re.findall(r"^\.include (\S+)$", netlist, re.M)
    for cell, _, _ in placed[:defaults]:
        assert includes.count(str((BUILD / "spice" / f"{cell}.spice").resolve())) == 1, cell
