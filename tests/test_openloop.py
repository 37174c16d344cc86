"""Open-loop gain of the regulator, as built and as in the dissertation"""

import math
from pathlib import Path

import pytest

from giesta.sim import ngspice
from giesta.study import openloop, poles

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "spice" / "ldo.spice"

# Loads at which eq. 4.10 misses the factor of 2 at tt and 27 C, ratios 5.20 and 2.09
DISSERTATION_MISSES = ("0", "1m")


def regulator_netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make spice first")
    return NETLIST


def hand_parameters(**changes):
    """Return parameters whose terms of eq. 4.10 come out round at 1e6 rad/s.

    R_out is 2 k || 4 k || 4 k = 1 kohm, and r_out_amp C_pass and R_ESR
    C_out are both 1 us.
    """
    values = dict(R1=3e3, R2=1e3, gm_amp=1e-3, r_out_amp=1e5, C_pass=10e-12, gm_pass=10e-3, r_out_pass=2e3,
                  C_out=2e-9, C_b=1e-9, R_ESR=500.0, R_load=4e3)
    values.update(changes)
    return openloop.Parameters(**values)


# Frequency at which s = 1e6 j rad/s
HAND_HZ = 1e6 / (2 * math.pi)


def test_eq_4_10_against_a_hand_calculation():
    parameters = hand_parameters()
    impedance = openloop.output_impedance(parameters, HAND_HZ)
    gain = openloop.loop_gain(parameters, HAND_HZ)
    print(f"beta {parameters.beta}, R_out {parameters.R_out} ohm, Z_out {impedance:.6g} ohm, T {gain:.6g}")

    # Add 1 mS of R_out, 1j mS of C_b and 2j mS / (1 + j) of C_out and R_ESR, so Z_out = 1 / (2 mS (1 + j))
    assert parameters.beta == pytest.approx(0.25, rel=1e-12)
    assert parameters.R_out == pytest.approx(1e3, rel=1e-12)
    assert impedance == pytest.approx(250 * (1 - 1j), rel=1e-12)

    # Take 0.25 x 100 / (1 + j) x 10 mS x 250 (1 - j) = 31.25 (1 - j)^2 = -62.5j
    assert gain == pytest.approx(-62.5j, rel=1e-12)
    assert openloop.phase_deg(parameters, HAND_HZ) == pytest.approx(-90, abs=1e-9)


def test_eq_4_22_to_4_26_against_a_hand_calculation():
    parameters = hand_parameters()
    factored = openloop.factored_loop_gain(parameters, HAND_HZ)
    found = openloop.poles_and_zero(parameters)
    print(f"DC gain {openloop.dc_gain(parameters):.6g}, T {factored:.6g}, "
          + ", ".join(f"{name} {value:.6g} Hz" for name, value in found.items()))

    # Take 0.25 x (1 mS x 100 kohm) x (10 mS x 1 kohm) at DC
    assert openloop.dc_gain(parameters) == pytest.approx(250, rel=1e-12)

    # Take (R_out || R_ESR) C_b = 1/3 us and (R_out + R_ESR) C_out = 3 us, so T = 250 / ((1 + j/3)(1 + 3j)) = -75j
    assert factored == pytest.approx(-75j, rel=1e-12)

    # Take p1 from r_out_pass C_out = 4 us, z1 and p2 from 1 us, p3 from R_ESR C_b = 0.5 us
    assert found["p1"] == pytest.approx(2.5e5 / (2 * math.pi), rel=1e-12)
    assert found["z1"] == pytest.approx(1e6 / (2 * math.pi), rel=1e-12)
    assert found["p2"] == pytest.approx(1e6 / (2 * math.pi), rel=1e-12)
    assert found["p3"] == pytest.approx(2e6 / (2 * math.pi), rel=1e-12)


@pytest.mark.parametrize("frequency", [0.0, 1e3, 1e5, 1e6, 1e8])
def test_eq_4_22_equals_eq_4_10_without_a_bypass_capacitor(frequency):
    parameters = hand_parameters(C_b=0.0)
    exact = openloop.loop_gain(parameters, frequency)
    factored = openloop.factored_loop_gain(parameters, frequency)
    print(f"{frequency:g} Hz: eq. 4.10 {exact:.6g}, eq. 4.22 {factored:.6g}")
    assert factored == pytest.approx(exact, rel=1e-12)


def test_no_esr_and_no_bypass_capacitor_put_z1_and_p3_at_infinity():
    found = openloop.poles_and_zero(hand_parameters(C_b=0.0, R_ESR=0.0, R1=0.0, R_load=None))
    print(found)
    assert found["z1"] == math.inf and found["p3"] == math.inf
    assert math.isfinite(found["p1"]) and math.isfinite(found["p2"])


