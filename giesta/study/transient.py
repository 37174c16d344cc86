"""Load step estimates from the response time"""

import argparse
import hashlib
import math
import os
import re
import sys
import time
from dataclasses import dataclass, fields
from pathlib import Path

from giesta.sim import ngspice, probes, stability
from giesta.study import poles

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "spice" / "ldo.spice"
DECK = ROOT / "benches" / "tran.sp"
FOLDER = ROOT / "build" / "study" / "transient"

# Point of the comparison
CORNER = "tt_rtyp_ctyp"
TEMPERATURE = 27
VINS = ("2.7", "3.6")

# Load step of benches/tran.sp, which the study refuses to run if its load line differs
LIGHT_LOAD = "0.1m"
HEAVY_LOAD = "10m"
LIGHT_LOAD_A = 0.1e-3
HEAVY_LOAD_A = 10e-3
EDGE_S = 1e-6
LOAD_LINE = "iload 0 load_set pwl(0 0.1m 5u 0.1m 6u 10m 25u 10m 26u 0.1m)"

# Figures that benches/tran.sp prints for each VIN after its label
TRAN_FIGURES = ("vout_min_v", "vout_max_v", "undershoot_mv", "overshoot_mv", "settle_rise_us", "settle_fall_us")

# Take no drop across an ESR, because C_OUT is a MIM array with no series resistor in the schematic
ESR_DROP_V = 0.0

# Nets that the load step drains, tied together at the load, and the pass gate
OUTPUT_NETS = frozenset({"VOUT", "VSENSE"})
GATE_NETS = frozenset({"G"})

# Kit devices whose capacitances PSP reports, and the cells of C_OUT and of the pass device
KIT_MOS = ("sg13_hv_pmos", "sg13_hv_nmos")
OUTPUT_CAPACITOR = "cap_ldo_out"
PASS_CELL = "pass_ldo"

# Leave out the divider's capacitance to the substrate. An AC run of one
# copy of the ladder from VSENSE put it near 40 fF at tt, 0.1 % of C_OUT,
# and r3_cmc does not report it at the operating point.
LEFT_OUT = ("ladder_rppd",)

# Devices whose currents set the slewing currents, on the nets that the regulator's guide names
SLEW_DEVICES = {"xsrc": poles.TOPOLOGY["xsrc"], "xsink": poles.TOPOLOGY["xsink"]}


class StudyError(Exception):
    """A netlist, run or output that the study cannot use"""


# Check the equations' inputs

def positive(name, value):
    """Return value as a float if it is a finite number above 0, else raise ValueError naming it."""
    return _checked(name, value, "a finite number above 0", lambda number: number > 0)


def not_negative(name, value):
    """Return value as a float if it is a finite number of 0 or more, else raise ValueError naming it."""
    return _checked(name, value, "a finite number of 0 or more", lambda number: number >= 0)


def _checked(name, value, allowed, holds):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} is {value!r}, which is not a number: it must be {allowed}")
    if not math.isfinite(value) or not holds(value):
        raise ValueError(f"{name} is {value!r}, outside its range: it must be {allowed}")
    return float(value)


# Equations 4.5 to 4.9 of "A Silicon Carbide Linear Voltage Regulator for
# High Temperature Applications", section 4.2.1, in SI units

def response_time(closed_loop_bandwidth_hz, parasitic_capacitance_f, voltage_change_v, slew_current_a,
                  bandwidth_factor=1.0):
    """Return Delta t1 = factor / BW_CL + C_par Delta V / I_SR in s, eq. (4.5) with a factor of 1.

    BW_CL is in Hz, as Table 5.18 takes it from the unity-gain frequencies
    of Table 5.13. Eq. (5.41) is the same with a factor of 0.37. The
    response time after a falling load, Delta t3, takes the same form with
    the slewing current of the other direction.
    """
    bandwidth = positive("closed_loop_bandwidth_hz", closed_loop_bandwidth_hz)
    capacitance = not_negative("parasitic_capacitance_f", parasitic_capacitance_f)
    change = not_negative("voltage_change_v", voltage_change_v)
    current = positive("slew_current_a", slew_current_a)
    factor = positive("bandwidth_factor", bandwidth_factor)
    return factor / bandwidth + capacitance * change / current


