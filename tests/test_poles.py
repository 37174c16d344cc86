"""Pole-zero analysis of the regulator's loop"""

import cmath
import math
from pathlib import Path

import numpy
import pytest

from giesta.study import poles

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "spice" / "ldo.spice"

# Intrinsic capacitances of one device as PSP prints them, in F
INTRINSIC = {"cdd": 1e-15, "cdg": 40e-15, "cds": -50e-15, "cdb": 9e-15, "cgd": 2e-15, "cgg": 180e-15,
             "cgs": 120e-15, "cgb": 58e-15, "csd": 1e-16, "csg": 80e-15, "css": 100e-15, "csb": 20e-15,
             "cbd": 1e-16, "cbg": 60e-15, "cbs": 30e-15, "cbb": 90e-15}


def regulator_netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make spice first")
    return NETLIST


def hand_device():
    values = {"ids": -9e-6, "gm": 1.5e-4, "gmb": 5e-5, "gds": 7e-7, "cgsol": 18e-15, "cgdol": 15e-15,
              "cjs": 14e-15, "cjd": 7e-15, **INTRINSIC}
    return poles.device(values)


def test_device_adds_overlaps_and_junctions():
    part = hand_device()
    print("gate, drain and gate-drain charge terms:", part.charge["g"]["g"], part.charge["d"]["d"],
          part.charge["g"]["d"])
    assert part.current == pytest.approx(9e-6)
    assert part.charge["g"]["g"] == pytest.approx(180e-15 + 18e-15 + 15e-15)
    assert part.charge["d"]["d"] == pytest.approx(1e-15 + 15e-15 + 7e-15)
    assert part.charge["g"]["d"] == pytest.approx(-(2e-15 + 15e-15))
    assert part.charge["d"]["g"] == pytest.approx(-(40e-15 + 15e-15))
    assert part.charge["s"]["b"] == pytest.approx(-(20e-15 + 14e-15))


def test_node_capacitance_counts_the_miller_gain():
    part = hand_device()
    gate_total = 180e-15 + 18e-15 + 15e-15
    gate_drain = 2e-15 + 15e-15

    # Hold the drain, then swing it by -10 times the gate
    held = poles.node_capacitance(part, "g")
    swung = poles.node_capacitance(part, "g", {"d": -10})
    print(f"gate held {held * 1e15:.1f} fF, drain at -10 {swung * 1e15:.1f} fF")
    assert held == pytest.approx(gate_total)
    assert swung == pytest.approx(gate_total + 10 * gate_drain)

    # Join gate and drain as a diode
    diode = poles.node_capacitance(part, "gd")
    assert diode == pytest.approx(gate_total - gate_drain + (1e-15 + 15e-15 + 7e-15) - (40e-15 + 15e-15))


@pytest.mark.parametrize("resistances, beta", [([1e3, 3e3], 0.25), ([3e3, 1e3], 0.75)])
def test_tap_of_two_unequal_units_in_both_orders(resistances, beta):
    # Thevenin resistance 750 ohm drives 1 pF at the tap, and the units carry none
    ratio, time = poles.tap_response(resistances, [0, 0], 1, 1e-12)
    print(f"units {resistances}: beta {ratio:.4f}, time constant {time * 1e9:.4f} ns")
    assert ratio == pytest.approx(beta)
    assert time == pytest.approx(0.75e-9)


def test_tap_counts_half_of_each_units_capacitance():
    # Two 1 kohm units of 2 pF put 1 pF each at the tap, beside 1 pF of load, behind 500 ohm
    ratio, time = poles.tap_response([1e3, 1e3], [2e-12, 2e-12], 1, 1e-12)
    print(f"beta {ratio:.4f}, time constant {time * 1e9:.4f} ns")
    assert ratio == pytest.approx(0.5)
    assert time == pytest.approx(1.5e-9)


def test_tap_outside_the_ladder_fails():
    with pytest.raises(poles.StudyError):
        poles.tap_response([1e3, 1e3], [0, 0], 2, 1e-12)


