"""Load step estimates from the response time"""

import math
import sys
import time
from pathlib import Path

import pytest

from giesta.study import transient
from giesta.study.transient import Parameters, StudyError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "spice" / "ldo.spice"

# Tables 5.13 and 5.17 of the dissertation: BW_CL at 3 A in Hz, Delta V in V
# and I_SR in A at 25, 125 and 225 C, with C_par of 26.5 pF, and the
# calculated Delta t1 of Table 5.18 in us
TABLE_5_18 = {25: (626e3, 4.17, 68.2e-6, 3.22), 125: (383e3, 4.21, 63.2e-6, 4.37), 225: (17e3, 5.65, 80.3e-6, 60.69)}
PARASITIC = 26.5e-12

# Parameters by hand, with unequal slewing currents so that a swap of the edges shows
HAND = dict(vin_v=2.7, output_voltage_v=1.2, light_bandwidth_hz=2.5e6, heavy_bandwidth_hz=50e6,
            gate_capacitance_f=1e-12, gate_swing_v=0.5, gate_fall_current_a=5e-6, gate_rise_current_a=20e-6,
            output_capacitance_f=40e-12, bypass_capacitance_f=10e-12, output_resistance_ohm=0.5,
            discharge_current_a=100e-6)

# Output of the load step testbench at both VINs, with a measure line of ngspice's between them
TRAN_OUTPUT = """Circuit: * Load step testbench at tt_rtyp_ctyp and 27 C
vout_min             =  1.138263e+00 at=  5.039000e-06
point vin 2.7
vout_min_v = 1.13826
vout_max_v = 1.27353
undershoot_mv = 62.2
overshoot_mv = 72.9
settle_rise_us = 2.25
settle_fall_us = 1.06
point vin 3.6
vout_min_v = 1.13681
vout_max_v = 1.27403
undershoot_mv = 63.7
overshoot_mv = 73.5
settle_rise_us = 2.3
settle_fall_us = 1.65
"""


def regulator_netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make spice first")
    return NETLIST


def test_table_5_18_response_times():
    for temperature, (bandwidth, change, current, calculated) in TABLE_5_18.items():
        found = transient.response_time(bandwidth, PARASITIC, change, current) * 1e6
        print(f"Table 5.18 at {temperature} C: {found:.3f} us against {calculated} us")

        # Allow 0.01 us, because the table cuts 4.376 us at 125 C to 4.37
        assert found == pytest.approx(calculated, abs=0.01)

    # Eq. (5.41) at 225 C: 0.37 / 17 kHz + 1.86 us = 23.6 us
    bandwidth, change, current, _ = TABLE_5_18[225]
    found = transient.response_time(bandwidth, PARASITIC, change, current, bandwidth_factor=0.37) * 1e6
    assert found == pytest.approx(23.6, abs=0.05)


def test_response_time_by_hand():
    # 1 / 2.5 MHz = 400 ns, and 1 pF x 0.5 V / 5 uA = 100 ns
    assert transient.response_time(2.5e6, 1e-12, 0.5, 5e-6) == pytest.approx(500e-9, rel=1e-12)

    # 20 uA lifting the same gate: 400 ns + 25 ns
    assert transient.response_time(2.5e6, 1e-12, 0.5, 20e-6) == pytest.approx(425e-9, rel=1e-12)


def test_undershoot_and_overshoot_by_hand():
    # 0.1 mA over 40 + 10 pF is 2 V/us: 120 ns give 240 mV, 45 ns give 90 mV, and an ESR adds its 10 mV
    assert transient.undershoot(0.1e-3, 40e-12, 10e-12, 120e-9, 0.0) == pytest.approx(0.24, rel=1e-12)
    assert transient.overshoot(0.1e-3, 40e-12, 10e-12, 45e-9, 0.0) == pytest.approx(0.09, rel=1e-12)
    assert transient.undershoot(0.1e-3, 40e-12, 10e-12, 120e-9, 0.01) == pytest.approx(0.25, rel=1e-12)
    assert transient.overshoot(0.1e-3, 40e-12, 10e-12, 45e-9, 0.01) == pytest.approx(0.10, rel=1e-12)


