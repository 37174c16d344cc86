"""Loop gain testbench against a loop known by hand"""

import math
import re
import time
from pathlib import Path

import pytest

from benches.post import stb
from bench_runner import edited_body, run_post_script, simulate
from giesta.sim import stability

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "stb.sp"
SCRIPT = ROOT / "benches" / "post" / "stb.py"

# Stand-in regulator of ideal elements. VSENSE feeds a divider of 2, a
# transconductor of 1 mS into 100 kohm and 5 nF, and an inverting one of
# 1 mS into 10 kohm and 1 pF at the gate. The output stage sources
# 1 mA x exp(-V(gate) / 0.5 V) from VIN, so its transconductance is its
# current over 0.5 V, and a load of V(VOUT) x VIN / 3 kohm and 5 pF sits on
# VOUT. T(s) = 0.5 x 100 / (1 + s R1 C1) x 10 / (1 + s R2 C2) x gm3 /
# (VIN / 3 kohm + 1 / 200 kohm + s (5 pF + C_load)).
RATIO = 0.5
FIRST_GAIN, FIRST_R, FIRST_C = 100.0, 100e3, 5e-9
SECOND_GAIN, SECOND_R, SECOND_C = 10.0, 10e3, 1e-12
OUTPUT_C = 5e-12
DIVIDER_R = 200e3
SCALE_A, SLOPE_V, LOAD_R = 1e-3, 0.5, 3e3
STAND_IN = """\
.subckt ldo vin gnd vref vout vsense
rtop vsense tap 100k
rbot tap gnd 100k
g1 gnd first vref tap 1m
r1 first gnd 100k
c1 first gnd 5n
g2 gate gnd first gnd 1m
r2 gate gnd 10k
c2 gate gnd 1p
b3 vin vout i = 1m * exp(-v(gate, gnd) / 0.5)
bout vout gnd i = v(vout, gnd) * v(vin, gnd) / 3k
c3 vout gnd 5p
.ends"""

# The stand-in with its gate split in two: the driver side with r2 and
# the sense side with c2, which controls the output stage
SPLIT = (STAND_IN.replace(".subckt ldo vin gnd vref vout vsense", ".subckt ldo_split vin gnd vref vout vsense gate gate_sense")
         .replace("c2 gate gnd", "c2 gate_sense gnd").replace("exp(-v(gate, gnd)", "exp(-v(gate_sense, gnd)"))

LOADS = {"0": 0.0, "1m": 1e-3, "10m": 10e-3}
CAPACITORS = {"0": 0.0, "100p": 100e-12}


def operating_point(vin, load):
    """Return the output stage's current at one point, by hand.

    The first two stages hold the gate at 1000 x (VREF - V(tap)), so VOUT is
    1.2 V + V(gate) / 500. The output current feeds the load, the stand-in's
    own load and the divider. Bisect on the gate voltage.
    """
    low, high = -10.0, 10.0
    for _ in range(200):
        gate = (low + high) / 2
        vout = 1.2 + gate / 500
        surplus = SCALE_A * math.exp(-gate / SLOPE_V) - load - vout * (vin / LOAD_R + 1 / DIVIDER_R)
        low, high = (gate, high) if surplus > 0 else (low, gate)
    return SCALE_A * math.exp(-gate / SLOPE_V)


def hand_loop(vin, load, capacitor):
    """Return the stand-in's DC loop gain and its three poles in Hz."""
    output_g = vin / LOAD_R + 1 / DIVIDER_R
    transconductance = operating_point(vin, load) / SLOPE_V
    gain = RATIO * FIRST_GAIN * SECOND_GAIN * transconductance / output_g
    poles = [1 / (2 * math.pi * FIRST_R * FIRST_C), 1 / (2 * math.pi * SECOND_R * SECOND_C),
             output_g / (2 * math.pi * (OUTPUT_C + capacitor))]
    return gain, poles


def hand_value(gain, poles, frequency):
    value = gain
    for pole in poles:
        value /= 1 + 1j * frequency / pole
    return value