def hand_loop(**changes):
    """Return a loop whose poles and zeros lie far apart, so that each has a closed form.

    VOUT's own conductance of 1 S swamps VSENSE's input admittance, and the
    cascode carries all of Q's conductance, so that VBC's pole and the
    cascode's zero meet.
    """
    values = dict(
        beta=0.5, tap_time=1e-14, pair_transconductance=1e-8, diode_conductance=1e-5, diode_capacitance=1e-14,
        mirror_transconductance=1e-5, mirror_drain_gate=1e-16, first_conductance=1e-10, first_capacitance=0,
        pole_capacitance=1e-11, control_transconductance=1e-6, control_conductance=0, fold_conductance=1e-1,
        fold_capacitance=1e-14, shunt_capacitance=1e-12, cascode_transconductance=1e-1, cascode_transfer=1e-1,
        cascode_gate_source=1e-13, cascode_source_gate=1e-13, bias_conductance=1.5e-5, bias_capacitance=2e-13,
        gate_conductance=2e-9, gate_capacitance=1.9e-12, miller_capacitance=1e-13, pass_transconductance=1e-2,
        gate_to_drain=1e-16, drain_to_gate=1.01e-16, output_conductance=1.0, output_capacitance=1e-5,
        sense_conductance=1e-5)
    values.update(changes)
    return poles.Loop(**values)


def test_factors_against_a_hand_calculation():
    loop = hand_loop()
    gain, found = poles.factors(loop)
    roots = {factor.name: factor.root for factor in found}
    for factor in found:
        print(f"{factor.name}: {factor.root.real:.5g} rad/s")

    # Take T(0) = gm_pass (g_c / g_Q) I / (g_G (g_O + g_ladder + I)), with I = gm_c (1 + A) into VSENSE
    outer_gain = 0.5 * 1e-8 * 2 / 1e-10
    sense = 1e-6 * (1 + outer_gain)
    assert outer_gain == pytest.approx(100)
    assert gain == pytest.approx(1e-2 * (1e-1 / 1e-1) * sense / (2e-9 * (1 + 1e-5 + sense)), rel=1e-12)

    # Take V1, G and VOUT over their own capacitances, G's with Cm
    assert roots["pole at V1"].real == pytest.approx(-1e-10 / 1e-11, rel=0.01)
    assert roots["pole at G"].real == pytest.approx(-2e-9 / 2e-12, rel=0.01)
    assert roots["pole at VOUT"].real == pytest.approx(-1.0 / 1e-5, rel=0.01)
    assert roots["mirror pole at Y"].real == pytest.approx(-1e9, rel=0.01)
    assert roots["tap pole at FB (single-pole fit)"].real == pytest.approx(-1e14, rel=0.01)

    # Take VBC over C_VBC less the Cgs that Q bootstraps as the cascode's source, and Q over C_Q + Cs
    assert roots["pole at VBC, the cascode's gate"].real == pytest.approx(-1.5e-5 / (2e-13 - 1e-13), rel=0.01)
    assert roots["pole at Q"].real == pytest.approx(-1e-1 * (2e-13 - 1e-13) / (1.01e-12 * 2e-13 - 1e-13 * 1e-13),
                                                    rel=0.01)

    # Take the outer loop's zero (g1 + beta gm1 / 2 (1 + gm4 / gm3)) / C1, and gm_c / (Cs + Cm)
    assert roots["zero where the local path takes over from the outer loop"].real == pytest.approx(
        -(1e-10 + 1e-8) / 1e-11, rel=0.01)
    assert roots["zero of Cs and Cm"].real == pytest.approx(-1e-6 / 1.1e-12, rel=0.01)

    # Take the cascode's zero at VBC's pole, and the zero where Cm's current passes the Cs path's above Q's pole
    assert roots["first zero where Cm bypasses Q and VBC"].real == pytest.approx(-1.5e-5 / 1e-13, rel=0.01)
    assert roots["second zero where Cm bypasses Q and VBC"].real == pytest.approx(
        -1e-1 * 1e-13 * 1.1e-12 / (1e-13 * (1.01e-12 * 2e-13 - 1e-13 * 1e-13)), rel=0.01)
    assert roots["zero beside the mirror pole"].real == pytest.approx(-1e9, rel=0.01)
    assert roots["zero beside the tap pole"].real == pytest.approx(-1e14, rel=0.01)
    assert roots["zero of the pass devices' gm and Cdg - Cgd"].real == pytest.approx(1e-2 / 1e-18, rel=0.01)
    assert all(abs(root.imag) < 1e-6 * abs(root) for root in roots.values())


