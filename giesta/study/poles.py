"""Pole-zero analysis of the regulator's loop"""

import argparse
import cmath
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

from giesta.sim import ngspice, probes, stability

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "spice" / "ldo.spice"
FOLDER = ROOT / "build" / "study" / "poles"
VIN = probes.VIN
LOADS = probes.LOADS

# Add the conductance that .option rshunt=1e13 puts from every node to ground
RSHUNT_S = 1e-13

# Sweep of the model's loop gain
FIRST_HZ = 1.0
LAST_HZ = 1e10
POINTS_PER_DECADE = 100

# Terminals of a MOS device in PSP's order of its capacitances
TERMINALS = "dgsb"

# Figures of each MOS device, as PSP names them in ngspice
MOS_FIGURES = ("ids", "gm", "gmb", "gds", *(f"c{x}{y}" for x in TERMINALS for y in TERMINALS),
               "cgsol", "cgdol", "cjs", "cjd")

# Node voltages that the operating point prints, by node
VOLTAGES = {"VOUT": "v(vout)", "V1": "v(xldo.v1)", "Q": "v(xldo.q)", "G": "v(xldo.g)", "VBC": "v(xldo.vbc)"}

# Nets of the first pins and the cell of each instance of the ldo subcircuit, beside the ladder
TOPOLOGY = {
    "xcore": (("VIN", "GND", "PB", "NB"), "bias_core"),
    "xt0": (("TAIL", "PB", "VIN", "VIN"), "sg13_hv_pmos"),
    "xt1": (("TAIL", "PB", "VIN", "VIN"), "sg13_hv_pmos"),
    "xpair": (("VREF", "FB", "Y", "V1", "TAIL", "TAIL"), "pair_p"),
    "xm3": (("Y", "Y", "GND", "GND"), "sg13_hv_nmos"),
    "xm4": (("V1", "Y", "GND", "GND"), "sg13_hv_nmos"),
    "xc1": (("V1", "GND"), "cap_ldo_pole"),
    "xmc": (("Q", "V1", "VSENSE", "VSENSE"), "sg13_hv_pmos"),
    "xsink": (("Q", "NB", "GND", "GND"), "sg13_hv_nmos"),
    "xcas": (("C2", "VBC", "Q", "GND"), "sg13_hv_nmos"),
    "xcas2": (("G", "VB2", "C2", "GND"), "sg13_hv_nmos"),
    "xsrc": (("G", "PBS", "VIN", "VIN"), "sg13_hv_pmos"),
    "xpbs": (("PBS", "PBS", "VIN", "VIN"), "sg13_hv_pmos"),
    "xnbs": (("PBS", "NB", "GND", "GND"), "sg13_hv_nmos"),
    "xcbs": (("VBC", "PB", "VIN", "VIN"), "sg13_hv_pmos"),
    "xcbd": (("VBC", "VBC", "GND", "GND"), "sg13_hv_nmos"),
    "xbs2": (("VB2", "PB", "VIN", "VIN"), "sg13_hv_pmos"),
    "xbd2a": (("VB2", "VB2", "VB2M", "GND"), "sg13_hv_nmos"),
    "xbd2b": (("VB2M", "VB2M", "GND", "GND"), "sg13_hv_nmos"),
    "xclamp": (("Q", "VSENSE", "VOUT", "VOUT"), "sg13_hv_pmos"),
    "xpass": (("G", "VIN", "VOUT", "VIN"), "pass_ldo"),
    "xcm": (("G", "VSENSE"), "cap_ldo_cm"),
    "xcs": (("Q", "VSENSE"), "cap_ldo_cs"),
    "xco": (("VOUT", "GND"), "cap_ldo_out"),
    "xhold": (("G", "HOLD", "VIN", "VIN"), "sg13_hv_pmos"),
    "xhu": (("HOLD", "PBS", "VIN", "VIN"), "sg13_hv_pmos"),
    "xhd": (("HOLD", "VIN", "GND", "GND"), "sg13_hv_nmos"),
    "xinvp": (("HOLDB", "HOLD", "VIN", "VIN"), "sg13_hv_pmos"),
    "xinvn": (("HOLDB", "HOLD", "GND", "GND"), "sg13_hv_nmos"),
    "xcb": (("GND", "HOLDB", "GND", "GND"), "sg13_hv_nmos"),
    "xv1": (("V1", "HOLDB", "GND", "GND"), "sg13_hv_nmos"),
    "xchold": (("HOLD", "GND"), "cap_ldo_hold"),
}

# Kit devices of the ldo subcircuit whose figures the model reads
DEVICES = ("xm3", "xm4", "xmc", "xsink", "xcas", "xcas2", "xsrc", "xcbs", "xcbd", "xclamp")

# Capacitor arrays of the ldo subcircuit
CAPACITORS = ("xc1", "xcm", "xcs", "xco")

# Pins of the primitives' subcircuits, in the order of their .subckt lines
PAIR_DEVICES = {"xma": ("OUTP", "INP", "S", "B"), "xmb": ("OUTN", "INN", "S", "B")}
PASS_PINS = ("D", "G", "S", "B")


class StudyError(Exception):
    """A netlist, run or output that the study cannot use"""


# Read the netlist