def _capacitor_drop(load_change_a, output_capacitance_f, bypass_capacitance_f, response_time_s, esr_drop_v):
    change = not_negative("load_change_a", load_change_a)
    output = positive("output_capacitance_f", output_capacitance_f)
    bypass = not_negative("bypass_capacitance_f", bypass_capacitance_f)
    seconds = not_negative("response_time_s", response_time_s)
    esr = not_negative("esr_drop_v", esr_drop_v)
    return change / (output + bypass) * seconds + esr


def undershoot(load_change_a, output_capacitance_f, bypass_capacitance_f, response_time_s, esr_drop_v):
    """Return Delta V_TRAN+ = Delta I_LOAD / (C_OUT + C_B) Delta t1 + Delta V_ESR in V, eq. (4.6)."""
    return _capacitor_drop(load_change_a, output_capacitance_f, bypass_capacitance_f, response_time_s, esr_drop_v)


def overshoot(load_change_a, output_capacitance_f, bypass_capacitance_f, response_time_s, esr_drop_v):
    """Return Delta V_TRAN- = Delta I_LOAD / (C_OUT + C_B) Delta t3 + Delta V_ESR in V, eq. (4.8)."""
    return _capacitor_drop(load_change_a, output_capacitance_f, bypass_capacitance_f, response_time_s, esr_drop_v)


def ramp_time(response_time_s, edge_time_s):
    """Return the time that takes the place of Delta t1 or Delta t3 in eq. (4.6) and (4.8) for a load that ramps.

    Eq. (4.6) holds the pass current still for Delta t1 after the load
    starts to change, and lets the capacitors give the whole change until
    then. From then on the pass device carries the load, so VOUT is lowest
    at Delta t1. A ramp of slope Delta I / T draws Delta I t / T at a time t into
    its edge, so by Delta t1 the capacitors have given the charge
    Delta I Delta t1^2 / (2 T) while Delta t1 <= T, and
    Delta I (Delta t1 - T / 2) once the ramp has ended. This charge over
    Delta I is the time returned. It equals Delta t1 for a step (T = 0),
    meets at T / 2 where Delta t1 = T, and is never more than Delta t1.

    A pass current that follows the load with a pure delay of Delta t1
    instead leaves the capacitors the charge Delta I Delta t1 for any
    edge, which is the equation's own form.
    """
    response = not_negative("response_time_s", response_time_s)
    edge = not_negative("edge_time_s", edge_time_s)
    if response <= edge and edge > 0:
        return response * response / (2 * edge)
    return response - edge / 2


def implied_response_time(deviation_v, load_change_a, output_capacitance_f, bypass_capacitance_f, edge_time_s):
    """Return the response time for which eq. (4.6) or (4.8) gives a deviation, without ESR and for ramp_time's ramp."""
    deviation = not_negative("deviation_v", deviation_v)
    change = positive("load_change_a", load_change_a)
    output = positive("output_capacitance_f", output_capacitance_f)
    bypass = not_negative("bypass_capacitance_f", bypass_capacitance_f)
    edge = not_negative("edge_time_s", edge_time_s)

    # Invert ramp_time on whichever side of the edge's end the charge lies
    charge_time = deviation * (output + bypass) / change
    if edge > 0 and charge_time <= edge / 2:
        return math.sqrt(2 * edge * charge_time)
    return charge_time + edge / 2


def load_regulation_change(load_current_a, output_resistance_ohm):
    """Return Delta V_LDR = I_LOAD R_o-reg in V, eq. (4.7)."""
    current = not_negative("load_current_a", load_current_a)
    resistance = not_negative("output_resistance_ohm", output_resistance_ohm)
    return current * resistance


def settling_time(output_capacitance_f, bypass_capacitance_f, quiescent_current_a, voltage_change_v):
    """Return Delta t4 = (C_OUT + C_B) / I_Q Delta V_4 in s, eq. (4.9)."""
    output = positive("output_capacitance_f", output_capacitance_f)
    bypass = not_negative("bypass_capacitance_f", bypass_capacitance_f)
    current = positive("quiescent_current_a", quiescent_current_a)
    change = not_negative("voltage_change_v", voltage_change_v)
    return (output + bypass) / current * change