def test_load_regulation_change_and_settling_time_by_hand():
    # 10 mA through 0.5 ohm is 5 mV
    assert transient.load_regulation_change(10e-3, 0.5) == pytest.approx(5e-3, rel=1e-12)

    # 50 pF lose 50 mV to 100 uA in 25 ns
    assert transient.settling_time(40e-12, 10e-12, 100e-6, 0.05) == pytest.approx(25e-9, rel=1e-12)


def test_ramp_time_by_hand():
    edge = 1e-6

    # Inside the edge: 120 ns of a 1 us ramp give 120^2 / 2000 ns = 7.2 ns of the whole change
    assert transient.ramp_time(120e-9, edge) == pytest.approx(7.2e-9, rel=1e-12)

    # At the edge's end both forms give T / 2, and past it Delta t1 - T / 2
    assert transient.ramp_time(edge, edge) == pytest.approx(0.5e-6, rel=1e-12)
    assert transient.ramp_time(1.5e-6, edge) == pytest.approx(1.0e-6, rel=1e-12)

    # A step is the equation's own form
    assert transient.ramp_time(120e-9, 0.0) == pytest.approx(120e-9, rel=1e-12)


@pytest.mark.parametrize("response", [120e-9, 0.3e-6, 1.7e-6])
def test_ramp_time_is_the_ramps_charge_until_the_response(response):
    # Add up the current of a 1 us ramp to 1 A in 100,000 slices up to the response time
    edge, slices = 1e-6, 100_000
    width = response / slices
    charge = sum(min((index + 0.5) * width / edge, 1.0) * width for index in range(slices))
    found = transient.ramp_time(response, edge)
    print(f"response {response * 1e9:.0f} ns: charge {charge:.6g} C, ramp time {found:.6g} s")
    assert found == pytest.approx(charge, rel=1e-6)


@pytest.mark.parametrize("response", [50e-9, 0.5e-6, 0.9e-6, 1.6e-6])
def test_implied_response_time_inverts_the_ramp(response):
    deviation = transient.undershoot(9.9e-3, 41.9e-12, 8.3e-12, transient.ramp_time(response, 1e-6), 0.0)
    assert transient.implied_response_time(deviation, 9.9e-3, 41.9e-12, 8.3e-12, 1e-6) == pytest.approx(response,
                                                                                                         rel=1e-9)


def test_each_edge_takes_its_own_slewing_current():
    found = transient.estimate(Parameters(**HAND), 0.1e-3, 1e-6, 0.0)
    for edge in found:
        print(edge)

    # Work out each edge by hand. 0.1 mA over 50 pF is 2 V/us.
    # Rise, bandwidth at 0.1 mA: 400 + 100 ns = 500 ns, 1.0 V as a step, 2 V/us x 500^2 / 2000 ns = 250 mV as a ramp
    # Rise, bandwidth at 10 mA: 20 + 100 ns = 120 ns, 240 mV, 14.4 mV
    # Fall, bandwidth at 10 mA: 20 + 25 ns = 45 ns, 90 mV, 2.025 mV
    # Fall, bandwidth at 0.1 mA: 400 + 25 ns = 425 ns, 850 mV, 180.625 mV
    hand = [("rise", 0.1e-3, 500e-9, 1.0, 0.25), ("rise", 10e-3, 120e-9, 0.24, 0.0144),
            ("fall", 10e-3, 45e-9, 0.09, 0.002025), ("fall", 0.1e-3, 425e-9, 0.85, 0.180625)]
    assert len(found) == len(hand)
    for edge, (name, load, response, step, ramp) in zip(found, hand):
        assert (edge.edge, edge.bandwidth_load_a) == (name, load)
        assert edge.response_time_s == pytest.approx(response, rel=1e-12)
        assert edge.step_v == pytest.approx(step, rel=1e-12)
        assert edge.ramp_v == pytest.approx(ramp, rel=1e-12)

    # Check that swapping the slewing currents changes both edges
    swapped = transient.estimate(Parameters(**{**HAND, "gate_fall_current_a": 20e-6, "gate_rise_current_a": 5e-6}),
                                 0.1e-3, 1e-6, 0.0)
    assert swapped[1].response_time_s == pytest.approx(45e-9) and swapped[2].response_time_s == pytest.approx(120e-9)