def subcircuits(text):
    """Return the pins and the instance lines of each subcircuit by lower-case name, continuation lines joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            cells[current] = ([word.upper() for word in words[2:]], [])
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current is not None and not words[0].startswith("."):
            cells[current][1].append(words)
    return cells


def cell(cells, name):
    if name not in cells:
        raise StudyError(f"the netlist has no .subckt {name}")
    return cells[name]


def instances(cells, name):
    """Return the instances of one subcircuit by lower-case name, each as its words."""
    found = {}
    for words in cell(cells, name)[1]:
        if words[0].lower() in found:
            raise StudyError(f"{name} holds two instances named {words[0]}")
        found[words[0].lower()] = words
    return found


def ladder_chain(cells, words):
    """Return the ladder's units in order from GND to VSENSE, each as its words, and the count of units below FB."""
    pins, lines = cell(cells, words[-1].lower())
    nets = [net.upper() for net in words[1:-1]]
    if len(nets) != len(pins):
        raise StudyError(f"{words[0]} has {len(nets)} nets for the {len(pins)} pins of {words[-1]}")
    ends = {}
    for net in ("GND", "FB", "VSENSE"):
        chain_pins = [pin for pin, connected in zip(pins, nets) if connected == net and pin.startswith("T")]
        if len(chain_pins) != 1:
            raise StudyError(f"{words[0]} ties {len(chain_pins)} of its chain pins to {net}, not 1")
        ends[net] = chain_pins[0]
    if any(model_of(unit) != "rppd" for unit in lines):
        raise StudyError(f"{words[-1]} holds a unit that is not an rppd")

    # Walk from GND to VSENSE, skipping the dummies, whose ends are joined
    left = [unit for unit in lines if unit[1].upper() != unit[2].upper()]
    chain, nodes, node = [], [], ends["GND"]
    while node != ends["VSENSE"]:
        following = [unit for unit in left if node in (unit[1].upper(), unit[2].upper())]
        if len(following) != 1:
            raise StudyError(f"the ladder's node {node} leads on to {len(following)} units, not 1")
        left.remove(following[0])
        chain.append(following[0])
        node = following[0][2].upper() if following[0][1].upper() == node else following[0][1].upper()
        nodes.append(node)
    if left or ends["FB"] not in nodes:
        raise StudyError("the ladder is not one chain of units from GND through FB to VSENSE")
    return chain, nodes.index(ends["FB"]) + 1