def collapses(deviation_v, output_voltage_v):
    """Return whether a deviation from eq. (4.6) or (4.8) exceeds VOUT.

    An undershoot beyond VOUT would take the output below 0 V, and an
    overshoot beyond it would put more than twice VOUT on the load, so
    either means that the output has collapsed and the figure has no
    meaning in millivolts.
    """
    deviation = not_negative("deviation_v", deviation_v)
    return deviation > positive("output_voltage_v", output_voltage_v)


def deviation_text(deviation_v, output_voltage_v):
    """Return a deviation in mV, or the words "output collapses" where it exceeds VOUT."""
    if collapses(deviation_v, output_voltage_v):
        return "output collapses"
    return f"{deviation_v * 1e3:.1f} mV"


# Estimate both edges

# Parameters that an equation divides by, or that cannot be 0 in a working regulator
POSITIVE_FIELDS = ("vin_v", "output_voltage_v", "light_bandwidth_hz", "heavy_bandwidth_hz", "gate_fall_current_a",
                   "gate_rise_current_a", "output_capacitance_f", "discharge_current_a")


@dataclass(frozen=True)
class Parameters:
    """The regulator's figures at one VIN that the equations take, in V, A, Hz, F and ohm"""

    vin_v: float
    output_voltage_v: float
    light_bandwidth_hz: float
    heavy_bandwidth_hz: float
    gate_capacitance_f: float
    gate_swing_v: float
    gate_fall_current_a: float
    gate_rise_current_a: float
    output_capacitance_f: float
    bypass_capacitance_f: float
    output_resistance_ohm: float
    discharge_current_a: float

    def __post_init__(self):
        # Check every field, so that a garbled figure fails where it enters
        for field in fields(self):
            check = positive if field.name in POSITIVE_FIELDS else not_negative
            check(field.name, getattr(self, field.name))


@dataclass(frozen=True)
class EdgeEstimate:
    """One edge's response time and deviation by eq. (4.6) or (4.8), for a step and for the bench's ramp"""

    edge: str
    bandwidth_load_a: float
    bandwidth_hz: float
    response_time_s: float
    step_v: float
    ramp_v: float


def estimate(parameters, load_change_a, edge_time_s, esr_drop_v):
    """Return the estimates of the rising and the falling load edge, each with the bandwidth of either load.

    The rising load needs G to fall, so its response time takes the
    current that pulls G down. The falling load needs G to rise, so its
    response time takes the current that lifts G.
    """
    edges = (("rise", "undershoot", parameters.gate_fall_current_a),
             ("fall", "overshoot", parameters.gate_rise_current_a))
    light = (LIGHT_LOAD_A, parameters.light_bandwidth_hz)
    heavy = (HEAVY_LOAD_A, parameters.heavy_bandwidth_hz)
    bandwidths = {"rise": (light, heavy), "fall": (heavy, light)}
    equations = {"undershoot": undershoot, "overshoot": overshoot}
    results = []
    for edge, deviation, current in edges:
        for load, bandwidth in bandwidths[edge]:
            seconds = response_time(bandwidth, parameters.gate_capacitance_f, parameters.gate_swing_v, current)
            arguments = (load_change_a, parameters.output_capacitance_f, parameters.bypass_capacitance_f)
            step = equations[deviation](*arguments, seconds, esr_drop_v)
            ramp = equations[deviation](*arguments, ramp_time(seconds, edge_time_s), esr_drop_v)
            results.append(EdgeEstimate(edge, load, bandwidth, seconds, step, ramp))
    return results


# Read the regulator's netlist

@dataclass(frozen=True)
class Part:
    """One device or MIM unit of the regulator on a group of nets, under the ldo subcircuit's instance and cell"""

    instance: str
    cell: str
    path: str
    terminals: str
    capacitor: bool