def regulator_like_loop():
    """Return a loop of round figures near the regulator's at no load, where VSENSE's input admittance counts."""
    return poles.Loop(
        beta=0.5, tap_time=5.2e-9, pair_transconductance=9e-6, diode_conductance=21e-6, diode_capacitance=585e-15,
        mirror_transconductance=21e-6, mirror_drain_gate=75e-15, first_conductance=55e-9, first_capacitance=90e-15,
        pole_capacitance=9e-12, control_transconductance=66e-6, control_conductance=80e-9, fold_conductance=280e-6,
        fold_capacitance=98e-15, shunt_capacitance=6e-12, cascode_transconductance=220e-6, cascode_transfer=278e-6,
        cascode_gate_source=47e-15, cascode_source_gate=43e-15, bias_conductance=3.8e-6, bias_capacitance=87e-15,
        gate_conductance=160e-9, gate_capacitance=0.9e-12, miller_capacitance=2e-12, pass_transconductance=334e-6,
        gate_to_drain=142e-15, drain_to_gate=177e-15, output_conductance=1.5e-6, output_capacitance=42e-12,
        sense_conductance=6.7e-6)


def nodal_loop_gain(loop, frequency):
    """Return the probe's T = (Y_OS - Y_SO) / (Y_OO + Y_SS + 2 Y_SO) from a nodal solve of the loop's circuit.

    Each row sums the currents that leave one node through the elements
    beside it. The tap is its single-pole fit, (1 + s tau) FB = beta VSENSE.
    """
    s = 2j * math.pi * frequency
    nodes = ["fb", "y", "v1", "q", "vbc", "g", "vout", "vsense"]
    index = {node: number for number, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)), dtype=complex)

    def stamp(row, column, value):
        matrix[index[row], index[column]] += value

    def between(first, second, admittance):
        for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            stamp(row, column, sign * admittance)

    # Stamp the tap, the pair, the mirror and V1
    stamp("fb", "fb", 1 + s * loop.tap_time)
    stamp("fb", "vsense", -loop.beta)
    stamp("v1", "fb", loop.pair_transconductance)
    stamp("y", "fb", -loop.pair_transconductance)
    stamp("y", "y", loop.diode_conductance + s * loop.diode_capacitance)
    stamp("v1", "y", loop.mirror_transconductance - s * loop.mirror_drain_gate)
    stamp("v1", "v1", loop.first_conductance + s * (loop.first_capacitance + loop.pole_capacitance))

    # Stamp xmc from VSENSE to Q, Cs, Q's own sink and the cascode with its gate VBC
    for row, sign in (("vsense", 1), ("q", -1)):
        stamp(row, "vsense", sign * (loop.control_transconductance + loop.control_conductance))
        stamp(row, "v1", -sign * loop.control_transconductance)
        stamp(row, "q", -sign * loop.control_conductance)
    between("q", "vsense", s * loop.shunt_capacitance)
    stamp("q", "q", loop.fold_conductance - loop.cascode_transfer - loop.control_conductance
          + s * loop.fold_capacitance)
    for row, sign in (("g", 1), ("q", -1)):
        stamp(row, "vbc", sign * loop.cascode_transconductance)
        stamp(row, "q", -sign * loop.cascode_transfer)
    stamp("q", "vbc", -s * loop.cascode_source_gate)
    stamp("vbc", "q", -s * loop.cascode_gate_source)
    stamp("vbc", "vbc", loop.bias_conductance + s * loop.bias_capacitance)

    # Stamp G, Cm, the pass devices, VOUT and the ladder at VSENSE
    stamp("g", "g", loop.gate_conductance + s * loop.gate_capacitance)
    between("g", "vsense", s * loop.miller_capacitance)
    stamp("g", "vout", -s * loop.gate_to_drain)
    stamp("vout", "g", loop.pass_transconductance - s * loop.drain_to_gate)
    stamp("vout", "vout", loop.output_conductance + s * loop.output_capacitance)
    stamp("vsense", "vsense", loop.sense_conductance)

    # Drive VOUT, then VSENSE, and read the currents into the circuit at both
    inner = [index[node] for node in nodes[:-2]]
    admittances = {}
    for driven in ("vout", "vsense"):
        voltages = numpy.zeros(len(nodes), dtype=complex)
        voltages[index[driven]] = 1
        voltages[inner] = numpy.linalg.solve(matrix[numpy.ix_(inner, inner)], -matrix[inner] @ voltages)
        currents = matrix @ voltages
        admittances[driven] = (currents[index["vout"]], currents[index["vsense"]])
    (y_oo, y_so), (y_os, y_ss) = admittances["vout"], admittances["vsense"]
    return (y_os - y_so) / (y_oo + y_ss + 2 * y_so)


@pytest.mark.parametrize("frequency", [10.0, 1e4, 3e5, 3e6, 3e7, 1e9])
def test_factored_loop_gain_matches_a_nodal_solve(frequency):
    loop = regulator_like_loop()
    gain, found = poles.factors(loop)
    factored = poles.loop_gain(gain, found, frequency)
    nodal = nodal_loop_gain(loop, frequency)
    print(f"{frequency:.3g} Hz: factored {abs(factored):.6g} at {math.degrees(cmath.phase(factored)):.3f} deg, "
          f"nodal {abs(nodal):.6g} at {math.degrees(cmath.phase(nodal)):.3f} deg")
    assert abs(factored - nodal) <= 1e-6 * abs(nodal)