def model_of(words):
    """Return the cell or model name of an instance line, the last word before its parameters."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower()


def reading_plan(text):
    """Return the ngspice names that the study reads, grouped by the role that each has in the loop.

    Each role maps to a list of names: MOS devices to their PSP instances,
    resistors to their r3_cmc instances and capacitors to their cmim cores.
    The ldo subcircuit must hold the instances of TOPOLOGY on their nets and
    one ladder, and nothing else, because any other part could change the
    loop that the model describes.
    """
    cells = subcircuits(text)
    ldo = instances(cells, "ldo")

    # Check that each instance sits where the model assumes
    for name, (nets, model) in TOPOLOGY.items():
        if name not in ldo:
            raise StudyError(f"the ldo subcircuit has no instance {name}")
        words = ldo[name]
        found = [net.upper() for net in words[1:1 + len(nets)]]
        if found != list(nets) or model_of(words) != model:
            raise StudyError(f"{name} is {' '.join(words)!r}, not on the nets {' '.join(nets)} as a {model}")
    ladders = [words for words in ldo.values() if model_of(words) == "ladder_rppd"]
    if len(ladders) != 1:
        raise StudyError(f"the ldo subcircuit holds {len(ladders)} ladder_rppd instances, not 1")
    others = [name for name in ldo if name not in TOPOLOGY and name != ladders[0][0].lower()]
    if others:
        raise StudyError(f"the ldo subcircuit holds {', '.join(others)}, which the model does not know")
    mos = {name: [f"n.xldo.{name}.n{TOPOLOGY[name][1]}"] for name in DEVICES}

    # Find the pair's two devices and the pass array's fingers inside their cells
    pair = {words[0].lower(): words for words in cell(cells, "pair_p")[1]}
    for name, pins in PAIR_DEVICES.items():
        if name not in pair or [word.upper() for word in pair[name][1:5]] != list(pins) \
                or model_of(pair[name]) != "sg13_hv_pmos":
            raise StudyError(f"pair_p has no sg13_hv_pmos {name} on the pins {' '.join(pins)}")
        mos[name] = [f"n.xldo.xpair.{name}.nsg13_hv_pmos"]
    mos["pass"] = []
    for words in cell(cells, "pass_ldo")[1]:
        if [word.upper() for word in words[1:5]] != list(PASS_PINS) or model_of(words) != "sg13_hv_pmos":
            raise StudyError(f"pass_ldo holds {' '.join(words)!r}, not an sg13_hv_pmos on D G S B")
        mos["pass"].append(f"n.xldo.xpass.{words[0].lower()}.nsg13_hv_pmos")
    if not mos["pass"]:
        raise StudyError("pass_ldo holds no device")

    # Find the MIM units of each capacitor cell
    capacitors = {}
    for name in CAPACITORS:
        units = cell(cells, TOPOLOGY[name][1])[1]
        if not units or any(model_of(words) != "cap_cmim" for words in units):
            raise StudyError(f"{TOPOLOGY[name][1]} is not built of cap_cmim units only")
        capacitors[name] = [f"c.xldo.{name}.{words[0].lower()}.c1" for words in units]

    # Order the ladder's units and find each unit's size, whose capacitance a separate AC run measures
    chain, tap = ladder_chain(cells, ladders[0])
    ladder = ladders[0][0].lower()
    resistors = {"ladder": [f"n.xldo.{ladder}.{unit[0].lower()}.nr1" for unit in chain]}
    sizes = [" ".join(word for word in unit if "=" in word) for unit in chain]
    return {"mos": mos, "resistors": resistors, "capacitors": capacitors, "tap": tap, "sizes": sizes,
            "unit_sizes": sorted(set(sizes))}


# Run the operating point

def kit_folder():
    folder = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not os.environ.get("PDK_ROOT") or not (folder / ".spiceinit").is_file():
        raise StudyError(f"{folder / '.spiceinit'} is missing: PDK_ROOT must name the folder that holds ihp-sg13g2")
    return folder


def expected_names(plan):
    """Return every name that each section of the output must hold, by section."""
    names = list(VOLTAGES.values())
    for paths in plan["mos"].values():
        names += [f"@{path}[{figure}]" for path in paths for figure in MOS_FIGURES]
    for paths in plan["resistors"].values():
        names += [f"@{path}[r_dc]" for path in paths]
    for paths in plan["capacitors"].values():
        names += [f"@{path}[capacitance]" for path in paths]
    sections = {f"load {load}": names for load in LOADS}
    sections["units"] = [f"unit_capacitance_{index}" for index in range(len(plan["unit_sizes"]))]
    return sections


def print_lines(names):
    return [f"print {' '.join(names[index:index + 8])}" for index in range(0, len(names), 8)]


def operating_deck(header, netlist, plan):
    """Return the deck that prints the loop's operating point at each load, with VSENSE tied to VOUT.

    The deck also holds one ladder unit of each size with its two ends
    joined at the tap's level, and its last AC run reads each unit's
    capacitance to the substrate, which the r3_cmc model does not report.
    """
    units = []
    for index, size in enumerate(plan["unit_sizes"]):
        units += [f"xunit{index} unit{index} unit{index} 0 rppd {size}", f"vunit{index} unit{index} 0 dc 0.6 ac 1"]
    body = ["* Operating point of the regulator's loop", f".include {header}", f".include {netlist}",
            f"vsupply vin 0 {VIN}", "vref vref 0 0.6", "xldo vin 0 vref vout vout ldo", *probes.LOAD_LINES, *units,
            ".control", "set num_threads = 1", "set numdgt = 12"]
    sections = expected_names(plan)
    for load in LOADS:
        body += [f"alter iload dc = {load}", "op", f"echo poles load {load}", *print_lines(sections[f"load {load}"])]
    body += ["ac lin 1 1meg 1meg"]
    body += [f"let unit_capacitance_{index} = -imag(i(vunit{index})) / (2 * pi * 1e6)"
             for index in range(len(plan["unit_sizes"]))]
    body += ["echo poles units", *print_lines(sections["units"])]
    return "\n".join(body + [".endc", ".end", ""])


def parse_output(output, sections):
    """Return each section's figures by name from ngspice's output, failing on a missing, repeated or garbled one.

    sections gives the names that each section must hold. A section begins
    at a line "poles SECTION".
    """
    try:
        found = ngspice.printed_sections(output, r"^poles (load \S+|units)\s*$")
    except ngspice.RunError as error:
        raise StudyError(str(error)) from None
    for section, names in sections.items():
        if section not in found:
            raise StudyError(f"the output holds no section {section}")
        missing = [name for name in names if name.lower() not in found[section]]
        if missing:
            raise StudyError(f"{section}: {len(missing)} figures are missing, first {missing[0]}")
    return found


def run_operating_point(folder, header, netlist, plan):
    """Run the operating-point deck and return the figures of each section by name."""
    deck = operating_deck(header, netlist, plan)
    try:
        ngspice.copy_spiceinit(folder)
        output = ngspice.run_deck(folder, "poles.sp", deck)
    except ngspice.RunError as error:
        raise StudyError(str(error)) from None
    return parse_output(output, expected_names(plan))


# Build the small-signal figures

@dataclass
class Device:
    """Small-signal figures of one MOS device, in A, S and F"""

    current: float
    gm: float
    gmb: float
    gds: float
    charge: dict


def device(values):
    """Return a Device from the figures that PSP reports, by their names in MOS_FIGURES.

    PSP's cxy are intrinsic, -dQx/dVy for x other than y and dQx/dVx for x
    equal to y. The gate overlaps (cgsol, cgdol) and the junctions (cjs, cjd)
    come separately and are added here. PSP reports no gate-bulk overlap,
    about 1 % of Cgg. Device.charge[x][y] is dQx/dVy of the sum.
    """
    charge = {x: {y: values[f"c{x}{y}"] if x == y else -values[f"c{x}{y}"] for y in TERMINALS}
              for x in TERMINALS}
    for (first, second), capacitance in ((("g", "s"), values["cgsol"]), (("g", "d"), values["cgdol"]),
                                         (("s", "b"), values["cjs"]), (("d", "b"), values["cjd"])):
        charge[first][first] += capacitance
        charge[second][second] += capacitance
        charge[first][second] -= capacitance
        charge[second][first] -= capacitance
    return Device(abs(values["ids"]), values["gm"], values["gmb"], values["gds"], charge)


def node_capacitance(part, at, gains=None):
    """Return the capacitance that one device adds to a node.

    at names the device's terminals on the node. gains gives each other
    terminal's voltage as a fraction of the node's, 0 where it is not given,
    so a gate whose drain swings by -A adds its Miller capacitance.
    """
    gains = gains or {}
    return sum(part.charge[x][y] * (1.0 if y in at else gains.get(y, 0.0)) for x in at for y in TERMINALS)


@dataclass
class Loop:
    """Small-signal figures of the loop at one load, in S, F and s"""

    beta: float
    tap_time: float
    pair_transconductance: float
    diode_conductance: float
    diode_capacitance: float
    mirror_transconductance: float
    mirror_drain_gate: float
    first_conductance: float
    first_capacitance: float
    pole_capacitance: float
    control_transconductance: float
    control_conductance: float
    fold_conductance: float
    fold_capacitance: float
    shunt_capacitance: float
    cascode_transconductance: float
    cascode_transfer: float
    cascode_gate_source: float
    cascode_source_gate: float
    bias_conductance: float
    bias_capacitance: float
    gate_conductance: float
    gate_capacitance: float
    miller_capacitance: float
    pass_transconductance: float
    gate_to_drain: float
    drain_to_gate: float
    output_conductance: float
    output_capacitance: float
    sense_conductance: float


@dataclass
class Point:
    """One load's operating point: devices, resistances and capacitances by role, and the ladder's units"""

    devices: dict
    resistances: dict
    capacitances: dict
    unit_capacitances: list
    tap: int


def operating_point(figures, units, plan):
    """Return one load's Point from its section of figures and the units' section."""
    devices = {role: [device({figure: figures[f"@{path}[{figure}]"] for figure in MOS_FIGURES}) for path in paths]
               for role, paths in plan["mos"].items()}
    resistances = {role: [figures[f"@{path}[r_dc]"] for path in paths] for role, paths in plan["resistors"].items()}
    capacitances = {role: [figures[f"@{path}[capacitance]"] for path in paths]
                    for role, paths in plan["capacitors"].items()}
    measured = [units[f"unit_capacitance_{plan['unit_sizes'].index(size)}"] for size in plan["sizes"]]
    return Point(devices, resistances, capacitances, measured, plan["tap"])


def cascode_conductance(cascode, below):
    """Return the output conductance of a cascode device over a conductance below its source."""
    upper, lower = 1 / cascode.gds, 1 / below
    return 1 / (upper + lower + (cascode.gm + cascode.gmb) * upper * lower)


def tap_response(resistances, capacitances, tap, tap_load):
    """Return the ladder's ratio at the tap and the time constant of its single-pole fit from VSENSE.

    The units run from GND to VSENSE, each with half its capacitance at
    either end, and tap_load is the capacitance that the tap drives. The time
    constant matches the first moment of the tap's response (Elmore's
    delay), so the fit holds below the ladder's first pole and lags the
    distributed ladder above it.
    """
    count = len(resistances)
    if not 0 < tap < count or len(capacitances) != count:
        raise StudyError(f"a ladder of {count} units cannot have its tap above unit {tap}")
    conductance = numpy.zeros((count - 1, count - 1))
    capacitance = numpy.zeros(count - 1)
    for index, (resistance, unit) in enumerate(zip(resistances, capacitances)):
        # Join node index - 1 to node index, where node -1 is GND and node count - 1 is VSENSE
        for node in (index - 1, index):
            if 0 <= node < count - 1:
                conductance[node, node] += 1 / resistance
                capacitance[node] += unit / 2
        if 0 < index < count - 1:
            conductance[index - 1, index] -= 1 / resistance
            conductance[index, index - 1] -= 1 / resistance
    capacitance[tap - 1] += tap_load
    drive = numpy.zeros(count - 1)
    drive[-1] = 1 / resistances[-1]

    # Take the DC ratios, then the first moment
    ratios = numpy.linalg.solve(conductance, drive)
    moment = numpy.linalg.solve(conductance, capacitance * ratios)
    return float(ratios[tap - 1]), float(moment[tap - 1] / ratios[tap - 1])


def loop_parameters(point):
    """Return the loop's small-signal figures from one load's Point.

    Take the rppd units' r_dc, because an AC run on one unit gave its r_dc
    as the small-signal resistance and not its r_ac.
    """
    one = {role: parts[0] for role, parts in point.devices.items() if len(parts) == 1}
    pair_a, pair_b = one["xma"], one["xmb"]
    control, cascode = one["xmc"], one["xcas"]
    passes = point.devices["pass"]
    ladder = point.resistances["ladder"]

    # Take the ladder's tap with the pair's gate, whose source and bulk follow in part
    tail_gain = pair_b.gm / (pair_a.gm + pair_b.gm)
    tap_load = node_capacitance(pair_b, "g", {"s": tail_gain, "b": tail_gain})
    beta, tap_time = tap_response(ladder, point.unit_capacitances, point.tap, tap_load)

    # Take V1's conductance from the mirror's output and the pair's drain, whose tail current is fixed
    first_conductance = one["xm4"].gds + pair_b.gds + RSHUNT_S

    # Take G's conductance from the PMOS source and the two stacked cascodes over the sink and the control device
    below_fold = one["xsink"].gds + control.gds
    upper = one["xcas2"]
    gate_conductance = (one["xsrc"].gds + cascode_conductance(upper, cascode_conductance(cascode, below_fold))
                        + RSHUNT_S)

    return Loop(
        beta=beta,
        tap_time=tap_time,
        pair_transconductance=pair_a.gm * pair_b.gm / (pair_a.gm + pair_b.gm),
        diode_conductance=one["xm3"].gm + one["xm3"].gds + pair_a.gds,
        diode_capacitance=(node_capacitance(one["xm3"], "gd") + node_capacitance(one["xm4"], "g")
                           + node_capacitance(pair_a, "d")),
        mirror_transconductance=one["xm4"].gm,
        mirror_drain_gate=-one["xm4"].charge["d"]["g"],
        first_conductance=first_conductance,
        first_capacitance=(node_capacitance(one["xm4"], "d") + node_capacitance(pair_b, "d")
                           + node_capacitance(control, "g")),
        pole_capacitance=sum(point.capacitances["xc1"]),
        control_transconductance=control.gm,
        control_conductance=control.gds,
        fold_conductance=cascode.gm + cascode.gmb + cascode.gds + below_fold,
        fold_capacitance=(node_capacitance(control, "d") + node_capacitance(one["xsink"], "d")
                          + node_capacitance(cascode, "s") + node_capacitance(one["xclamp"], "d")),
        shunt_capacitance=sum(point.capacitances["xcs"]),
        cascode_transconductance=cascode.gm,
        cascode_transfer=cascode.gm + cascode.gmb + cascode.gds,
        cascode_gate_source=-cascode.charge["g"]["s"],
        cascode_source_gate=-cascode.charge["s"]["g"],
        bias_conductance=one["xcbd"].gm + one["xcbd"].gds + one["xcbs"].gds,
        bias_capacitance=(node_capacitance(one["xcbd"], "gd") + node_capacitance(one["xcbs"], "d")
                          + node_capacitance(cascode, "g")),
        gate_conductance=gate_conductance,
        gate_capacitance=(node_capacitance(one["xsrc"], "d") + node_capacitance(upper, "d")
                          + sum(node_capacitance(part, "g") for part in passes)),
        miller_capacitance=sum(point.capacitances["xcm"]),
        pass_transconductance=sum(part.gm for part in passes),
        gate_to_drain=-sum(part.charge["g"]["d"] for part in passes),
        drain_to_gate=-sum(part.charge["d"]["g"] for part in passes),
        output_conductance=sum(part.gds for part in passes) + RSHUNT_S,
        output_capacitance=sum(node_capacitance(part, "d") for part in passes) + sum(point.capacitances["xco"]),
        sense_conductance=1 / sum(ladder) + RSHUNT_S,
    )


# Factor the loop gain

@dataclass
class Factor:
    """One pole or zero of the loop gain, its root in rad/s on the s plane"""

    name: str
    kind: str
    root: complex

    @property
    def hertz(self):
        return abs(self.root) / (2 * math.pi)


def roots(coefficients):
    """Return the roots of a polynomial given from its constant term up, ignoring top terms that are 0."""
    terms = list(coefficients)
    while len(terms) > 1 and terms[-1] == 0:
        terms.pop()
    if terms[0] == 0:
        raise StudyError("a factor's polynomial has no constant term, so its gain at DC is 0")
    found = numpy.roots(terms[::-1]) if len(terms) > 1 else []
    return sorted((complex(root) for root in found), key=lambda root: (abs(root), root.imag))


def multiply(first, second):
    """Return the product of two polynomials given from their constant terms up."""
    return [float(term) for term in numpy.polynomial.polynomial.polymul(first, second)]


def add(first, second):
    size = max(len(first), len(second))
    return [(first[index] if index < len(first) else 0) + (second[index] if index < len(second) else 0)
            for index in range(size)]


def subtract(first, second):
    return add(first, multiply([-1], second))


@dataclass
class Polynomials:
    """The loop gain's polynomials, each from its constant term up, all over the same product of node polynomials

    transmission is Y_OS - Y_SO and load is Y_OO + Y_SS + 2 Y_SO, the terms
    of the loop gain that Tian's probe reads. local is the local path's
    current into G per volt at VSENSE, without the outer loop, over the
    polynomials of the tap, Y and V1.
    """

    transmission: list
    load: list
    local: list


def polynomials(loop):
    """Return the Polynomials of the loop gain, broken between VOUT and VSENSE.

    Y_OS is the current into the circuit at VOUT per volt at VSENSE with
    VOUT held, Y_OO is VOUT's own admittance with VSENSE held and Y_SS is
    VSENSE's input admittance with VOUT held. Y_SO, from VOUT back to
    VSENSE, runs through the pass devices' Cgd into G and out through Cm.

    With VSENSE driven and VOUT held, VSENSE reaches Q through the control
    device xmc, whose source it is, and through Cs. The outer loop reaches
    xmc's gate V1 through the tap, the pair and the mirror. The cascode xcas
    passes Q's current to G, where Cm adds its own from VSENSE, and the
    pass devices turn G into a current at VOUT. Each node's voltage is its
    current over its polynomial g + s C, and the cascode's gate VBC, which
    follows Q through the cascode's Cgs, is solved together with Q. The
    bias nets PB and NB are quiet. The model leaves out the couplings
    through the cascode's drain, xmc's gate and the clamp xclamp, which is
    off, each about 1 % of the capacitor beside it or less, and the
    power-up hold's switches xhold at G and xv1 at V1, which are off and
    add a few fF.
    """
    def capacitor(capacitance):
        return [0, capacitance]

    # Take each node's own polynomial
    tap = [1, loop.tap_time]
    diode = [loop.diode_conductance, loop.diode_capacitance]
    first = [loop.first_conductance, loop.first_capacitance + loop.pole_capacitance]
    fold = [loop.fold_conductance, loop.fold_capacitance + loop.shunt_capacitance]
    bias = [loop.bias_conductance, loop.bias_capacitance]
    gate = [loop.gate_conductance, loop.gate_capacitance + loop.miller_capacitance]

    # Take V1 from VSENSE as -outer over the tap's, Y's and V1's polynomials
    outer = multiply([loop.beta * loop.pair_transconductance],
                     add(diode, [loop.mirror_transconductance, -loop.mirror_drain_gate]))
    below_first = multiply(multiply(tap, diode), first)

    # Solve Q with VBC, and take the cascode's current into G per volt at Q over bias
    fold_and_bias = subtract(multiply(fold, bias), multiply([loop.cascode_transconductance, loop.cascode_source_gate],
                                                            capacitor(loop.cascode_gate_source)))
    transfer = add(multiply([loop.cascode_transfer], bias),
                   capacitor(-loop.cascode_transconductance * loop.cascode_gate_source))

    # Sum the currents into Q from xmc's source and gate and from Cs, over below_first
    control = [loop.control_transconductance + loop.control_conductance, loop.shunt_capacitance]
    into_fold = add(multiply(control, below_first), multiply([loop.control_transconductance], outer))
    below_gate = multiply(below_first, fold_and_bias)

    # Add Cm's current at G, over below_gate
    into_gate = add(multiply(transfer, into_fold), multiply(capacitor(loop.miller_capacitance), below_gate))
    nodes = multiply(below_gate, gate)

    # Take Y_SO, which VOUT drives through the pass devices' Cgd and Cm
    backward = multiply([0, 0, -loop.miller_capacitance * loop.gate_to_drain], below_gate)

    # Take Y_OS - Y_SO, in which Cgd's return through G and Cm cancels as much of Cdg
    pass_current = [loop.pass_transconductance, -loop.drain_to_gate]
    transmission = add(multiply(pass_current, multiply(transfer, into_fold)),
                       multiply(multiply(capacitor(loop.miller_capacitance), below_gate),
                                [loop.pass_transconductance, loop.gate_to_drain - loop.drain_to_gate]))

    # Take VOUT's own admittance, with G moved through the pass devices' Cgd
    output = [loop.output_conductance, loop.output_capacitance]
    own = multiply(below_gate, add(multiply(output, gate), multiply(pass_current, capacitor(loop.gate_to_drain))))

    # Take VSENSE's currents into the ladder, xmc, Cs and Cm, with V1, Q and G as VSENSE sets them
    first_voltage = multiply([-1], multiply(multiply(outer, fold_and_bias), gate))
    fold_voltage = multiply(multiply(into_fold, bias), gate)
    sense = add(multiply([loop.sense_conductance], nodes),
                add(multiply([loop.control_transconductance], subtract(nodes, first_voltage)),
                    add(multiply([loop.control_conductance, loop.shunt_capacitance], subtract(nodes, fold_voltage)),
                        multiply(capacitor(loop.miller_capacitance), subtract(nodes, into_gate)))))

    local = add(multiply(transfer, control), multiply(capacitor(loop.miller_capacitance), fold_and_bias))
    return Polynomials(transmission, add(add(own, sense), multiply([2], backward)), local)


def by_estimate(kind, estimates, found):
    """Return the roots as factors in the order of the estimates, each a pair of a size in rad/s and a name.

    The roots, found in rising order of size, take the names in the rising
    order of their estimates.
    """
    if len(found) != len(estimates):
        raise StudyError(f"{len(found)} {kind}s for the {len(estimates)} names "
                         f"{', '.join(name for _, name in estimates)}")
    ranks = sorted(range(len(estimates)), key=lambda index: estimates[index][0])
    roots_by_name = {estimates[index][1]: root for index, root in zip(ranks, found)}
    return [Factor(name, kind, roots_by_name[name]) for _, name in estimates]


def pole_estimates(loop):
    """Return each node's own pole in rad/s with the name of the pole of T that it becomes.

    VOUT's own pole counts the ladder's and xmc's conductance at VSENSE and
    the conductance gm Cgd / C_G that G feeds back through the pass
    devices' Cgd.
    """
    gate_total = loop.gate_capacitance + loop.miller_capacitance
    output = (loop.output_conductance + loop.sense_conductance + loop.control_transconductance
              + loop.control_conductance + loop.pass_transconductance * loop.gate_to_drain / gate_total)
    return [(loop.first_conductance / (loop.first_capacitance + loop.pole_capacitance), "pole at V1"),
            (loop.gate_conductance / gate_total, "pole at G"),
            (output / loop.output_capacitance, "pole at VOUT"),
            (loop.diode_conductance / loop.diode_capacitance, "mirror pole at Y"),
            (loop.fold_conductance / (loop.fold_capacitance + loop.shunt_capacitance), "pole at Q"),
            (loop.bias_conductance / loop.bias_capacitance, "pole at VBC, the cascode's gate"),
            (1 / loop.tap_time, "tap pole at FB (single-pole fit)")]


def zero_estimates(loop, found_local):
    """Return each zero's estimate in rad/s with its name.

    Without the outer loop the zeros would be the local path's, found_local,
    and the tap's, Y's and V1's poles would cancel. The outer loop's current
    leaves zeros beside the tap's and the mirror's poles and moves V1's to
    where the local path takes over.
    """
    outer = loop.beta * loop.pair_transconductance * (1 + loop.mirror_transconductance / loop.diode_conductance)
    cs_and_cm, *bypass = (abs(root) for root in found_local)
    estimates = [((loop.first_conductance + outer) / (loop.first_capacitance + loop.pole_capacitance),
                  "zero where the local path takes over from the outer loop"),
                 (cs_and_cm, "zero of Cs and Cm"),
                 (loop.diode_conductance / loop.diode_capacitance, "zero beside the mirror pole"),
                 (bypass[0], "first zero where Cm bypasses Q and VBC"),
                 (bypass[1], "second zero where Cm bypasses Q and VBC"),
                 (1 / loop.tap_time, "zero beside the tap pole")]

    # Place the pass devices' zero, which only the part of Cdg beyond Cgd leaves
    if loop.drain_to_gate != loop.gate_to_drain:
        estimates.append((loop.pass_transconductance / abs(loop.drain_to_gate - loop.gate_to_drain),
                          "zero of the pass devices' gm and Cdg - Cgd"))
    return estimates


def factors(loop):
    """Return the DC loop gain and the poles and zeros of the loop, broken between VOUT and VSENSE.

    The loop gain is T(s) = T(0) times the product of (1 - s / zero) over
    the product of (1 - s / pole). Tian's probe reads T = (Y_OS - Y_SO) /
    (Y_OO + Y_SS + 2 Y_SO) from the admittances of the rest of the circuit
    at VOUT and VSENSE, with currents into the circuit. Y_SS carries the
    states of V1, Q and G, which VSENSE sets through xmc, Cs and Cm, so
    every pole of T is a root of one polynomial, and the poles are named in
    the order of the nodes' own poles. The pass devices' gate-drain
    capacitance bridges VOUT and G in both directions, so that only the
    part of Cdg beyond Cgd leaves a zero, gm / (Cdg - Cgd).
    """
    found = polynomials(loop)
    gain = found.transmission[0] / found.load[0]
    local = roots(found.local)
    if len(local) != 3:
        raise StudyError(f"the local path has {len(local)} zeros, not 3")

    # Name the poles and the zeros after their estimates
    return gain, (by_estimate("pole", pole_estimates(loop), roots(found.load))
                  + by_estimate("zero", zero_estimates(loop, local), roots(found.transmission)))


def loop_gain(gain, found, frequency):
    """Return T at one frequency in Hz from the DC gain and the factors."""
    s = 2j * math.pi * frequency
    value = complex(gain)
    for factor in found:
        term = 1 - s / factor.root
        value = value * term if factor.kind == "zero" else value / term
    return value


def phase_deg(gain, found, frequency):
    """Return T's phase in degrees as the sum of its factors' phases, continuous over frequency.

    A negative DC gain starts at -180 deg, so a loop that feeds back
    positively reads a phase margin near 0 deg or below.
    """
    s = 2j * math.pi * frequency
    phase = 0.0 if gain > 0 else -180.0
    for factor in found:
        angle = math.degrees(cmath.phase(1 - s / factor.root))
        phase += angle if factor.kind == "zero" else -angle
    return phase


@dataclass
class Prediction:
    """Margins of the factored loop gain"""

    unity_gain_hz: float
    phase_margin_deg: float
    loop_gain_db: float
    crossings: int


def predict(gain, found):
    """Return the last downward 0 dB crossing and the least phase margin over all downward crossings."""
    count = round(math.log10(LAST_HZ / FIRST_HZ) * POINTS_PER_DECADE) + 1
    frequencies = [FIRST_HZ * 10 ** (index / POINTS_PER_DECADE) for index in range(count)]
    magnitudes = [abs(loop_gain(gain, found, frequency)) for frequency in frequencies]
    crossings = []
    for index in range(count - 1):
        if magnitudes[index] >= 1 > magnitudes[index + 1]:
            low, high = math.log10(frequencies[index]), math.log10(frequencies[index + 1])

            # Bisect in log frequency, a fixed count of steps
            for _ in range(60):
                middle = (low + high) / 2
                if abs(loop_gain(gain, found, 10 ** middle)) >= 1:
                    low = middle
                else:
                    high = middle
            frequency = 10 ** ((low + high) / 2)
            crossings.append((frequency, 180 + phase_deg(gain, found, frequency)))
    if not crossings:
        raise StudyError(f"the model's loop gain never falls through 0 dB between {FIRST_HZ:.4g} and "
                         f"{LAST_HZ:.4g} Hz")
    if magnitudes[-1] >= 1:
        raise StudyError(f"the model's loop gain is still {20 * math.log10(magnitudes[-1]):.1f} dB at {LAST_HZ:.4g} Hz")
    return Prediction(crossings[-1][0], min(margin for _, margin in crossings), 20 * math.log10(abs(gain)),
                      len(crossings))


# Report

def hertz(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} Hz"


def amperes(value):
    return f"{value * 1e3:.3g} mA" if value >= 1e-3 else f"{value * 1e6:.3g} uA"


def load_label(load):
    current = float(load[:-1]) * 1e-3 if load.endswith("m") else float(load)
    return f"{current * 1e3:g} mA"


@dataclass
class Result:
    """The study at one load"""

    load: str
    voltages: dict
    pass_current: float
    loop: Loop
    factors: list
    prediction: Prediction
    probe: object = None

    @property
    def ratio(self):
        return self.prediction.unity_gain_hz / self.probe.unity_gain_hz


def list_table(title, header, rows):
    """Return a reStructuredText list-table of a header row and rows of strings."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {entry}" for entry in row[1:])]
    return "\n".join(lines)