def parts_on(text, nets):
    """Return every kit device and MIM unit of the ldo subcircuit with a terminal on the nets.

    A device lists its terminals on the nets in PSP's order dgsb. A MIM
    unit counts only if one of its two ends is on the nets. An instance of
    another kind on the nets fails, unless LEFT_OUT names its cell, because
    its capacitance would go uncounted.
    """
    cells = poles.subcircuits(text)
    try:
        ldo = poles.instances(cells, "ldo")
    except poles.StudyError as error:
        raise StudyError(str(error)) from None
    parts = []
    for name, words in ldo.items():
        model = poles.model_of(words)

        # Take a kit device of the ldo subcircuit as it stands
        if model in KIT_MOS:
            terminals = "".join(terminal for terminal, net in zip(poles.TERMINALS, words[1:5]) if net.upper() in nets)
            if terminals:
                parts.append(Part(name, model, f"n.xldo.{name}.n{model}", terminals, False))
            continue

        # Map a subcircuit's pins to the nets, and look inside it
        if model not in cells:
            raise StudyError(f"{name} is a {model}, which the netlist does not define")
        pins, lines = cells[model]
        connected = dict(zip(pins, (word.upper() for word in words[1:1 + len(pins)])))
        if not set(connected.values()) & nets or model in LEFT_OUT:
            continue
        if lines and all(poles.model_of(line) == "cap_cmim" for line in lines):
            for line in lines:
                ends = [connected.get(word.upper()) for word in line[1:3]]
                if sum(end in nets for end in ends) == 1:
                    parts.append(Part(name, model, f"c.xldo.{name}.{line[0].lower()}.c1", "", True))
        elif lines and all(poles.model_of(line) in KIT_MOS for line in lines):
            for line in lines:
                terminals = "".join(terminal for terminal, pin in zip(poles.TERMINALS, line[1:5])
                                    if connected.get(pin.upper()) in nets)
                if terminals:
                    path = f"n.xldo.{name}.{line[0].lower()}.n{poles.model_of(line)}"
                    parts.append(Part(name, model, path, terminals, False))
        else:
            raise StudyError(f"{name} ({model}) sits on {' or '.join(sorted(nets))}, "
                             f"and the study cannot read its capacitance")
    return parts


def check_netlist(text, output_parts, gate_parts):
    """Refuse a netlist without one output capacitor on VOUT, one pass device on G, or the slewing devices."""
    for parts, cell, nets in ((output_parts, OUTPUT_CAPACITOR, "VOUT"), (gate_parts, PASS_CELL, "G")):
        instances = {part.instance for part in parts if part.cell == cell}
        if len(instances) != 1:
            raise StudyError(f"the ldo subcircuit holds {len(instances)} {cell} instances on {nets}, not 1")
    ldo = poles.instances(poles.subcircuits(text), "ldo")
    for name, (nets, model) in SLEW_DEVICES.items():
        words = ldo.get(name)
        if words is None or [word.upper() for word in words[1:5]] != list(nets) or poles.model_of(words) != model:
            found = " ".join(words) if words else "missing"
            raise StudyError(f"{name} is {found!r}, not a {model} on the nets {' '.join(nets)}")


# Run the operating points and the loop probe

def header_lines(netlist):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return [*ngspice.corner_lines(CORNER, TEMPERATURE, kit), f".include {netlist}"]


def points():
    return [(vin, load) for vin in VINS for load in (LIGHT_LOAD, HEAVY_LOAD)]


def current_name(name):
    return f"@n.xldo.{name}.n{SLEW_DEVICES[name][1]}[ids]"


def operating_names(parts):
    """Return every name that the operating-point deck prints at each point."""
    names = ["v(vout)", "v(xldo.g)", *(current_name(name) for name in SLEW_DEVICES)]
    for part in parts:
        if part.capacitor:
            names.append(f"@{part.path}[capacitance]")
        else:
            names += [f"@{part.path}[{figure}]" for figure in poles.MOS_FIGURES]
    return list(dict.fromkeys(names))


def operating_deck(netlist, names):
    """Return the deck that prints the operating point at each VIN and load, with VSENSE tied to VOUT."""
    body = ["* Operating points of the load step's two loads", *header_lines(netlist),
            "vsupply vin 0 2.7", "vref vref 0 0.6", "xldo vin 0 vref vout vout ldo", *probes.LOAD_LINES,
            ".control", "set num_threads = 1", "set numdgt = 12"]
    for vin, load in points():
        body += [f"alter vsupply dc = {vin}", f"alter iload dc = {load}", "op",
                 f"echo transient point vin {vin} load {load}", *poles.print_lines(names)]
    return "\n".join([*body, ".endc", ".end", ""])