def test_reciprocal_pass_capacitance_leaves_no_zero():
    """Checks that a Cdg equal to Cgd, which bridges VOUT and G both ways, drops out of the loop gain."""
    _, found = poles.factors(hand_loop(drain_to_gate=1e-16))
    names = [factor.name for factor in found]
    print(len(names), "factors")
    assert "zero of the pass devices' gm and Cdg - Cgd" not in names
    assert len(names) == 13


def test_two_pole_margins_against_a_hand_calculation():
    """T = 1000 / ((1 + s / 1 kHz)(1 + s / 1 MHz)) crosses where u^2 (1 + u^2) = 1, u = f / 1 MHz."""
    found = [poles.Factor("first", "pole", complex(-2 * math.pi * 1e3)),
             poles.Factor("second", "pole", complex(-2 * math.pi * 1e6))]
    prediction = poles.predict(1e3, found)
    crossing = math.sqrt((math.sqrt(5) - 1) / 2) * 1e6
    margin = 180 - math.degrees(math.atan(crossing / 1e3)) - math.degrees(math.atan(crossing / 1e6))
    print(f"crossing {prediction.unity_gain_hz:.6g} Hz (hand {crossing:.6g}), "
          f"margin {prediction.phase_margin_deg:.3f} deg (hand {margin:.3f})")
    assert prediction.unity_gain_hz == pytest.approx(crossing, rel=1e-4)
    assert prediction.phase_margin_deg == pytest.approx(margin, abs=0.05)
    assert prediction.loop_gain_db == pytest.approx(60)


def test_right_half_plane_zero_costs_the_phase_that_a_left_one_gives():
    poles_only = [poles.Factor("first", "pole", complex(-2 * math.pi * 1e3)),
                  poles.Factor("second", "pole", complex(-2 * math.pi * 1e6))]
    left = poles.predict(1e3, poles_only + [poles.Factor("zero", "zero", complex(-2 * math.pi * 1e7))])
    right = poles.predict(1e3, poles_only + [poles.Factor("zero", "zero", complex(2 * math.pi * 1e7))])
    shift = 2 * math.degrees(math.atan(left.unity_gain_hz / 1e7))
    print(f"left zero {left.phase_margin_deg:.2f} deg, right zero {right.phase_margin_deg:.2f} deg, "
          f"hand difference {shift:.2f} deg")
    assert left.unity_gain_hz == pytest.approx(right.unity_gain_hz, rel=1e-9)
    assert left.phase_margin_deg - right.phase_margin_deg == pytest.approx(shift, abs=0.01)
    assert left.phase_margin_deg > 51.9 > right.phase_margin_deg


def test_positive_feedback_reads_a_negative_margin():
    found = [poles.Factor("first", "pole", complex(-2 * math.pi * 1e3)),
             poles.Factor("second", "pole", complex(-2 * math.pi * 1e6))]
    prediction = poles.predict(-1e3, found)
    print(f"negative DC gain: margin {prediction.phase_margin_deg:.2f} deg")
    assert prediction.phase_margin_deg == pytest.approx(51.9 - 180, abs=0.05)


@pytest.mark.parametrize("gain, found", [(0.5, [poles.Factor("first", "pole", complex(-1e3))]),
                                         (10.0, [])])
def test_loop_gain_without_a_crossing_fails(gain, found):
    with pytest.raises(poles.StudyError):
        poles.predict(gain, found)


SECTIONS = {"load 0": ["v(vout)", "@n.xldo.xmc.nsg13_hv_pmos[gm]"], "units": ["unit_capacitance_0"]}
GOOD_OUTPUT = "\n".join(["Circuit: * deck", "poles load 0", "v(vout) = 1.200600e+00",
                         "@n.xldo.xmc.nsg13_hv_pmos[gm] = 6.566100e-05", "poles units",
                         "unit_capacitance_0 = 2.92e-15", ""])


def test_parser_reads_each_section():
    found = poles.parse_output(GOOD_OUTPUT, SECTIONS)
    print(found)
    assert found["load 0"]["@n.xldo.xmc.nsg13_hv_pmos[gm]"] == pytest.approx(6.5661e-5)
    assert found["units"]["unit_capacitance_0"] == pytest.approx(2.92e-15)