def root_text(factor):
    text = hertz(factor.hertz)
    if abs(factor.root.imag) > 1e-6 * abs(factor.root):
        return f"{text} (complex, quality factor {abs(factor.root) / (2 * abs(factor.root.real)):.2f})"
    return f"{text} (right half-plane)" if factor.root.real > 0 else text


def factor_table(results):
    """Return the poles and zeros at each load as a reStructuredText list-table."""
    rows = []
    for factor in results[0].factors:
        found = [[other for other in result.factors if other.name == factor.name] for result in results]
        if any(len(matches) != 1 for matches in found):
            raise StudyError(f"the loads do not each hold one factor named {factor.name}")
        rows.append([factor.name, *(root_text(matches[0]) for matches in found)])
    rows.append(["DC loop gain", *(f"{result.prediction.loop_gain_db:.1f} dB" for result in results)])
    return list_table("Poles and zeros of the loop", ["Pole or zero", *(load_label(result.load) for result in results)],
                      rows)


def figure_table(results):
    """Return the figures behind the factors at each load, for a reader who checks them by hand."""
    def radians(value):
        return hertz(value / (2 * math.pi))

    def decibels(value):
        return f"{20 * math.log10(value):.1f} dB"

    def outer_gain(loop):
        return (loop.beta * loop.pair_transconductance * (1 + loop.mirror_transconductance / loop.diode_conductance)
                / loop.first_conductance)

    quantities = [
        ("VOUT", lambda loop, result: f"{result.voltages['VOUT']:.4f} V"),
        ("V1, Q, G and VBC", lambda loop, result: ", ".join(f"{result.voltages[node]:.3f}"
                                                            for node in ("V1", "Q", "G", "VBC")) + " V"),
        ("pass device current", lambda loop, result: amperes(result.pass_current)),
        ("beta, and the tap's time constant", lambda loop, result: f"{loop.beta:.4f}, {loop.tap_time * 1e9:.3g} ns"),
        ("gm1", lambda loop, result: f"{2 * loop.pair_transconductance * 1e6:.3g} uS"),
        ("conductance and C_Y at Y", lambda loop, result: f"{loop.diode_conductance * 1e6:.3g} uS, "
                                                          f"{loop.diode_capacitance * 1e15:.3g} fF"),
        ("gm4 and its Cdg", lambda loop, result: f"{loop.mirror_transconductance * 1e6:.3g} uS, "
                                                 f"{loop.mirror_drain_gate * 1e15:.3g} fF"),
        ("resistance at V1", lambda loop, result: f"{1 / loop.first_conductance / 1e6:.3g} Mohm"),
        ("C1, and V1's own capacitance", lambda loop, result: f"{loop.pole_capacitance * 1e12:.3g} pF, "
                                                              f"{loop.first_capacitance * 1e15:.3g} fF"),
        ("outer loop's gain from VSENSE to V1", lambda loop, result: decibels(outer_gain(loop))),
        ("gm and gds of xmc", lambda loop, result: f"{loop.control_transconductance * 1e6:.3g} uS, "
                                                   f"{loop.control_conductance * 1e9:.3g} nS"),
        ("conductance at Q", lambda loop, result: f"{loop.fold_conductance * 1e6:.3g} uS"),
        ("Cs, and Q's own capacitance", lambda loop, result: f"{loop.shunt_capacitance * 1e12:.3g} pF, "
                                                             f"{loop.fold_capacitance * 1e15:.3g} fF"),
        ("gm and Cgs of xcas", lambda loop, result: f"{loop.cascode_transconductance * 1e6:.3g} uS, "
                                                    f"{loop.cascode_gate_source * 1e15:.3g} fF"),
        ("conductance and capacitance at VBC", lambda loop, result: f"{loop.bias_conductance * 1e6:.3g} uS, "
                                                                    f"{loop.bias_capacitance * 1e15:.3g} fF"),
        ("resistance at G", lambda loop, result: f"{1 / loop.gate_conductance / 1e6:.3g} Mohm"),
        ("Cm, and C_G with VOUT held", lambda loop, result: f"{loop.miller_capacitance * 1e12:.3g} pF, "
                                                            f"{loop.gate_capacitance * 1e12:.3g} pF"),
        ("gm of the pass devices", lambda loop, result: f"{loop.pass_transconductance * 1e3:.3g} mS"),
        ("pass devices' Cgd and Cdg", lambda loop, result: f"{loop.gate_to_drain * 1e15:.3g} fF, "
                                                           f"{loop.drain_to_gate * 1e15:.3g} fF"),
        ("resistance at VOUT", lambda loop, result: f"{1 / loop.output_conductance / 1e3:.3g} kohm"),
        ("C_out and the pass drains", lambda loop, result: f"{loop.output_capacitance * 1e12:.3g} pF"),
        ("ladder's resistance at VSENSE", lambda loop, result: f"{1 / loop.sense_conductance / 1e3:.4g} kohm"),
        ("gm of the pass devices over G's conductance",
         lambda loop, result: decibels(loop.pass_transconductance / loop.gate_conductance)),
        ("gm of xmc / (Cs + Cm)", lambda loop, result: radians(loop.control_transconductance
                                                                / (loop.shunt_capacitance + loop.miller_capacitance))),
    ]
    for index, (_, name) in enumerate(pole_estimates(results[0].loop)):
        quantities.append((f"{name}, uncoupled",
                           lambda loop, result, index=index: radians(pole_estimates(loop)[index][0])))
    rows = [[name, *(text(result.loop, result) for result in results)] for name, text in quantities]
    return list_table("Figures of the loop", ["Figure", *(load_label(result.load) for result in results)], rows)