@pytest.mark.parametrize("equation", [transient.undershoot, transient.overshoot])
def test_collapse_just_past_and_just_below_vout(equation):
    # 1 mA over 50 pF is 20 V/us, so 60 ns give 1.2 V
    past = equation(1e-3, 50e-12, 0.0, 60.001e-9, 0.0)
    below = equation(1e-3, 50e-12, 0.0, 59.999e-9, 0.0)
    print(f"{equation.__name__}: {past:.6f} V is {transient.deviation_text(past, 1.2)}, "
          f"{below:.6f} V is {transient.deviation_text(below, 1.2)}")
    assert transient.collapses(past, 1.2)
    assert transient.deviation_text(past, 1.2) == "output collapses"
    assert not transient.collapses(below, 1.2)
    assert transient.deviation_text(below, 1.2) == "1200.0 mV"

    # Check that VOUT itself is not yet a collapse
    assert transient.deviation_text(1.2, 1.2) == "1200.0 mV"


GOOD = {
    transient.response_time: dict(closed_loop_bandwidth_hz=1e6, parasitic_capacitance_f=1e-12, voltage_change_v=0.5,
                                  slew_current_a=5e-6),
    transient.undershoot: dict(load_change_a=1e-3, output_capacitance_f=40e-12, bypass_capacitance_f=0.0,
                               response_time_s=1e-7, esr_drop_v=0.0),
    transient.overshoot: dict(load_change_a=1e-3, output_capacitance_f=40e-12, bypass_capacitance_f=0.0,
                              response_time_s=1e-7, esr_drop_v=0.0),
    transient.ramp_time: dict(response_time_s=1e-7, edge_time_s=1e-6),
    transient.load_regulation_change: dict(load_current_a=1e-2, output_resistance_ohm=0.5),
    transient.settling_time: dict(output_capacitance_f=40e-12, bypass_capacitance_f=0.0, quiescent_current_a=1e-4,
                                  voltage_change_v=0.05),
    transient.collapses: dict(deviation_v=0.1, output_voltage_v=1.2),
}

BAD = [
    (transient.response_time, "closed_loop_bandwidth_hz", 0.0),
    (transient.response_time, "closed_loop_bandwidth_hz", -1e6),
    (transient.response_time, "closed_loop_bandwidth_hz", math.inf),
    (transient.response_time, "parasitic_capacitance_f", -1e-12),
    (transient.response_time, "voltage_change_v", math.nan),
    (transient.response_time, "slew_current_a", 0.0),
    (transient.undershoot, "load_change_a", -1e-3),
    (transient.undershoot, "output_capacitance_f", 0.0),
    (transient.undershoot, "bypass_capacitance_f", -1e-12),
    (transient.overshoot, "response_time_s", -1e-9),
    (transient.overshoot, "esr_drop_v", -1e-3),
    (transient.ramp_time, "edge_time_s", -1e-6),
    (transient.load_regulation_change, "output_resistance_ohm", -0.5),
    (transient.settling_time, "quiescent_current_a", 0.0),
    (transient.collapses, "output_voltage_v", 0.0),
]


@pytest.mark.parametrize("equation, name, value", BAD, ids=[f"{e.__name__}-{n}-{v}" for e, n, v in BAD])
def test_value_out_of_range_names_the_parameter(equation, name, value):
    equation(**GOOD[equation])
    with pytest.raises(ValueError) as error:
        equation(**{**GOOD[equation], name: value})
    print(error.value)
    message = str(error.value)
    assert name in message and repr(value) in message and "must be a finite number" in message


@pytest.mark.parametrize("value", ["1meg", None, True, [1e6]])
def test_value_that_is_not_a_number_fails(value):
    with pytest.raises(ValueError, match="closed_loop_bandwidth_hz .* not a number") as error:
        transient.response_time(**{**GOOD[transient.response_time], "closed_loop_bandwidth_hz": value})
    print(error.value)


def test_missing_parameter_fails():
    arguments = dict(GOOD[transient.undershoot])
    del arguments["esr_drop_v"]
    with pytest.raises(TypeError, match="esr_drop_v"):
        transient.undershoot(**arguments)

    # Check the same for the regulator's parameters, and a garbled one
    fields = dict(HAND)
    del fields["gate_rise_current_a"]
    with pytest.raises(TypeError, match="gate_rise_current_a"):
        Parameters(**fields)
    with pytest.raises(ValueError, match="gate_swing_v is '0.5'"):
        Parameters(**{**HAND, "gate_swing_v": "0.5"})
    with pytest.raises(ValueError, match="gate_fall_current_a is 0.0"):
        Parameters(**{**HAND, "gate_fall_current_a": 0.0})