@pytest.mark.parametrize("output", [
    "",
    GOOD_OUTPUT.replace("6.566100e-05", "6.56.6e-05"),
    GOOD_OUTPUT.replace("6.566100e-05", "nan"),
    GOOD_OUTPUT.replace("@n.xldo.xmc.nsg13_hv_pmos[gm] = 6.566100e-05\n", ""),
    GOOD_OUTPUT.replace("poles units\n", ""),
    GOOD_OUTPUT + "poles load 0\n",
    GOOD_OUTPUT.replace("v(vout) = 1.200600e+00", "v(vout) = 1.200600e+00\nv(vout) = 1.2"),
], ids=["empty", "garbled", "nan", "missing figure", "missing section", "section twice", "figure twice"])
def test_parser_refuses_a_garbled_or_missing_output(output):
    with pytest.raises(poles.StudyError) as error:
        poles.parse_output(output, SECTIONS)
    print(error.value)


def test_reading_plan_of_the_regulator():
    plan = poles.reading_plan(regulator_netlist().read_text())
    counts = {role: len(paths) for role, paths in {**plan["mos"], **plan["capacitors"]}.items()}
    print("devices and MIM units by role:", counts, "ladder units", len(plan["resistors"]["ladder"]),
          "tap", plan["tap"])
    assert counts["pass"] == 8
    assert all(counts[name] == 1 for name in (*poles.DEVICES, "xma", "xmb"))
    assert (counts["xc1"], counts["xcm"], counts["xcs"], counts["xco"]) == (9, 2, 4, 35)
    assert len(plan["resistors"]["ladder"]) == 40 and plan["tap"] == 20
    assert plan["mos"]["xmb"] == ["n.xldo.xpair.xmb.nsg13_hv_pmos"]
    assert plan["mos"]["xcas"] == ["n.xldo.xcas.nsg13_hv_nmos"]


@pytest.mark.parametrize("old, new", [("xcm G VSENSE cap_ldo_cm", "xcm G VOUT cap_ldo_cm"),
                                      ("xcs Q VSENSE cap_ldo_cs", "xcs G VSENSE cap_ldo_cs"),
                                      ("xmc Q V1 VSENSE VSENSE", "xmc Q V1 VOUT VOUT"),
                                      ("xcas C2 VBC Q GND", "xcas C2 NB Q GND"),
                                      ("xcas2 G VB2 C2 GND", "xcas2 G VB2 Q GND"),
                                      ("XR21 T20 T21 B rppd", "XR21 T20 T21X B rppd"),
                                      ("XM1_3 D G S B sg13_hv_pmos", "XM1_3 D G S B sg13_hv_nmos"),
                                      ("xco VOUT GND cap_ldo_out", "xco VOUT GND cap_ldo_out\nxcx G GND cap_ldo_cm")],
                         ids=["Cm on VOUT", "Cs on G", "control device on VOUT", "cascode gate on NB", "upper cascode on Q",
                              "broken ladder", "NMOS pass finger", "added capacitor"])
def test_reading_plan_refuses_a_changed_loop(old, new):
    text = regulator_netlist().read_text()
    assert old in text
    with pytest.raises(poles.StudyError) as error:
        poles.reading_plan(text.replace(old, new))
    print(error.value)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(poles.StudyError, match="missing"):
        poles.study(tmp_path, tmp_path / "none.spice")


def test_ngspice_error_fails(tmp_path):
    """Drops the bias core's subcircuit, which ngspice cannot then find."""
    text = regulator_netlist().read_text()
    start, end = text.index(".subckt bias_core"), text.index(".ends", text.index(".subckt bias_core"))
    netlist = tmp_path / "ldo.spice"
    netlist.write_text(text[:start] + text[end + len(".ends"):])
    with pytest.raises(poles.StudyError) as error:
        poles.study(tmp_path, netlist)
    print(str(error.value).split("\n")[0])


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    found = poles.study(tmp_path_factory.mktemp("poles"), regulator_netlist())
    print()
    print(poles.factor_table(found))
    print(poles.comparison_table(found))
    return {result.load: result for result in found}


@pytest.mark.parametrize("load", poles.LOADS)
def test_model_ugf_within_a_factor_of_2_of_the_probe(results, load):
    result = results[load]
    print(f"load {load}: model {result.prediction.unity_gain_hz:.4g} Hz, {result.prediction.phase_margin_deg:.1f} deg, "
          f"probe {result.probe.unity_gain_hz:.4g} Hz, {result.probe.phase_margin_deg:.1f} deg, "
          f"ratio {result.ratio:.3f}")
    assert 0.5 <= result.ratio <= 2