def test_two_pole_margins_against_a_hand_calculation():
    """A DC gain of 1000 with poles at 1 kHz and 1 MHz crosses where (1 + x / 1e6)(1 + x / 1e12) = 1e6, x = f^2."""
    parameters = openloop.Parameters(
        R1=50e3, R2=50e3, gm_amp=1e-4, r_out_amp=1e6, C_pass=1 / (2 * math.pi * 1e6 * 1e3), gm_pass=4e-4,
        r_out_pass=100e3, C_out=1 / (2 * math.pi * 50e3 * 1e6), C_b=0.0, R_ESR=0.0, R_load=None)
    found = openloop.margins(parameters)
    a, b, c = 1e-18, 1e-6 + 1e-12, 1 - 1e6
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / 1e3)) - math.degrees(math.atan(crossing / 1e6))
    print(f"crossing {found.unity_gain_hz:.6g} Hz (hand {crossing:.6g}), "
          f"margin {found.phase_margin_deg:.4f} deg (hand {margin:.4f})")
    assert found.loop_gain_db == pytest.approx(60, abs=1e-9)
    assert found.unity_gain_hz == pytest.approx(crossing, rel=1e-9)
    assert found.phase_margin_deg == pytest.approx(margin, abs=1e-6)
    assert found.crossings == 1


def test_loop_gain_below_0_db_has_no_crossing():
    with pytest.raises(ValueError, match="never falls through 0 dB"):
        openloop.margins(hand_parameters(gm_amp=1e-6))


@pytest.mark.parametrize("name, value", [
    ("R2", -1e3), ("R_ESR", -1.0), ("r_out_pass", 0.0), ("R_load", 0.0), ("C_out", 0.0), ("C_pass", 0.0),
    ("gm_pass", math.nan), ("r_out_amp", math.inf), ("C_b", -1e-12), ("R1", "3k"),
])
def test_parameter_out_of_range_fails(name, value):
    with pytest.raises(ValueError) as error:
        hand_parameters(**{name: value})
    print(error.value)
    assert name in str(error.value) and repr(value) in str(error.value) and "finite number" in str(error.value)


@pytest.mark.parametrize("frequency", [-1.0, math.nan, math.inf])
def test_frequency_out_of_range_fails(frequency):
    with pytest.raises(ValueError, match="frequency"):
        openloop.loop_gain(hand_parameters(), frequency)


@pytest.mark.parametrize("ratio, inside", [(2.01, False), (1 / 2.01, False), (1.99, True), (1 / 1.99, True),
                                           (2.0, True), (0.5, True), (1.0, True)])
def test_factor_of_2(ratio, inside):
    print(f"ratio {ratio:.4f}: {'inside' if inside else 'outside'}")
    assert openloop.within_factor(ratio) is inside


@pytest.mark.parametrize("ratio", [0.0, -1.5, math.nan, math.inf, "1.5"])
def test_ratio_that_is_not_a_positive_number_fails(ratio):
    with pytest.raises(ValueError, match="ratio"):
        openloop.within_factor(ratio)


@pytest.mark.parametrize("ratios, worst", [([1.5, 1 / 1.8], 1 / 1.8), ([1 / 1.8, 1.5], 1 / 1.8),
                                           ([1.9, 0.6], 1.9), ([0.6, 1.9], 1.9), ([1.01, 1.04, 1.01], 1.04)])
def test_worst_ratio_in_either_order(ratios, worst):
    print(f"{ratios}: worst {openloop.worst_ratio(ratios):.4f}")
    assert openloop.worst_ratio(ratios) == worst


def test_worst_of_no_ratio_fails():
    with pytest.raises(ValueError):
        openloop.worst_ratio([])


def hand_loop():
    """Return a loop of round figures whose mapping is written out by hand in the test below."""
    return poles.Loop(
        beta=0.5, tap_time=1e-9, pair_transconductance=1e-5, diode_conductance=2e-5, diode_capacitance=1e-13,
        mirror_transconductance=2e-5, mirror_drain_gate=1e-14, first_conductance=1e-7, first_capacitance=1e-13,
        pole_capacitance=9e-12, control_transconductance=1e-4, control_conductance=1e-6, fold_conductance=4e-4,
        fold_capacitance=1e-13, shunt_capacitance=6e-12, cascode_transconductance=3e-4, cascode_transfer=2e-4,
        cascode_gate_source=5e-14, cascode_source_gate=3e-14, bias_conductance=4e-6, bias_capacitance=9e-14,
        gate_conductance=1e-7, gate_capacitance=1e-12, miller_capacitance=2e-12, pass_transconductance=1e-3,
        gate_to_drain=1e-13, drain_to_gate=2e-13, output_conductance=1e-5, output_capacitance=4e-11,
        sense_conductance=1e-5)


