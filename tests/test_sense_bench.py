"""Open sense testbench against stand-ins known by hand"""

import re
from pathlib import Path

import pytest

from bench_runner import bench_body, simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sense.sp"

# Points in the deck's order: load in A
LOADS = (0.0, 10e-3)
LABELS = ["point vin 3.6 load 0", "point vin 3.6 load 10m"]

# Stand-in that holds VSENSE at 0 V through 10 kohm and puts 0.8 V +
# V(VSENSE) / 2 behind 10 ohm on VOUT. Open, VOUT = 0.8 V - 10 ohm x I.
# Tied to VOUT, it would read 1.6 V - 20 ohm x I.
GROUNDED = [
    ".subckt ldo vin gnd vref vout vsense",
    "rsense vsense gnd 10k",
    "bfollow inner gnd v = 0.8 + 0.5 * v(vsense, gnd)",
    "rout inner vout 10",
    ".ends",
]

# Stand-in that holds VSENSE at VIN / 2 through two 100 kohm resistors and
# puts VREF + V(VSENSE) / 2 behind 10 ohm on VOUT. Open, VOUT = 0.6 V +
# 0.9 V - 10 ohm x I, which anything that loads VSENSE would pull off.
DIVIDED = [
    ".subckt ldo vin gnd vref vout vsense",
    "rtop vin vsense 100k",
    "rbottom vsense gnd 100k",
    "bfollow inner gnd v = v(vref, gnd) + 0.5 * v(vsense, gnd)",
    "rout inner vout 10",
    ".ends",
]

# Output of each stand-in with VSENSE open, by hand, at no load
STAND_INS = {"grounded": (GROUNDED, 0.8), "divided": (DIVIDED, 0.6 + 3.6 / 4)}


def run(folder, stand_in):
    """Run the open sense testbench on a stand-in and return its result."""
    header = [".param vdd = 3.3", *stand_in]
    result = simulate(folder, "open sense testbench on a stand-in", header, bench_body(DECK, "$ROOT", str(ROOT)))
    print(f"open sense testbench: exit {result.status}, vout_open_v = {result.figures.get('vout_open_v')}")
    return result


@pytest.mark.parametrize("name", STAND_INS)
def test_deck_leaves_vsense_open(tmp_path, name):
    stand_in, unloaded = STAND_INS[name]
    result = run(tmp_path, stand_in)
    assert not result.failed, result.output[-2000:]

    # Check each point by hand, to the 6 digits that echo prints
    hand = [unloaded - 10 * load for load in LOADS]
    print(f"{name} stand-in by hand: vout_open_v = {hand}")
    assert result.figures["vout_open_v"] == pytest.approx(hand, abs=1e-5)


def test_deck_labels_each_point_in_order(tmp_path):
    result = run(tmp_path, GROUNDED)
    assert not result.failed, result.output[-2000:]

    # Check that a label names each point just before its value
    pairs = re.findall(r"^(point vin \S+ load \S+)\nvout_open_v = \S+$", result.output, re.MULTILINE)
    assert pairs == LABELS


def test_vsense_meets_only_the_regulator():
    netlist = DECK.read_text().lower().split(".control")[0]
    elements = [line.split() for line in netlist.splitlines()[1:] if line.strip() and line.strip()[0] not in "*."]

    # Check that the only element on vsense is the regulator, at its fifth pin
    users = [fields for fields in elements if "vsense" in fields[1:]]
    print(f"elements on vsense: {[' '.join(fields) for fields in users]}")
    assert len(users) == 1
    assert users[0][0] == "xldo" and users[0][5] == "vsense"


def test_deck_has_no_initial_guess():
    text = DECK.read_text().lower()

    assert not re.search(r"^\s*\.(nodeset|ic)\b", text, re.MULTILINE)


def test_stand_in_with_other_ports_voids_the_run(tmp_path):
    stand_in = [GROUNDED[0].replace(" vsense", ""), "bfollow inner gnd v = 0.8", "rout inner vout 10", ".ends"]
    result = run(tmp_path, stand_in)

    assert result.failed
    assert "vout_open_v" not in result.figures


def test_operating_point_that_fails_voids_the_run(tmp_path):
    # Take the square root of a negative number at every operating point
    stand_in = [line.replace("v = 0.8", "v = sqrt(-0.8)") for line in GROUNDED]
    result = run(tmp_path, stand_in)

    assert result.failed