def test_parse_tran():
    found = transient.parse_tran(TRAN_OUTPUT)
    print(found)
    assert found["2.7"] == {"vout_min_v": 1.13826, "vout_max_v": 1.27353, "undershoot_mv": 62.2, "overshoot_mv": 72.9,
                            "settle_rise_us": 2.25, "settle_fall_us": 1.06}
    assert found["3.6"]["undershoot_mv"] == 63.7 and found["3.6"]["overshoot_mv"] == 73.5


@pytest.mark.parametrize("case, old, new, message", [
    ("figure missing", "overshoot_mv = 73.5\n", "", "VIN 3.6 V: overshoot_mv is missing"),
    ("not a number", "undershoot_mv = 62.2", "undershoot_mv = oops", "undershoot_mv is 'oops'"),
    ("not finite", "undershoot_mv = 62.2", "undershoot_mv = nan", "undershoot_mv is nan"),
    ("no label", "point vin 2.7\n", "", "comes before any point's label"),
    ("label twice", "point vin 3.6", "point vin 2.7", "comes twice"),
    ("figure twice", "settle_fall_us = 1.65", "settle_fall_us = 1.65\nsettle_fall_us = 1.65", "printed twice"),
    ("point missing", "point vin 3.6", "point vin 3.3", "VIN 3.3 V, which the study does not know"),
    ("empty", TRAN_OUTPUT, "", "no point at VIN 2.7 V"),
])
def test_parse_tran_refuses_a_missing_or_garbled_figure(case, old, new, message):
    assert old in TRAN_OUTPUT
    with pytest.raises(StudyError, match=message) as error:
        transient.parse_tran(TRAN_OUTPUT.replace(old, new, 1))
    print(f"{case}: {error.value}")


def test_tran_deck_runs_the_bench_under_the_corner(tmp_path):
    text = transient.tran_deck(tmp_path / "ldo.spice")
    print(text[:600])
    assert "mos_tt" in text and ".temp 27" in text and f".include {tmp_path / 'ldo.spice'}" in text
    assert "set num_threads = 1" in text and transient.LOAD_LINE in text
    assert text.lower().count("\n.end\n") == 1

    # Refuse a bench whose load step is not the one estimated, and a missing bench
    deck = tmp_path / "tran.sp"
    deck.write_text(transient.DECK.read_text().replace("26u 0.1m)", "26u 1m)"))
    with pytest.raises(StudyError, match="load step is not the one estimated"):
        transient.tran_deck(tmp_path / "ldo.spice", deck)
    with pytest.raises(StudyError, match="missing"):
        transient.tran_deck(tmp_path / "ldo.spice", tmp_path / "none.sp")


# Small regulator netlist: two pass fingers, C_OUT of two units, Cm, the
# control device, the PMOS source, the sink and a ladder
SMALL = """.subckt ldo VIN GND VREF VOUT VSENSE
xpass G VIN VOUT VIN pass_ldo
xco VOUT GND cap_ldo_out
xcm G VSENSE cap_ldo_cm
xmc Q V1 VSENSE VSENSE sg13_hv_pmos w=20u l=1u ng=2
xsrc G PBS VIN VIN sg13_hv_pmos w=864u l=8u ng=108
xsink Q NB GND GND sg13_hv_nmos w=96u l=4u ng=24
xlad GND FB VSENSE ladder_rppd
.ends
.subckt pass_ldo G S D B
XM0 D G S B sg13_hv_pmos w=106u l=0.45u ng=10
XM1 D G S B sg13_hv_pmos w=106u l=0.45u ng=10
.ends pass_ldo
.subckt cap_ldo_out TOP BOT
XC1 TOP BOT cap_cmim w=28.2u l=28.2u
XC2 TOP BOT cap_cmim w=28.2u l=28.2u
.ends cap_ldo_out
.subckt cap_ldo_cm TOP BOT
XC1 TOP BOT cap_cmim w=10u l=10u
.ends cap_ldo_cm
.subckt ladder_rppd T0 T1 T2
XR1 T0 T1 rppd w=1.2u l=17.2u
XR2 T1 T2 rppd w=1.2u l=17.2u
.ends ladder_rppd
"""


