"""Supply gain testbench against stand-ins known by hand"""

import math
import os
import re
import time
from pathlib import Path

import pytest

from bench_runner import bench_body, edited_body, simulate
from giesta.sim import ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "psrr.sp"
NETLIST = ROOT / "build" / "spice" / "ldo.spice"

# Points in the deck's order, and the figures that each point prints in order
LOADS = (0.0, 10e-3)
LABELS = ["point load 0", "point load 10m"]
FIGURES = ["vout_vin_10_db", "vout_vin_10k_db", "vout_vin_1m_db", "peak_above_1m_db", "peak_above_1m_hz"]
SUPPLY = 3.3

# Stand-in regulator: a source of 1.5 V plus 0.01 of VIN's change, and a
# path from it to VOUT whose current is 1 mS x V + 10 mS/V x V^2, with
# 10 nF on VOUT. The path's conductance is 1 mS with no load and about
# 20 mS at 10 mA, so the pole moves from 16 kHz to 319 kHz and each load
# and frequency reads apart from the others.
FRACTION = 0.01
SOURCE = 1.5
LINEAR = 1e-3
SQUARE = 10e-3
CAPACITANCE = 10e-9
STAND_IN = [
    ".subckt ldo vin gnd vref vout vsense",
    f"bsource inner gnd v = {SOURCE:g} + {FRACTION:g} * (v(vin, gnd) - {SUPPLY:g})",
    f"bpath inner vout i = {LINEAR:g} * v(inner, vout) + {SQUARE:g} * v(inner, vout) * v(inner, vout)",
    f"cout vout gnd {CAPACITANCE:g}",
    ".ends",
]

# Stand-in with a resonance: the same source behind 3 ohm and 250 nH, with
# 1 nF on VOUT. It peaks near 10 MHz with a quality factor of about 5.
RESISTANCE = 3.0
INDUCTANCE = 250e-9
RESONANT_CAPACITANCE = 1e-9
RESONANT = [
    ".subckt ldo vin gnd vref vout vsense",
    f"bsource inner gnd v = {SOURCE:g} + {FRACTION:g} * (v(vin, gnd) - {SUPPLY:g})",
    f"rseries inner middle {RESISTANCE:g}",
    f"lseries middle vout {INDUCTANCE:g}",
    f"cout vout gnd {RESONANT_CAPACITANCE:g}",
    ".ends",
]

# Solve each point of the dc sweep to 1e-6 of its voltages and to 10 nV, as
# benches/dc.sp does, and agree with the dc slope within 2 dB
TOLERANCE_OPTIONS = ".options reltol=1e-6 vntol=1e-8"
SLOPE_VINS = (3.2, 3.3, 3.4)
AGREEMENT_DB = 2.0


def spice_number(text):
    """Return a number written as in SPICE, such as 10, 10k or 1g."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(meg|[fpnumkg]?)", text.lower())
    assert match, f"{text} is not a number"
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def sweep():
    """Return the frequencies of the deck's AC sweep in Hz, read from its ac line."""
    lines = re.findall(r"^\s*ac\s+dec\s+(\S+)\s+(\S+)\s+(\S+)\s*$", DECK.read_text().lower(), re.MULTILINE)
    assert len(lines) == 1, lines
    per_decade, start, stop = int(lines[0][0]), spice_number(lines[0][1]), spice_number(lines[0][2])
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (step / per_decade) for step in range(count + 1)]


def decibels(value):
    return 20 * math.log10(abs(value))


def conductance(load):
    """Return the stand-in path's small-signal conductance in S at a load, by hand.

    The path carries the load, so LINEAR x V + SQUARE x V^2 = load, and its
    conductance is LINEAR + 2 SQUARE V.
    """
    voltage = (-LINEAR + math.sqrt(LINEAR ** 2 + 4 * SQUARE * load)) / (2 * SQUARE)
    return LINEAR + 2 * SQUARE * voltage


def stand_in_gain(load, hertz):
    """Return VOUT / VIN of the first stand-in, by hand."""
    path = conductance(load)
    return FRACTION * path / (path + 2j * math.pi * hertz * CAPACITANCE)


def resonant_gain(hertz):
    """Return VOUT / VIN of the resonant stand-in, by hand."""
    omega = 2 * math.pi * hertz
    return FRACTION / (1 - omega ** 2 * INDUCTANCE * RESONANT_CAPACITANCE + 1j * omega * RESISTANCE * RESONANT_CAPACITANCE)