def parse_points(output, names):
    """Return each point's printed figures by name, failing on a missing, repeated or garbled one."""
    try:
        found = ngspice.printed_sections(output, r"^transient point vin (\S+) load (\S+)\s*$")
    except ngspice.RunError as error:
        raise StudyError(str(error)) from None
    for point in points():
        if point not in found:
            raise StudyError(f"the output holds no point at VIN {point[0]} V, load {point[1]}")
        missing = [name for name in names if name.lower() not in found[point]]
        if missing:
            raise StudyError(f"VIN {point[0]} V, load {point[1]}: {len(missing)} figures are missing, "
                             f"first {missing[0]}")
    return found


def probe_file(vin, load):
    return f"probe_vin{vin}_load{load}.data"


def probe_deck(netlist):
    """Return the deck that probes the loop between VOUT and VSENSE at each VIN and load."""
    body = ["* Regulator loop probed between VOUT and VSENSE at the load step's two loads", *header_lines(netlist),
            "vsupply vin 0 2.7", "vref vref 0 0.6", "xldo vin 0 vref vout vsense ldo", *probes.LOAD_LINES,
            "vprobe vout vsense dc 0 ac 0", "iprobe 0 vsense dc 0 ac 0",
            ".control", "set num_threads = 1", "set numdgt = 15", "set wr_singlescale", "set wr_vecnames"]
    for vin, load in points():
        body += [f"alter vsupply dc = {vin}", f"alter iload dc = {load}", *probes.sense_runs(probe_file(vin, load))]
    return "\n".join([*body, ".endc", ".end", ""])


def bandwidths(folder):
    """Return the loop's unity-gain frequency at each point from the files that the probe deck wrote."""
    found = {}
    for vin, load in points():
        try:
            frequencies, voltage_run, current_run = stability.read_runs(folder / probe_file(vin, load))
            stability.check_sweep(frequencies)
            margins = stability.margins(frequencies, stability.return_ratio(voltage_run, current_run))
        except stability.VoidRun as error:
            raise StudyError(f"the loop probe at VIN {vin} V, load {load}: {error}") from None
        found[(vin, load)] = margins.unity_gain_hz
    return found


# Take the equations' parameters from the operating points

def capacitance(figures, parts):
    """Return the capacitance of parts to every other node held still, in F, from one point's figures."""
    total = 0.0
    for part in parts:
        if part.capacitor:
            total += figures[f"@{part.path}[capacitance]".lower()]
        else:
            values = {figure: figures[f"@{part.path}[{figure}]".lower()] for figure in poles.MOS_FIGURES}
            total += poles.node_capacitance(poles.device(values), part.terminals)
    return total


@dataclass(frozen=True)
class Reading:
    """The parameters at one VIN, and the capacitance on G that C_par leaves out"""

    parameters: Parameters
    gate_other_f: float


def reading(found, output_parts, gate_parts, unity_gains, vin):
    """Return the Reading of one VIN from the operating points and the loop's unity-gain frequencies.

    C_par is the pass device's gate capacitance, the mean of the two loads,
    so that C_par Delta V comes near the gate's charge between them. C_OUT
    is cap_ldo_out. C_B is every other capacitance from VOUT and VSENSE to
    the nodes around them, Cm and Cs included, because eq. (4.6) holds the
    regulator's nodes still during Delta t1. The current that discharges
    VOUT after the falling edge is the pass device's at the light load,
    the load and the regulator's own loads of VOUT together.
    """
    light, heavy = found[(vin, LIGHT_LOAD)], found[(vin, HEAVY_LOAD)]
    gate_pass = [part for part in gate_parts if part.cell == PASS_CELL]
    gate_other = [part for part in gate_parts if part.cell != PASS_CELL]
    output = [part for part in output_parts if part.cell == OUTPUT_CAPACITOR]
    bypass = [part for part in output_parts if part.cell != OUTPUT_CAPACITOR]
    pass_currents = [abs(light[f"@{part.path}[ids]".lower()]) for part in output_parts if part.cell == PASS_CELL]

    def current(figures, name):
        return abs(figures[current_name(name).lower()])

    found_parameters = Parameters(
        vin_v=float(vin),
        output_voltage_v=light["v(vout)"],
        light_bandwidth_hz=unity_gains[(vin, LIGHT_LOAD)],
        heavy_bandwidth_hz=unity_gains[(vin, HEAVY_LOAD)],
        gate_capacitance_f=(capacitance(light, gate_pass) + capacitance(heavy, gate_pass)) / 2,
        gate_swing_v=light["v(xldo.g)"] - heavy["v(xldo.g)"],
        gate_fall_current_a=current(light, "xsink") - current(light, "xsrc"),
        gate_rise_current_a=current(heavy, "xsrc"),
        output_capacitance_f=capacitance(light, output),
        bypass_capacitance_f=capacitance(light, bypass),
        output_resistance_ohm=abs(light["v(vout)"] - heavy["v(vout)"]) / (HEAVY_LOAD_A - LIGHT_LOAD_A),
        discharge_current_a=sum(pass_currents),
    )
    return Reading(found_parameters, (capacitance(light, gate_other) + capacitance(heavy, gate_other)) / 2)