def test_parts_on_the_output_and_the_gate():
    output = transient.parts_on(SMALL, transient.OUTPUT_NETS)
    gate = transient.parts_on(SMALL, transient.GATE_NETS)
    for part in [*output, *gate]:
        print(part)

    # Check each part and its terminals on the nets, with the ladder left out
    assert {(part.path, part.terminals) for part in output} == {
        ("n.xldo.xpass.xm0.nsg13_hv_pmos", "d"), ("n.xldo.xpass.xm1.nsg13_hv_pmos", "d"),
        ("c.xldo.xco.xc1.c1", ""), ("c.xldo.xco.xc2.c1", ""), ("c.xldo.xcm.xc1.c1", ""),
        ("n.xldo.xmc.nsg13_hv_pmos", "sb")}
    assert {(part.path, part.terminals) for part in gate} == {
        ("n.xldo.xpass.xm0.nsg13_hv_pmos", "g"), ("n.xldo.xpass.xm1.nsg13_hv_pmos", "g"),
        ("c.xldo.xcm.xc1.c1", ""), ("n.xldo.xsrc.nsg13_hv_pmos", "d")}
    transient.check_netlist(SMALL, output, gate)


@pytest.mark.parametrize("case, old, new, message", [
    ("unknown cell on VOUT", ".ends\n", "xhold VOUT GND mystery\n.ends\n.subckt mystery A B\nR1 A B 1k\n",
     r"xhold \(mystery\) sits on"),
    ("undefined cell", ".ends\n", "xhold VOUT GND nowhere\n.ends\n", "nowhere, which the netlist does not define"),
    ("no sink", "xsink Q NB GND GND", "xsink Q NB GND VIN", "xsink is"),
    ("two output capacitors", "xco VOUT GND cap_ldo_out", "xco VOUT GND cap_ldo_out\nxco2 VSENSE GND cap_ldo_out",
     "2 cap_ldo_out instances"),
])
def test_netlist_that_the_study_cannot_read_fails(case, old, new, message):
    text = SMALL.replace(old, new, 1)
    with pytest.raises(StudyError, match=message) as error:
        transient.check_netlist(text, transient.parts_on(text, transient.OUTPUT_NETS),
                                transient.parts_on(text, transient.GATE_NETS))
    print(f"{case}: {error.value}")


def small_points(output, gate):
    """Return printed figures of both loads at VIN 2.7 V for the small netlist, with every other figure 0."""
    names = transient.operating_names([*output, *gate])
    light = {name.lower(): 0.0 for name in names}
    heavy = dict(light)
    for finger in ("xm0", "xm1"):
        path = f"@n.xldo.xpass.{finger}.nsg13_hv_pmos"
        for point, gate_capacitance in ((light, 100e-15), (heavy, 140e-15)):
            point.update({f"{path}[cgg]": gate_capacitance, f"{path}[cgsol]": 20e-15, f"{path}[cgdol]": 15e-15,
                          f"{path}[cjd]": 10e-15, f"{path}[ids]": 60e-6})
    for point in (light, heavy):
        point.update({"@c.xldo.xco.xc1.c1[capacitance]": 20e-12, "@c.xldo.xco.xc2.c1[capacitance]": 20e-12,
                      "@c.xldo.xcm.xc1.c1[capacitance]": 2e-12, "@n.xldo.xsrc.nsg13_hv_pmos[cjd]": 50e-15,
                      "@n.xldo.xmc.nsg13_hv_pmos[cgsol]": 5e-15})
    light.update({"v(vout)": 1.2006, "v(xldo.g)": 2.10, "@n.xldo.xsink.nsg13_hv_nmos[ids]": 23e-6,
                  "@n.xldo.xsrc.nsg13_hv_pmos[ids]": -18e-6})
    heavy.update({"v(vout)": 1.2005, "v(xldo.g)": 1.55, "@n.xldo.xsink.nsg13_hv_nmos[ids]": 26e-6,
                  "@n.xldo.xsrc.nsg13_hv_pmos[ids]": -19e-6})
    return {("2.7", "0.1m"): light, ("2.7", "10m"): heavy}