def expected(gain):
    """Return the five figures of one point from its gain as a function of frequency, by hand.

    The peak is the highest of the sweep's points from 1 MHz up, as the deck
    reads it.
    """
    points = [(decibels(gain(hertz)), hertz) for hertz in sweep() if hertz >= 999e3]
    peak_db, peak_hz = max(points)
    return [decibels(gain(10)), decibels(gain(10e3)), decibels(gain(1e6)), peak_db, peak_hz]


def check_figures(result, hand):
    """Check every figure of both points against the hand values, to the 6 digits that echo prints."""
    for load, values in zip(LOADS, hand):
        print(f"load {load:g} A by hand: " + ", ".join(f"{name} = {value:.6g}" for name, value in zip(FIGURES, values)))
    for index, name in enumerate(FIGURES):
        wanted = [values[index] for values in hand]
        if name.endswith("_hz"):
            assert result.figures[name] == pytest.approx(wanted, rel=1e-5), name
        else:
            assert result.figures[name] == pytest.approx(wanted, abs=2e-4), name


def run(folder, stand_in=STAND_IN, edits=()):
    """Run the supply gain testbench on a stand-in, with edits of its lines, and return its result."""
    start = time.monotonic()
    result = simulate(folder, "supply gain testbench on a stand-in", [".param vdd = 3.3", *stand_in],
                      edited_body(DECK, ROOT, edits))
    print(f"supply gain testbench: exit {result.status} in {time.monotonic() - start:.2f} s")
    for name in FIGURES:
        print(f"  {name} = {result.figures.get(name)}")
    return result


def regulator_netlist(path=NETLIST):
    """Return the regulator's netlist that make writes, or fail when it is missing."""
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make spice first")
    return path


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return run(tmp_path_factory.mktemp("clean"))


def test_figures_agree_with_the_hand_calculation(clean):
    assert not clean.failed, clean.output[-2000:]

    # Check that the hand values tell the loads and the frequencies apart
    hand = [expected(lambda hertz, load=load: stand_in_gain(load, hertz)) for load in LOADS]
    for values in hand:
        assert abs(values[1] - values[2]) > 5
    assert abs(hand[0][1] - hand[1][1]) > 1 and abs(hand[0][2] - hand[1][2]) > 5

    # Check that a low-pass stand-in peaks at 1 MHz itself, below its gain at 10 Hz
    assert [values[4] for values in hand] == pytest.approx([1e6, 1e6], rel=1e-9)
    assert all(values[3] < values[0] - 5 for values in hand)

    check_figures(clean, hand)


def test_peak_above_1_mhz_agrees_with_the_hand_calculation(tmp_path):
    result = run(tmp_path, RESONANT)
    assert not result.failed, result.output[-2000:]

    # Check that the peak lies well above 1 MHz and above the gain at 10 Hz
    hand = expected(resonant_gain)
    print(f"by hand: peak {hand[3]:.6g} dB at {hand[4]:.6g} Hz, {hand[0]:.6g} dB at 10 Hz")
    assert hand[4] > 5e6 and hand[3] > hand[0] + 10

    # Expect the same figures at both loads, because the sink is ideal in AC
    check_figures(result, [hand, hand])


def test_deck_labels_each_point_before_its_figures(clean):
    assert not clean.failed, clean.output[-2000:]

    # Check that each label comes just before its figures in order
    pattern = r"^(point load \S+)\n" + r"\n".join(rf"{name} = \S+" for name in FIGURES) + "$"
    assert re.findall(pattern, clean.output, re.MULTILINE) == LABELS

    # Check that every figure is printed once a point
    for name in FIGURES:
        assert len(re.findall(rf"^\s*{name}\s*=", clean.output, re.MULTILINE)) == len(LOADS), name


def test_deck_fixes_its_supply_and_gives_no_initial_guess():
    text = DECK.read_text()
    lower = text.lower()

    # Check the title line, the supply with its AC magnitude and the regulator's pins
    assert not text.startswith("*") and text.split("\n", 1)[0].strip()
    assert re.search(r"^vsupply vin 0 dc 3\.3 ac 1$", lower, re.MULTILINE)
    assert re.search(r"^vref vref 0 0\.6$", lower, re.MULTILINE)
    assert re.search(r"^xldo vin 0 vref vout vout ldo$", lower, re.MULTILINE)
    assert "{vdd}" not in lower

    # Check that the deck gives no initial guess and runs on one thread
    assert not re.search(r"^\s*\.(nodeset|ic)\b", lower, re.MULTILINE)
    assert re.search(r"^\s*set num_threads = 1$", lower, re.MULTILINE)