# Run the load step testbench

def tran_deck(netlist, deck=DECK):
    """Return benches/tran.sp under the corner's model lines and the netlist, in one ngspice thread."""
    path = Path(deck)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    text = path.read_text()
    if LOAD_LINE not in text:
        raise StudyError(f"{path.name} has no line {LOAD_LINE!r}, so its load step is not the one estimated")
    body = [line for line in text.split("\n")[1:] if line.strip().lower() != ".end"]
    return "\n".join([f"* Load step testbench at {CORNER} and {TEMPERATURE} C", *header_lines(netlist),
                      ".control", "set num_threads = 1", ".endc", *body, ".end", ""])


def parse_tran(output):
    """Return each VIN's figures from the load step testbench's output, failing on a missing, repeated or garbled one.

    Each VIN's figures follow its label "point vin VIN". Other lines of the
    form "name = value" are not the testbench's figures and are passed over.
    """
    found, current = {}, None
    for number, line in enumerate(output.split("\n"), 1):
        label = re.match(r"^point vin (\S+)\s*$", line)
        if label:
            current = label.group(1)
            if current in found:
                raise StudyError(f"line {number}: the point at VIN {current} V comes twice")
            found[current] = {}
            continue
        figure = re.match(r"^(\w+) = (.*)$", line)
        if not figure or figure.group(1) not in TRAN_FIGURES:
            continue
        name, word = figure.group(1), figure.group(2).strip()
        if current is None:
            raise StudyError(f"line {number}: {name} comes before any point's label")
        if name in found[current]:
            raise StudyError(f"VIN {current} V: {name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise StudyError(f"VIN {current} V: {name} is {word!r}, not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"VIN {current} V: {name} is {word}")
        found[current][name] = value
    others = sorted(set(found) - set(VINS))
    if others:
        raise StudyError(f"the output holds a point at VIN {others[0]} V, which the study does not know")
    for vin in VINS:
        if vin not in found:
            raise StudyError(f"the output holds no point at VIN {vin} V")
        missing = [name for name in TRAN_FIGURES if name not in found[vin]]
        if missing:
            raise StudyError(f"VIN {vin} V: {missing[0]} is missing")
    return found


# Print the comparison

def picofarads(value):
    return f"{value * 1e12:.2f} pF"


def microamperes(value):
    return f"{value * 1e6:.2f} uA"


def seconds_text(value):
    return f"{value * 1e6:.3f} us" if value >= 1e-6 else f"{value * 1e9:.1f} ns"