def test_mapping_against_a_hand_calculation():
    parameters = openloop.mapped_parameters(hand_loop())
    print(parameters)

    # Take the outer gain 0.5 x 10 uS x (1 + 20 / 20) / 0.1 uS = 100, so xmc puts 100 uS x 101 + 1 uS into Q
    into_gate = 2e-4 / 4e-4 * (1e-4 * 101 + 1e-6)
    assert openloop.sense_to_gate(hand_loop()) == pytest.approx(into_gate, rel=1e-12)
    assert parameters.gm_amp == pytest.approx(into_gate / 0.5, rel=1e-12)
    assert parameters.r_out_amp == pytest.approx(10e6, rel=1e-12)

    # Split the 100 kohm ladder in half, and take R_out = 100 kohm || 100 kohm
    assert (parameters.R1, parameters.R2) == (pytest.approx(50e3, rel=1e-12), pytest.approx(50e3, rel=1e-12))
    assert parameters.r_out_pass == pytest.approx(100e3, rel=1e-12)
    assert parameters.R_out == pytest.approx(50e3, rel=1e-12)

    # Add to C_G and Cm the Miller part 0.1 pF x 1 mS x 50 kohm = 5 pF
    assert parameters.C_pass == pytest.approx(1e-12 + 2e-12 + 5e-12, rel=1e-12)
    assert parameters.gm_pass == 1e-3 and parameters.C_out == 4e-11
    assert (parameters.C_b, parameters.R_ESR, parameters.R_load) == (0.0, 0.0, None)

    # Check that the DC gain from VSENSE to G is kept
    assert parameters.beta * parameters.gm_amp * parameters.r_out_amp == pytest.approx(into_gate / 1e-7, rel=1e-12)


@pytest.mark.parametrize("name", ["gate_conductance", "first_conductance", "sense_conductance"])
def test_mapping_of_a_loop_without_a_conductance_fails(name):
    loop = hand_loop()
    setattr(loop, name, 0.0)
    with pytest.raises(ValueError, match=name):
        openloop.mapped_parameters(loop)


def operating_output(plan):
    """Return an output that holds every figure that the operating-point deck prints, each 1e-6."""
    lines = ["Circuit: * Operating point of the regulator's loop"]
    for section, names in poles.expected_names(plan).items():
        lines += [f"poles {section}", *(f"{name} = 1.000000e-06" for name in names)]
    return "\n".join(lines + [""])


@pytest.mark.parametrize("damage", ["missing figure", "not a number", "missing section"])
def test_missing_or_garbled_operating_point_fails(tmp_path, monkeypatch, damage):
    plan = poles.reading_plan(regulator_netlist().read_text())
    output = operating_output(plan)
    figure = "@n.xldo.xmc.nsg13_hv_pmos[gm]"
    line = f"{figure} = 1.000000e-06\n"
    assert output.count(line) == len(poles.LOADS)

    # Damage the figure of xmc's gm in the 1 mA section, or drop the whole section
    start = output.index("poles load 1m")
    where = output.index(line, start)
    if damage == "missing figure":
        output = output[:where] + output[where + len(line):]
    elif damage == "not a number":
        output = output[:where] + f"{figure} = 1.0.0e-06\n" + output[where + len(line):]
    else:
        output = output[:start] + output[output.index("poles load 10m"):]

    def run_deck(folder, name, text):
        print(f"stand-in for ngspice on {name}")
        return output

    monkeypatch.setattr(ngspice, "run_deck", run_deck)
    with pytest.raises(poles.StudyError) as error:
        openloop.compare(tmp_path, regulator_netlist())
    print(error.value)
    if damage == "missing section":
        assert "no section load 1m" in str(error.value)
    else:
        assert "load 1m" in str(error.value) and figure in str(error.value)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(poles.StudyError, match="missing"):
        openloop.compare(tmp_path, tmp_path / "none.spice")


def test_main_exits_1_on_a_void_study(tmp_path, capsys):
    code = openloop.main(["--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "the study is void" in error


@pytest.fixture(scope="module")
def comparisons(tmp_path_factory):
    found = openloop.compare(tmp_path_factory.mktemp("openloop"), regulator_netlist())
    print()
    print(openloop.comparison_table(found))
    print(openloop.parameter_table(found))
    print("\n".join(openloop.verdict(found)))
    return {item.load: item for item in found}


def test_every_load_is_compared(comparisons):
    assert tuple(comparisons) == poles.LOADS


@pytest.mark.parametrize("load", poles.LOADS)
def test_as_built_ugf_within_a_factor_of_2_of_the_probe(comparisons, load):
    item = comparisons[load]
    print(f"load {load}: as built {item.as_built.unity_gain_hz:.4g} Hz, probe {item.probe.unity_gain_hz:.4g} Hz, "
          f"ratio {item.as_built_ratio:.3f}")
    assert openloop.within_factor(item.as_built_ratio)


# Expect only the assertion to fail, so that a study that cannot run still fails
MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                         reason="eq. 4.10 misses the factor of 2 here, listed as giesta:miss:openloop_eq_4_10")


@pytest.mark.parametrize("load", [pytest.param(load, marks=MISS) if load in DISSERTATION_MISSES else load
                                  for load in poles.LOADS])
def test_eq_4_10_ugf_within_a_factor_of_2_of_the_probe(comparisons, load):
    item = comparisons[load]
    print(f"load {load}: eq. 4.10 {item.dissertation.unity_gain_hz:.4g} Hz, "
          f"probe {item.probe.unity_gain_hz:.4g} Hz, ratio {item.dissertation_ratio:.3f}")
    assert openloop.within_factor(item.dissertation_ratio)


def test_main_prints_the_comparison(tmp_path, capsys):
    code = openloop.main(["--netlist", str(regulator_netlist()), "--folder", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert "Eq. 4.10 UGF" in output and "Parameters of eq. 4.10 mapped from the operating point" in output