def test_load_turns_into_a_resistor_below_100_mv(tmp_path):
    """A stand-in that sources only VIN through 1 kohm: 10 mA would pull an ideal sink to VIN - 10 V."""
    weak = [".subckt ldo vin gnd vref vout vsense", "rweak vin vout 1k", ".ends"]
    result = run(tmp_path, weak)
    assert not result.failed, result.output[-2000:]

    # Check by hand that no load passes VIN whole, and that 10 mA meets a
    # resistor of 10 ohm, whose conductance in AC is 10 mA / 100 mV
    heavy = decibels(1e-3 / (1e-3 + 10e-3 / 0.1))
    print(f"by hand: 0 dB with no load, {heavy:.6g} dB at 10 mA")
    for name in ("vout_vin_10_db", "vout_vin_10k_db", "vout_vin_1m_db"):
        assert result.figures[name] == pytest.approx([0, heavy], abs=2e-4), name


def test_deck_fails_on_a_stand_in_with_other_ports(tmp_path):
    stand_in = [STAND_IN[0].replace(" vsense", ""), *STAND_IN[1:]]
    result = run(tmp_path, stand_in)

    assert result.failed
    assert not any(name in result.figures for name in FIGURES)


def test_measure_outside_the_sweep_voids_the_run(tmp_path):
    # Stop the sweep at 100 kHz, so that the figure at 1 MHz cannot be found
    result = run(tmp_path, edits=[("ac dec 10 10 1g", "ac dec 10 10 100k")])

    assert result.failed
    assert "vout_vin_1m_db" not in result.figures


def test_missing_regulator_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception):
        regulator_netlist(tmp_path / "ldo.spice")


def test_gain_at_10_hz_equals_the_slope_of_a_dc_sweep_on_the_schematic(tmp_path):
    """The testbench's gain at 10 Hz reads the dc slope dVOUT/dVIN of a sweep of VIN, at tt and 27 C."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    netlist = regulator_netlist()
    header = [".param vdd = 3.3", *ngspice.corner_lines("tt_rtyp_ctyp", 27, kit), f".include {netlist}"]

    # Run the testbench on the schematic
    bench = tmp_path / "bench"
    bench.mkdir()
    result = simulate(bench, "supply gain testbench on the schematic", header, bench_body(DECK, "$ROOT", str(ROOT)))
    assert not result.failed, result.output[-2000:]
    assert len(result.figures["vout_vin_10_db"]) == len(LOADS)

    # Sweep VIN from 3.2 to 3.4 V at each load. The line regulation is about
    # 0.02 mV/V, so solve each point tightly and take the central difference
    # over 0.2 V, about 4.5 uV of VOUT. The ideal sink equals the
    # testbench's above 100 mV.
    sweep_folder = tmp_path / "sweep"
    sweep_folder.mkdir()
    body = ["vsupply vin 0 3.3", "vref vref 0 0.6", "xldo vin 0 vref vout vout ldo", "iload vout 0 dc 0",
            TOLERANCE_OPTIONS, ".control", "set numdgt = 15", "set wr_singlescale", "foreach load 0 10m",
            "alter iload dc = $load",
            f"dc vsupply {SLOPE_VINS[0]:g} {SLOPE_VINS[-1]:g} {SLOPE_VINS[1] - SLOPE_VINS[0]:.1f}",
            "wrdata slope_load{$load}.data v(vout)", "end", ".endc"]
    swept = simulate(sweep_folder, "dc sweep of VIN on the schematic", header, body)
    assert not swept.failed, swept.output[-2000:]

    # Compare the slope with the gain at 10 Hz at each load
    for load, label, gain_db in zip(LOADS, ("0", "10m"), result.figures["vout_vin_10_db"]):
        rows = [line.split() for line in (sweep_folder / f"slope_load{label}.data").read_text().split("\n")
                if line.strip()]
        vins = [float(row[0]) for row in rows]
        vouts = [float(row[1]) for row in rows]
        assert vins == pytest.approx(SLOPE_VINS, abs=1e-9), vins
        slope = (vouts[-1] - vouts[0]) / (vins[-1] - vins[0])
        slope_db = decibels(slope)
        print(f"load {load:g} A: VOUT {vouts[1]:.9f} V at VIN 3.3 V, slope {slope * 1e3:.5f} mV/V "
              f"= {slope_db:.3f} dB, testbench at 10 Hz {gain_db:.3f} dB, difference {gain_db - slope_db:.3f} dB")
        assert abs(gain_db - slope_db) <= AGREEMENT_DB, load