def parameter_table(readings):
    """Return the parameters at each VIN as a list-table, with where each comes from."""
    rows = [
        ["BW_CL at 0.1 mA", "unity-gain frequency of the loop probe between VOUT and VSENSE",
         lambda p, r: poles.hertz(p.light_bandwidth_hz)],
        ["BW_CL at 10 mA", "the same at 10 mA", lambda p, r: poles.hertz(p.heavy_bandwidth_hz)],
        ["C_par", "the pass device's gate capacitance with its other terminals held, mean of 0.1 and 10 mA",
         lambda p, r: picofarads(p.gate_capacitance_f)],
        ["rest of G, not in C_par", "Cm and the other devices' capacitance on G, held likewise",
         lambda p, r: picofarads(r.gate_other_f)],
        ["Delta V", "G at 0.1 mA less G at 10 mA", lambda p, r: f"{p.gate_swing_v * 1e3:.1f} mV"],
        ["I_SR pulling G down", "xsink's current less xsrc's at 0.1 mA",
         lambda p, r: microamperes(p.gate_fall_current_a)],
        ["I_SR lifting G", "xsrc's current at 10 mA", lambda p, r: microamperes(p.gate_rise_current_a)],
        ["C_OUT", "cap_ldo_out's MIM units", lambda p, r: picofarads(p.output_capacitance_f)],
        ["C_B", "every other capacitance from VOUT and VSENSE, Cm and Cs included, at 0.1 mA",
         lambda p, r: picofarads(p.bypass_capacitance_f)],
        ["R_o-reg", "VOUT at 0.1 mA less VOUT at 10 mA, over 9.9 mA",
         lambda p, r: f"{p.output_resistance_ohm * 1e3:.3f} mohm"],
        ["Delta V_LDR, eq. (4.7)", "9.9 mA times R_o-reg",
         lambda p, r: f"{load_regulation_change(HEAVY_LOAD_A - LIGHT_LOAD_A, p.output_resistance_ohm) * 1e6:.2f} uV"],
        ["VOUT", "at 0.1 mA", lambda p, r: f"{p.output_voltage_v:.4f} V"],
        ["I_Q of eq. (4.9)", "the pass device's current at 0.1 mA, which discharges VOUT once it turns off",
         lambda p, r: microamperes(p.discharge_current_a)],
    ]
    body = [[name, *(make(reading.parameters, reading) for reading in readings.values()), source]
            for name, source, make in rows]
    return poles.list_table(f"Parameters at {CORNER}, {TEMPERATURE} C",
                            ["Parameter", *(f"VIN {vin} V" for vin in readings), "From"], body)


def implied_text(simulated_mv, parameters):
    """Return the response time that a simulated deviation implies for the bench's ramp, or why there is none."""
    if simulated_mv < 0:
        return "none, VOUT did not move that way"
    return seconds_text(implied_response_time(simulated_mv * 1e-3, HEAVY_LOAD_A - LIGHT_LOAD_A,
                                              parameters.output_capacitance_f, parameters.bypass_capacitance_f,
                                              EDGE_S))


def comparison_table(readings, simulated):
    """Return the estimates beside the simulation, each VIN's two edges with the bandwidth of either load."""
    rows = []
    for vin, found in readings.items():
        parameters = found.parameters
        for edge in estimate(parameters, HEAVY_LOAD_A - LIGHT_LOAD_A, EDGE_S, ESR_DROP_V):
            figure = "undershoot_mv" if edge.edge == "rise" else "overshoot_mv"
            rows.append([f"{vin} V", "0.1 to 10 mA, undershoot" if edge.edge == "rise" else "10 to 0.1 mA, overshoot",
                         f"{poles.hertz(edge.bandwidth_hz)} at {poles.amperes(edge.bandwidth_load_a)}",
                         seconds_text(edge.response_time_s),
                         deviation_text(edge.step_v, parameters.output_voltage_v),
                         deviation_text(edge.ramp_v, parameters.output_voltage_v),
                         f"{simulated[vin][figure]:.1f} mV", implied_text(simulated[vin][figure], parameters)])
    return poles.list_table(f"Load step estimated and simulated at {CORNER}, {TEMPERATURE} C",
                            ["VIN", "Edge", "BW_CL", "Response time, eq. (4.5)", "Step, eq. (4.6) or (4.8)",
                             "1 us ramp", "Simulated", "Response time that the simulation implies, 1 us ramp"],
                            rows)


