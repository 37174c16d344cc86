"""Load step testbench against stand-ins known by hand"""

import math
import re
import time
from pathlib import Path

import pytest

from bench_runner import edited_body, simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "tran.sp"

# Points in the deck's order, and the figures that each point prints in order
POINTS = (2.7, 3.6)
LABELS = ["point vin 2.7", "point vin 3.6"]
FIGURES = ["vout_min_v", "vout_max_v", "undershoot_mv", "overshoot_mv", "settle_rise_us", "settle_fall_us"]

# Load of the deck in A, and the start of its edges and its end in s
LIGHT, HEAVY = 0.1e-3, 10e-3
RISE, FALL, EDGE, STOP = 5e-6, 25e-6, 1e-6, 46e-6

# Stand-in regulator: an amplifier of gain 100 on VREF - VSENSE / 2, plus
# VIN, plus a drift of 25 kV/s per volt of VIN, behind 510 ohm. With VSENSE
# on VOUT, VOUT = (100 VREF + VIN + 25k VIN t - 510 I) / 51. The drift
# makes the undershoot and the overshoot differ, which no stand-in without
# memory or time can do.
GAIN = 100.0
RESISTANCE = 510.0
DRIFT = 25e3
STAND_IN = [
    ".subckt ldo vin gnd vref vout vsense",
    f"bamp inner gnd v = {GAIN:g} * (v(vref, gnd) - 0.5 * v(vsense, gnd)) + v(vin, gnd) * (1 + {DRIFT:g} * time)",
    f"rout inner vout {RESISTANCE:g}",
    ".ends",
]

# Stand-in like the first without its drift, with a profile added to VOUT.
# The profile dips and peaks by 0.3 V before the first edge, peaks by 0.2 V
# while the load is high and dips by 0.15 V after the falling edge. Each
# lies outside the window of a figure that it would spoil.
PROFILED = [
    ".subckt ldo vin gnd vref vout vsense",
    "vprofile profile gnd pwl(0 0 1u 0 2u -0.3 3u 0 3.5u 0 4u 0.3 4.5u 0 14u 0 15u 0.2 16u 0 39u 0 40u -0.15 41u 0)",
    f"bamp inner gnd v = {GAIN:g} * (v(vref, gnd) - 0.5 * v(vsense, gnd)) + v(vin, gnd) + {1 + GAIN / 2:g} * v(profile, gnd)",
    f"rout inner vout {RESISTANCE:g}",
    ".ends",
]


# Stand-in with memory: a source of 1.3 V plus (VIN - 2.7 V) / 9 behind
# 10 ohm, with 100 nF on VOUT, so that VOUT settles with a time constant of
# 1 us after each edge
SOURCE_RESISTANCE = 10.0
SOURCE_CAPACITANCE = 100e-9
SETTLING = [
    ".subckt ldo vin gnd vref vout vsense",
    "binner inner gnd v = 1.3 + (v(vin, gnd) - 2.7) / 9",
    f"rout inner vout {SOURCE_RESISTANCE:g}",
    f"cout vout gnd {SOURCE_CAPACITANCE:g}",
    ".ends",
]


def settling_by_hand(vin):
    """Return the settling times in us after the rising and the falling edge of the RC stand-in.

    A ramp of the load current of slope k through R with C on VOUT leaves
    VOUT R k tau (1 - exp(-EDGE / tau)) away from its final value at the end
    of the edge. VOUT then decays with tau and enters the 1 % band of its
    final value tau ln(distance / band) later.
    """
    tau = SOURCE_RESISTANCE * SOURCE_CAPACITANCE
    source = 1.3 + (vin - 2.7) / 9
    distance = SOURCE_RESISTANCE * (HEAVY - LIGHT) / EDGE * tau * (1 - math.exp(-EDGE / tau))
    times = []
    for final in (source - SOURCE_RESISTANCE * HEAVY, source - SOURCE_RESISTANCE * LIGHT):
        times.append(1e6 * (EDGE + tau * math.log(distance / (0.01 * final))))
    return times