def comparison_table(results):
    """Return the model's and the probe's margins at each load as a reStructuredText list-table."""
    rows = [[load_label(result.load), hertz(result.prediction.unity_gain_hz), hertz(result.probe.unity_gain_hz),
             f"{result.ratio:.2f}", f"{result.prediction.phase_margin_deg:.1f} deg",
             f"{result.probe.phase_margin_deg:.1f} deg",
             f"{result.prediction.crossings} and {len(result.probe.crossings)}"] for result in results]
    return list_table(f"Model and probe at VIN {VIN} V, tt, 27 C",
                      ["Load", "Model UGF", "Probe UGF", "Ratio", "Model PM", "Probe PM", "0 dB crossings"], rows)


def study(folder, netlist=NETLIST):
    """Run the operating point and the probe, and return the study at each load."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise StudyError(f"{netlist} is missing: run make spice first")
    plan = reading_plan(netlist.read_text())
    header = folder / "header.spice"
    header.write_text("\n".join(ngspice.corner_lines("tt_rtyp_ctyp", 27, kit_folder() / "models")) + "\n")

    # Factor the loop at each load's operating point
    print(f"poles: operating point of {netlist} at VIN {VIN} V, loads {', '.join(LOADS)}", flush=True)
    sections = run_operating_point(folder, header, netlist, plan)
    results = []
    for load in LOADS:
        figures = sections[f"load {load}"]
        point = operating_point(figures, sections["units"], plan)
        loop = loop_parameters(point)
        gain, found = factors(loop)
        pass_current = sum(part.current for part in point.devices["pass"])
        voltages = {node: figures[name] for node, name in VOLTAGES.items()}
        results.append(Result(load, voltages, pass_current, loop, found, predict(gain, found)))

    # Probe the loop between VOUT and VSENSE
    print("poles: loop probe between VOUT and VSENSE", flush=True)
    probe_folder = folder / "probe"
    probe_folder.mkdir(exist_ok=True)
    try:
        at_sense, _ = probes.probe(probe_folder, header, netlist)
    except (probes.ProbeError, ngspice.RunError, stability.VoidRun) as error:
        raise StudyError(f"the loop probe failed: {error}") from None
    for result in results:
        result.probe = at_sense[result.load]
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m giesta.study.poles",
                                     description="Pole-zero analysis of the regulator's loop at tt and 27 C")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="the regulator's schematic netlist")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="folder for the decks and their output")
    options = parser.parse_args(arguments)
    started = time.strftime("%Y-%m-%d %H:%M")
    try:
        results = study(options.folder.resolve(), options.netlist)
    except (StudyError, OSError) as error:
        print(f"poles: the study is void: {error}", file=sys.stderr)
        return 1

    # Print the figures, the factors and the comparison with the probe
    print(f"poles: run of {started}, netlist {options.netlist.resolve()}, tt, res typ, cap typ, 27 C, VIN {VIN} V")
    print()
    print(figure_table(results))
    print()
    print(factor_table(results))
    print()
    print(comparison_table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