def test_reading_by_hand():
    output = transient.parts_on(SMALL, transient.OUTPUT_NETS)
    gate = transient.parts_on(SMALL, transient.GATE_NETS)
    found = transient.reading(small_points(output, gate), output, gate,
                              {("2.7", "0.1m"): 9e6, ("2.7", "10m"): 60e6}, "2.7")
    print(found)
    parameters = found.parameters

    # C_par: two fingers of 100 + 20 + 15 fF at 0.1 mA and 140 + 20 + 15 fF at 10 mA, 310 fF on average
    assert parameters.gate_capacitance_f == pytest.approx(310e-15, rel=1e-9)
    assert found.gate_other_f == pytest.approx(2e-12 + 50e-15, rel=1e-9)

    # The rising load pulls G down with the sink's 23 uA less the source's 18 uA at 0.1 mA,
    # and the falling load lifts G with the source's 19 uA at 10 mA
    assert parameters.gate_fall_current_a == pytest.approx(5e-6, rel=1e-9)
    assert parameters.gate_rise_current_a == pytest.approx(19e-6, rel=1e-9)
    assert parameters.gate_swing_v == pytest.approx(0.55, rel=1e-9)

    # C_OUT is the two units of cap_ldo_out, and C_B holds Cm, the fingers' drains (15 + 10 fF each) and xmc's 5 fF
    assert parameters.output_capacitance_f == pytest.approx(40e-12, rel=1e-9)
    assert parameters.bypass_capacitance_f == pytest.approx(2e-12 + 2 * 25e-15 + 5e-15, rel=1e-9)

    # 0.1 mV over 9.9 mA, and the fingers' 120 uA at 0.1 mA
    assert parameters.output_resistance_ohm == pytest.approx(0.1e-3 / 9.9e-3, rel=1e-6)
    assert parameters.discharge_current_a == pytest.approx(120e-6, rel=1e-9)
    assert (parameters.light_bandwidth_hz, parameters.heavy_bandwidth_hz) == (9e6, 60e6)
    assert parameters.output_voltage_v == 1.2006


def test_parse_points_refuses_a_missing_or_garbled_figure():
    names = ["v(vout)", "v(xldo.g)"]
    blocks = [f"transient point vin {vin} load {load}\nv(vout) = 1.2\nv(xldo.g) = 2.0\n"
              for vin, load in transient.points()]
    assert transient.parse_points("".join(blocks), names)[("3.6", "10m")] == {"v(vout)": 1.2, "v(xldo.g)": 2.0}

    # Spoil the last point in turn
    for old, new, message in [("v(xldo.g) = 2.0\n", "", r"VIN 3.6 V, load 10m: 1 figures are missing, first v\(xldo"),
                              ("v(vout) = 1.2", "v(vout) = oops", "v\\(vout\\) is 'oops'"),
                              ("load 10m", "load 1m", "no point at VIN 3.6 V, load 10m")]:
        with pytest.raises(StudyError, match=message) as error:
            transient.parse_points("".join([*blocks[:-1], blocks[-1].replace(old, new)]), names)
        print(error.value)


def test_parameters_of_the_regulator(tmp_path):
    netlist = regulator_netlist()
    start = time.monotonic()
    readings = transient.read_regulator(tmp_path, netlist)
    print(f"operating points and loop probe in {time.monotonic() - start:.1f} s")
    print(transient.parameter_table(readings))

    for vin, found in readings.items():
        parameters = found.parameters

        # Check C_OUT against cap_ldo_out's 41.9 pF, and that C_B holds Cm and Cs, 8 pF
        assert parameters.output_capacitance_f == pytest.approx(41.9e-12, rel=0.01)
        assert 8e-12 < parameters.bypass_capacitance_f < 10e-12

        # Check that G falls with the load, that the source lifts G faster than the sink pulls it down,
        # and that the loop is faster at 10 mA
        assert parameters.gate_swing_v > 0.3
        assert parameters.gate_fall_current_a < parameters.gate_rise_current_a
        assert parameters.heavy_bandwidth_hz > parameters.light_bandwidth_hz
        assert abs(parameters.output_voltage_v - 1.2) < 0.01, vin


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(transient, "NETLIST", tmp_path / "none.spice")
    with pytest.raises(StudyError, match="missing"):
        transient.read_regulator(tmp_path, tmp_path / "none.spice")
    monkeypatch.setattr(sys.modules[__name__], "NETLIST", tmp_path / "none.spice")
    with pytest.raises(pytest.fail.Exception, match="missing"):
        regulator_netlist()