def bisect(function, low, high):
    """Return the frequency between low and high where function changes sign, on a log scale."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (low, middle) if (function(low) > 0) != (function(middle) > 0) else (middle, high)
    return middle


def hand_margins(vin, load, capacitor):
    """Return phase margin, gain margin, unity-gain frequency and loop gain at 10 Hz, by hand."""
    gain, poles = hand_loop(vin, load, capacitor)

    def phase(frequency):
        return -sum(math.degrees(math.atan(frequency / pole)) for pole in poles)

    crossing = bisect(lambda frequency: abs(hand_value(gain, poles, frequency)) - 1, 10.0, 1e9)
    opposite = bisect(lambda frequency: phase(frequency) + 180, 10.0, 1e12)
    return (180 + phase(crossing), -20 * math.log10(abs(hand_value(gain, poles, opposite))), crossing,
            20 * math.log10(abs(hand_value(gain, poles, 10.0))))


def run_deck(folder, stand_in=STAND_IN, edits=()):
    """Run the loop gain testbench on a stand-in, with edits of its lines, and return the ngspice result."""
    start = time.monotonic()
    result = simulate(folder, "loop gain testbench on a stand-in", [".param vdd = 3.3", *stand_in.split("\n")],
                      edited_body(DECK, ROOT, edits))
    print(f"loop gain testbench: exit {result.status} in {time.monotonic() - start:.2f} s")
    assert not result.failed, result.output[-2000:]
    return result


def run_script(folder):
    """Run the post script as signoff does and return its exit code, output and figures."""
    return run_post_script(ROOT, SCRIPT, folder)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    deck = run_deck(folder)
    return folder, deck, run_script(folder)


def test_deck_labels_each_point_in_the_script_order(clean):
    folder, deck, (status, output, figures) = clean

    labels = re.findall(r"^point vin (\S+) load (\S+) cap (\S+)$", deck.output, re.MULTILINE)
    assert labels == stb.POINTS


def test_figures_agree_with_the_hand_calculation(clean):
    folder, deck, (status, output, figures) = clean
    assert status == 0

    # Work out each point by hand
    plain = [hand_margins(float(vin), LOADS[load], 0.0) for vin, load, capacitor in stb.POINTS if capacitor == "0"]
    loaded = [hand_margins(float(vin), LOADS[load], 100e-12) for vin, load, capacitor in stb.POINTS if capacitor != "0"]
    for (vin, load, capacitor), hand in zip(stb.POINTS, plain + loaded):
        print(f"{stability.label(vin, load, capacitor)} by hand: {hand[0]:.2f} deg, {hand[1]:.2f} dB, "
              f"{hand[2]:.4g} Hz, {hand[3]:.2f} dB")

    assert figures["pm_deg"] == pytest.approx([hand[0] for hand in plain], abs=0.3)
    assert figures["gm_db"] == pytest.approx([hand[1] for hand in plain], abs=0.2)
    assert figures["ugf_hz"] == pytest.approx([hand[2] for hand in plain], rel=0.01)
    assert figures["loop_gain_db"] == pytest.approx([hand[3] for hand in plain], abs=0.05)
    assert figures["pm_100p_deg"] == pytest.approx([hand[0] for hand in loaded], abs=0.3)


def test_loop_gain_agrees_with_the_hand_value_at_every_frequency(clean):
    folder, deck, script = clean
    for vin, load, capacitor in stb.POINTS:
        frequencies, voltage_run, current_run = stability.read_runs(folder / stability.file_name(vin, load, capacitor))
        gain, poles = hand_loop(float(vin), LOADS[load], CAPACITORS[capacitor])
        hand = [hand_value(gain, poles, frequency) for frequency in frequencies]
        assert stability.return_ratio(voltage_run, current_run) == pytest.approx(hand, rel=1e-3)


def test_second_probe_at_the_gate_reads_the_same_loop(tmp_path):
    # Break the loop at the gate with the same probe, at VIN 2.7 V and 1 mA
    lines = [
        "* Feed the split stand-in and tie VSENSE to VOUT",
        "vsupply vin 0 2.7",
        "vref vref 0 0.6",
        "xldo vin 0 vref vout vout gate gate_sense ldo_split",
        "iload vout 0 dc 1m",
        "vprobe gate gate_sense dc 0 ac 0",
        "iprobe 0 gate_sense dc 0 ac 0",
        ".control",
        "set numdgt = 15",
        "set wr_singlescale",
        "set wr_vecnames",
        "alter @vprobe[acmag] = 1",
        "ac dec 10 10 100meg",
        "set voltage_plot = $curplot",
        "alter @vprobe[acmag] = 0",
        "alter @iprobe[acmag] = 1",
        "ac dec 10 10 100meg",
        "let voltage_run_driver = {$voltage_plot}.v(gate)",
        "let voltage_run_sense = {$voltage_plot}.v(gate_sense)",
        "let voltage_run_probe = {$voltage_plot}.i(vprobe)",
        "let current_run_driver = v(gate)",
        "let current_run_sense = v(gate_sense)",
        "let current_run_probe = i(vprobe)",
        "wrdata gate.data voltage_run_driver voltage_run_sense voltage_run_probe current_run_driver current_run_sense current_run_probe",
        ".endc",
    ]
    result = simulate(tmp_path, "gate probe on a split stand-in", SPLIT.split("\n"), lines)
    assert not result.failed, result.output[-2000:]

    # Check T and its margins against the same hand calculation as at VOUT
    frequencies, voltage_run, current_run = stability.read_runs(tmp_path / "gate.data")
    stability.check_sweep(frequencies)
    loop_gain = stability.return_ratio(voltage_run, current_run)
    gain, poles = hand_loop(2.7, 1e-3, 0.0)
    assert loop_gain == pytest.approx([hand_value(gain, poles, frequency) for frequency in frequencies], rel=1e-3)

    margin = stability.margins(frequencies, loop_gain)
    phase_margin, gain_margin, crossing, low_gain = hand_margins(2.7, 1e-3, 0.0)
    print(f"gate probe: {margin.phase_margin_deg:.2f} deg against {phase_margin:.2f} deg by hand")
    assert margin.phase_margin_deg == pytest.approx(phase_margin, abs=0.3)
    assert margin.unity_gain_hz == pytest.approx(crossing, rel=0.01)
    assert margin.gain_margin_db == pytest.approx(gain_margin, abs=0.2)


# Probes turned round: the 0 V source alone, the current source alone, both,
# and the deck's two sides swapped in the file
TURNED = {
    "source": [("vprobe vout vsense", "vprobe vsense vout")],
    "current": [("iprobe 0 vsense", "iprobe 0 vout")],
    "both": [("vprobe vout vsense", "vprobe vsense vout"), ("iprobe 0 vsense", "iprobe 0 vout")],
    "sides": [("_driver = {$voltage_plot}.v(vout)", "_driver = {$voltage_plot}.v(vsense)"),
              ("_sense = {$voltage_plot}.v(vsense)", "_sense = {$voltage_plot}.v(vout)"),
              ("current_run_driver = v(vout)", "current_run_driver = v(vsense)"),
              ("current_run_sense = v(vsense)", "current_run_sense = v(vout)")],
}


@pytest.mark.parametrize("turned", TURNED)
def test_probe_turned_round_voids_the_run(tmp_path, turned):
    run_deck(tmp_path, edits=TURNED[turned])
    status, output, figures = run_script(tmp_path)

    assert status != 0
    assert sum(line.startswith("stb: point") for line in output.split("\n")) == len(stb.POINTS)


def test_positive_feedback_reads_a_negative_margin(tmp_path):
    run_deck(tmp_path, STAND_IN.replace("g1 gnd first vref tap", "g1 first gnd vref tap"))
    status, output, figures = run_script(tmp_path)

    assert status == 0
    assert max(figures["pm_deg"]) < 0
    assert max(figures["pm_100p_deg"]) < 0