def load(moment):
    """Return the deck's load current at a moment, by hand."""
    if moment <= RISE:
        return LIGHT
    if moment <= RISE + EDGE:
        return LIGHT + (HEAVY - LIGHT) * (moment - RISE) / EDGE
    if moment <= FALL:
        return HEAVY
    if moment <= FALL + EDGE:
        return HEAVY - (HEAVY - LIGHT) * (moment - FALL) / EDGE
    return LIGHT


def vout(vin, moment):
    """Return VOUT of the stand-in at a moment, by hand."""
    return (GAIN * 0.6 + vin * (1 + DRIFT * moment) - RESISTANCE * load(moment)) / (1 + GAIN / 2)


def expected(vin):
    """Return the four figures of the stand-in at one VIN, by hand.

    VOUT falls during the rising edge and climbs with the drift otherwise,
    so its lowest point is the end of the rising edge and its highest the
    end of the run.
    """
    lowest = vout(vin, RISE + EDGE)
    highest = vout(vin, STOP)
    undershoot = 1000 * (vout(vin, RISE) - lowest)
    overshoot = 1000 * (highest - vout(vin, FALL))
    return [lowest, highest, undershoot, overshoot]


def seconds(text):
    """Return a time written as a SPICE number, such as 2n or 46u, in s."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnum]?)s?", text)
    assert match, f"{text} is not a time"
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def run(folder, stand_in=STAND_IN, edits=()):
    """Run the load step testbench on a stand-in, with edits of its lines, and return its result."""
    start = time.monotonic()
    result = simulate(folder, "load step testbench on a stand-in", [".param vdd = 3.3", *stand_in],
                      edited_body(DECK, ROOT, edits))
    print(f"load step testbench: exit {result.status} in {time.monotonic() - start:.2f} s")
    for name in FIGURES:
        print(f"  {name} = {result.figures.get(name)}")
    return result


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return run(tmp_path_factory.mktemp("clean"))


def test_figures_agree_with_the_hand_calculation(clean):
    assert not clean.failed, clean.output[-2000:]

    # Check that the hand values tell every figure and point apart
    hand = [expected(vin) for vin in POINTS]
    for vin, values in zip(POINTS, hand):
        print(f"point vin {vin} by hand: " + ", ".join(f"{name} = {value:.6g}" for name, value in zip(FIGURES, values)))
    for index in range(len(hand[0])):
        assert abs(hand[0][index] - hand[1][index]) > 1e-3
    assert abs(hand[0][2] - hand[0][3]) > 1 and abs(hand[1][2] - hand[1][3]) > 1

    # Check each figure to the 6 digits that echo prints
    assert clean.figures["vout_min_v"] == pytest.approx([values[0] for values in hand], abs=1e-5)
    assert clean.figures["vout_max_v"] == pytest.approx([values[1] for values in hand], abs=1e-5)
    assert clean.figures["undershoot_mv"] == pytest.approx([values[2] for values in hand], abs=1e-3)
    assert clean.figures["overshoot_mv"] == pytest.approx([values[3] for values in hand], abs=1e-3)


def test_each_figure_keeps_to_its_window(tmp_path):
    result = run(tmp_path, PROFILED)
    assert not result.failed, result.output[-2000:]

    # Work out each figure by hand, from VOUT at light and heavy load
    light = [(GAIN * 0.6 + vin - RESISTANCE * LIGHT) / (1 + GAIN / 2) for vin in POINTS]
    heavy = [(GAIN * 0.6 + vin - RESISTANCE * HEAVY) / (1 + GAIN / 2) for vin in POINTS]
    step = [1000 * (high - low) for high, low in zip(light, heavy)]
    print(f"by hand: light {light} V, heavy {heavy} V, step {step} mV")
    assert result.figures["vout_min_v"] == pytest.approx([value - 0.15 for value in light], abs=1e-5)
    assert result.figures["vout_max_v"] == pytest.approx([value + 0.2 for value in heavy], abs=1e-5)
    assert result.figures["undershoot_mv"] == pytest.approx(step, abs=1e-3)
    assert result.figures["overshoot_mv"] == pytest.approx(step, abs=1e-3)


def test_deck_labels_each_point_before_its_figures(clean):
    assert not clean.failed, clean.output[-2000:]

    # Check that each label comes just before its four figures in order
    pattern = r"^(point vin \S+)\n" + r"\n".join(rf"{name} = \S+" for name in FIGURES) + "$"
    assert re.findall(pattern, clean.output, re.MULTILINE) == LABELS


def test_deck_caps_the_step_and_starts_from_the_operating_point():
    text = DECK.read_text().lower()

    # Check every tran line's largest step, which is tmax when given and tstep otherwise
    lines = re.findall(r"^\s*tran\s+(.*)$", text, re.MULTILINE)
    assert lines
    for line in lines:
        fields = line.split()
        step = seconds(fields[3] if len(fields) > 3 else fields[0])
        print(f"tran {line}: largest step {step:g} s")
        assert step <= 2e-9 * (1 + 1e-9), line
        assert "uic" not in fields

    # Check that the deck gives no initial guess and fixes its own supply points
    assert not re.search(r"^\s*\.(nodeset|ic)\b", text, re.MULTILINE)
    assert "{vdd}" not in text


def test_settling_times_agree_with_the_hand_calculation(tmp_path):
    result = run(tmp_path, SETTLING)
    assert not result.failed, result.output[-2000:]

    # Check that the hand values tell the edges and the points apart
    hand = [settling_by_hand(vin) for vin in POINTS]
    print(f"by hand: {hand} us")
    assert abs(hand[0][0] - hand[0][1]) > 0.05 and abs(hand[0][0] - hand[1][0]) > 0.05

    # Check each time to the 2 ns step of the run
    assert result.figures["settle_rise_us"] == pytest.approx([times[0] for times in hand], abs=3e-3)
    assert result.figures["settle_fall_us"] == pytest.approx([times[1] for times in hand], abs=3e-3)


def test_output_inside_the_band_settles_at_once(tmp_path):
    # Take 0.1 ohm with no capacitor, so that the whole step of 1 mV stays inside 12 mV
    stiff = [line.replace(f"rout inner vout {SOURCE_RESISTANCE:g}", "rout inner vout 0.1") for line in SETTLING
             if not line.startswith("cout")]
    result = run(tmp_path, stiff)
    assert not result.failed, result.output[-2000:]

    assert result.figures["settle_rise_us"] == [0, 0]
    assert result.figures["settle_fall_us"] == [0, 0]


def test_load_turns_into_a_resistor_below_100_mv(tmp_path):
    """A stand-in that sources only VIN through 1 kohm: 10 mA would pull an ideal sink to VIN - 10 V."""
    weak = [".subckt ldo vin gnd vref vout vsense", "rweak vin vout 1k", ".ends"]
    result = run(tmp_path, weak)
    assert not result.failed, result.output[-2000:]

    # Check by hand that 10 mA meets a resistor of 10 ohm, and 0.1 mA the current sink
    for vin, lowest, highest in zip(POINTS, result.figures["vout_min_v"], result.figures["vout_max_v"]):
        assert lowest == pytest.approx(vin * 10 / (10 + 1000), abs=1e-5)
        assert highest == pytest.approx(vin - 1000 * LIGHT, abs=1e-5)
        assert 0 < lowest < 0.1


def test_garbled_output_voids_the_run(tmp_path):
    # Turn VOUT into the square root of a negative number during the load
    garbled = [line.replace("v = ", "v = sqrt(15u - time) + ") for line in STAND_IN]
    result = run(tmp_path, garbled)

    assert result.failed


def test_stand_in_with_other_ports_voids_the_run(tmp_path):
    stand_in = [STAND_IN[0].replace(" vsense", ""), *STAND_IN[1:]]
    result = run(tmp_path, [line.replace("v(vsense, gnd)", "v(vout, gnd)") for line in stand_in])

    assert result.failed
    assert not any(name in result.figures for name in FIGURES)


def test_measure_that_finds_nothing_voids_the_run(tmp_path):
    # Stop each run before the falling edge, so that VOUT before it cannot be found
    result = run(tmp_path, edits=[("tran 2n 46u", "tran 2n 20u")])

    assert result.failed
    assert "overshoot_mv" not in result.figures