def settling_table(readings, simulated):
    """Return Delta t4 of eq. (4.9) for the ramp's overshoot with the bandwidth at 10 mA, and the bench's settling."""
    rows = []
    for vin, found in readings.items():
        parameters = found.parameters
        fall = [edge for edge in estimate(parameters, HEAVY_LOAD_A - LIGHT_LOAD_A, EDGE_S, ESR_DROP_V)
                if edge.edge == "fall" and edge.bandwidth_load_a == HEAVY_LOAD_A][0]
        if collapses(fall.ramp_v, parameters.output_voltage_v):
            settle = "not estimated, the output collapses"
        else:
            settle = seconds_text(settling_time(parameters.output_capacitance_f, parameters.bypass_capacitance_f,
                                                parameters.discharge_current_a, fall.ramp_v))
        rows.append([f"{vin} V", deviation_text(fall.ramp_v, parameters.output_voltage_v), settle,
                     f"{simulated[vin]['settle_fall_us']:.2f} us"])
    return poles.list_table("Settling after the falling edge",
                            ["VIN", "Delta V_4, the 1 us ramp's overshoot", "Delta t4, eq. (4.9)",
                             "Simulated, from the edge's start into 1 % of VOUT"], rows)


def fingerprint(path):
    """Return the first 12 hex digits of a file's SHA-256 and its modification time."""
    digest = hashlib.sha256(path.read_bytes()).hexdigest()[:12]
    return digest, time.strftime("%Y-%m-%d %H:%M:%S", time.localtime(path.stat().st_mtime))


def read_regulator(folder, netlist=NETLIST):
    """Run the operating points and the loop probe on the netlist, and return the Reading of each VIN."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise StudyError(f"{netlist} is missing: run make spice first")
    text = netlist.read_text()
    output_parts = parts_on(text, OUTPUT_NETS)
    gate_parts = parts_on(text, GATE_NETS)
    check_netlist(text, output_parts, gate_parts)
    folder.mkdir(parents=True, exist_ok=True)
    names = operating_names([*output_parts, *gate_parts])
    try:
        ngspice.copy_spiceinit(folder)

        # Read the operating points
        print(f"transient: operating points at VIN {' and '.join(VINS)} V, loads {LIGHT_LOAD} and {HEAVY_LOAD}",
              file=sys.stderr, flush=True)
        found = parse_points(ngspice.run_deck(folder, "operating.sp", operating_deck(netlist, names)), names)

        # Probe the loop for its unity-gain frequencies
        print("transient: loop probe between VOUT and VSENSE", file=sys.stderr, flush=True)
        ngspice.run_deck(folder, "probe.sp", probe_deck(netlist))
    except ngspice.RunError as error:
        raise StudyError(str(error)) from None
    unity_gains = bandwidths(folder)
    return {vin: reading(found, output_parts, gate_parts, unity_gains, vin) for vin in VINS}


def simulate(folder, netlist=NETLIST, deck=DECK):
    """Run the load step testbench on the netlist and return each VIN's figures."""
    netlist = Path(netlist).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print("transient: load step testbench, about 30 s", file=sys.stderr, flush=True)
    try:
        ngspice.copy_spiceinit(folder)
        return parse_tran(ngspice.run_deck(folder, "tran.sp", tran_deck(netlist, deck)))
    except ngspice.RunError as error:
        raise StudyError(str(error)) from None


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m giesta.study.transient",
                                     description="Load step estimated from the response time and simulated, "
                                                 f"at {CORNER} and {TEMPERATURE} C")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="the regulator's schematic netlist")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="folder for the decks and their output")
    options = parser.parse_args(arguments)
    started = time.strftime("%Y-%m-%d %H:%M")
    try:
        readings = read_regulator(options.folder.resolve(), options.netlist)
        simulated = simulate(options.folder.resolve(), options.netlist)
        digest, modified = fingerprint(options.netlist.resolve())
    except (StudyError, ValueError, OSError) as error:
        print(f"transient: the study is void: {error}", file=sys.stderr)
        return 1

    # Print the parameters, the estimates beside the simulation, and the settling
    print(f"transient: run of {started}, netlist {options.netlist.resolve()} (SHA-256 {digest}, "
          f"written {modified}), {CORNER}, {TEMPERATURE} C")
    print(f"load change {(HEAVY_LOAD_A - LIGHT_LOAD_A) * 1e3:g} mA, edges of {EDGE_S * 1e6:g} us, "
          f"Delta V_ESR {ESR_DROP_V:g} V")
    print()
    print(parameter_table(readings))
    print()
    print(comparison_table(readings, simulated))
    print()
    print(settling_table(readings, simulated))
    return 0


if __name__ == "__main__":
    sys.exit(main())
