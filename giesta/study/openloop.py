"""Open-loop gain of the regulator, as built and as in the dissertation"""

import argparse
import cmath
import math
import sys
import time
from dataclasses import dataclass, fields
from pathlib import Path

from giesta.study import poles

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "spice" / "ldo.spice"
FOLDER = ROOT / "build" / "study" / "openloop"

# Largest ratio of a model's unity-gain frequency to the probe's, either way
FACTOR = 2.0

# Sweep of the dissertation model's loop gain
FIRST_HZ = 1e-3
LAST_HZ = 1e12
POINTS_PER_DECADE = 50

# Unit of each parameter of eq. 4.10, and whether it may be 0. R1 of 0 leaves
# no divider, C_b of 0 no bypass capacitor and R_ESR of 0 an ideal C_out.
UNITS = {"R1": ("ohm", True), "R2": ("ohm", False), "gm_amp": ("S", False), "r_out_amp": ("ohm", False),
         "C_pass": ("F", False), "gm_pass": ("S", False), "r_out_pass": ("ohm", False), "C_out": ("F", False),
         "C_b": ("F", True), "R_ESR": ("ohm", True), "R_load": ("ohm", False)}


# Dissertation's model

def checked(name, value):
    """Return a parameter's value as a float, or fail naming the parameter, its value and its allowed range."""
    unit, zero_allowed = UNITS[name]
    allowed = f"a finite number of 0 {unit} or more" if zero_allowed else f"a finite number above 0 {unit}"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} is {value!r}, but it must be {allowed}")
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero_allowed):
        raise ValueError(f"{name} is {value!r} {unit}, but it must be {allowed}")
    return float(value)


@dataclass(frozen=True)
class Parameters:
    """Parameters of eq. 4.10 and 4.11, in ohm, S and F

    The names are the symbols of "A Silicon Carbide Linear Voltage Regulator
    for High Temperature Applications", section 4.2.2. R_load of None stands
    for a load that sinks a fixed current, which has no resistance to put
    beside r_out_pass.
    """

    R1: float
    R2: float
    gm_amp: float
    r_out_amp: float
    C_pass: float
    gm_pass: float
    r_out_pass: float
    C_out: float
    C_b: float
    R_ESR: float
    R_load: float | None

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not (field.name == "R_load" and value is None):
                object.__setattr__(self, field.name, checked(field.name, value))

    @property
    def beta(self):
        """Return R2 / (R1 + R2), the feedback factor of eq. 4.10."""
        return self.R2 / (self.R1 + self.R2)

    @property
    def R_out(self):
        """Return the first term of eq. 4.11, r_out_pass || (R1 + R2) || R_load."""
        return parallel(self.r_out_pass, self.R1 + self.R2, self.R_load)


def parallel(*resistances):
    """Return the resistance of resistors in parallel, skipping each that is None."""
    return 1 / sum(1 / resistance for resistance in resistances if resistance is not None)


def angular(frequency):
    """Return s = j 2 pi f, failing on a frequency that is negative or not a finite number."""
    if isinstance(frequency, bool) or not isinstance(frequency, (int, float)) or not math.isfinite(frequency) \
            or frequency < 0:
        raise ValueError(f"the frequency is {frequency!r}, but it must be a finite number of 0 Hz or more")
    return 2j * math.pi * frequency


def output_impedance(parameters, frequency):
    """Return Z_out of eq. 4.11 at one frequency in Hz, in ohm.

    The branches' admittances are summed, so that a capacitor's branch at DC
    adds nothing instead of dividing by 0.
    """
    s = angular(frequency)
    admittance = (1 / parameters.R_out + s * parameters.C_b
                  + s * parameters.C_out / (1 + s * parameters.R_ESR * parameters.C_out))
    return 1 / admittance


def amplifier_gain(parameters, frequency):
    """Return the error amplifier's term of eq. 4.10, gm_amp r_out_amp / (1 + s r_out_amp C_pass)."""
    s = angular(frequency)
    return parameters.gm_amp * parameters.r_out_amp / (1 + s * parameters.r_out_amp * parameters.C_pass)


def loop_gain(parameters, frequency):
    """Return eq. 4.10's V_feedback / V_ref at one frequency in Hz."""
    return (parameters.beta * amplifier_gain(parameters, frequency) * parameters.gm_pass
            * output_impedance(parameters, frequency))


def phase_deg(parameters, frequency):
    """Return the phase of eq. 4.10 in degrees, continuous over frequency.

    Each term's phase lies between -90 and 0 deg, because the amplifier has
    one pole and Z_out is made of resistors and capacitors, so their sum
    never wraps.
    """
    return math.degrees(cmath.phase(amplifier_gain(parameters, frequency))
                        + cmath.phase(output_impedance(parameters, frequency)))


def dc_gain(parameters):
    """Return the DC loop gain of eq. 4.22, (R2 / (R1 + R2)) (gm_amp r_out_amp) (gm_pass R_out)."""
    return (parameters.beta * parameters.gm_amp * parameters.r_out_amp * parameters.gm_pass
            * parameters.R_out)


def factored_loop_gain(parameters, frequency):
    """Return eq. 4.22 at one frequency in Hz, which drops C_b beside C_out (eq. 4.18)."""
    s = angular(frequency)
    R_out, R_ESR, C_out = parameters.R_out, parameters.R_ESR, parameters.C_out
    return (dc_gain(parameters) * (1 + s * R_ESR * C_out)
            / ((1 + s * parameters.r_out_amp * parameters.C_pass)
               * (1 + s * R_out * R_ESR / (R_out + R_ESR) * parameters.C_b)
               * (1 + s * (R_out + R_ESR) * C_out)))


def poles_and_zero(parameters):
    """Return p1, z1, p2 and p3 of eq. 4.23 to 4.26 in Hz, by name.

    An R_ESR or C_b of 0 puts z1 or p3 at infinity, which is returned as
    math.inf.
    """
    def frequency(time_constant):
        return 1 / (2 * math.pi * time_constant) if time_constant > 0 else math.inf

    return {"p1": frequency(parameters.r_out_pass * parameters.C_out),
            "z1": frequency(parameters.R_ESR * parameters.C_out),
            "p2": frequency(parameters.r_out_amp * parameters.C_pass),
            "p3": frequency(parameters.R_ESR * parameters.C_b)}


@dataclass
class Margins:
    """Margins of a loop gain, found numerically"""

    unity_gain_hz: float
    phase_margin_deg: float
    loop_gain_db: float
    crossings: int


def margins(parameters):
    """Return the last downward 0 dB crossing of eq. 4.10 and the least phase margin over its downward crossings."""
    count = round(math.log10(LAST_HZ / FIRST_HZ) * POINTS_PER_DECADE) + 1
    frequencies = [FIRST_HZ * 10 ** (index / POINTS_PER_DECADE) for index in range(count)]
    magnitudes = [abs(loop_gain(parameters, frequency)) for frequency in frequencies]
    crossings = []
    for index in range(count - 1):
        if magnitudes[index] >= 1 > magnitudes[index + 1]:
            low, high = math.log10(frequencies[index]), math.log10(frequencies[index + 1])

            # Bisect in log frequency, a fixed count of steps
            for _ in range(60):
                middle = (low + high) / 2
                if abs(loop_gain(parameters, 10 ** middle)) >= 1:
                    low = middle
                else:
                    high = middle
            frequency = 10 ** ((low + high) / 2)
            crossings.append((frequency, 180 + phase_deg(parameters, frequency)))
    gain_db = 20 * math.log10(dc_gain(parameters))
    if not crossings:
        raise ValueError(f"eq. 4.10 never falls through 0 dB between {FIRST_HZ:g} and {LAST_HZ:g} Hz, "
                         f"from a DC gain of {gain_db:.1f} dB")
    if magnitudes[-1] >= 1:
        raise ValueError(f"eq. 4.10 is still {20 * math.log10(magnitudes[-1]):.1f} dB at {LAST_HZ:g} Hz")
    return Margins(crossings[-1][0], min(margin for _, margin in crossings), gain_db, len(crossings))


# Comparison with the probe

def within_factor(ratio, factor=FACTOR):
    """Return whether a ratio of unity-gain frequencies lies within the factor either way."""
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"the ratio is {ratio!r}, but it must be a finite number above 0")
    return 1 / factor <= ratio <= factor


def worst_ratio(ratios):
    """Return the ratio that lies furthest from 1 on a log scale, the first of equals."""
    checked_ratios = list(ratios)
    if not checked_ratios:
        raise ValueError("there is no ratio to judge")
    for ratio in checked_ratios:
        within_factor(ratio)
    return max(checked_ratios, key=lambda ratio: abs(math.log(ratio)))


# Mapping of the loop as built onto eq. 4.10

def positive(loop, name):
    """Fail unless a figure of poles.py's Loop that the mapping divides by is a finite number above 0."""
    value = getattr(loop, name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"the loop's {name} is {value!r}, but it must be a finite number above 0")


def sense_to_gate(loop):
    """Return the current into G per volt at VSENSE at DC, with G held, in poles.py's model of the loop.

    The outer loop's gain from VSENSE to V1 is beta gm1/2 (1 + gm4 / g_Y)
    over V1's conductance, and xmc turns VSENSE and V1 into current at Q,
    which the cascodes pass to G in the ratio of their transfer to Q's
    conductance.
    """
    for name in ("beta", "diode_conductance", "first_conductance", "fold_conductance"):
        positive(loop, name)
    outer = (loop.beta * loop.pair_transconductance * (1 + loop.mirror_transconductance / loop.diode_conductance)
             / loop.first_conductance)
    into_fold = loop.control_transconductance * (1 + outer) + loop.control_conductance
    return loop.cascode_transfer / loop.fold_conductance * into_fold


def mapped_parameters(loop):
    """Return the Parameters of eq. 4.10 that describe one load's loop as built, from poles.py's Loop.

    Each parameter is mapped from the same operating point as follows.

    R1 and R2 split the ladder's resistance, 1 / sense_conductance, in the
    tap's ratio beta, so R2 / (R1 + R2) is beta. The ladder's and the pass
    devices' conductances include the 10 Tohm shunt that .option rshunt
    puts at every node, less than 1e-7 of each.

    gm_amp r_out_amp is the amplifier from the tap FB to G. The as-built
    amplifier takes VSENSE at two inputs, the ladder's top for the outer
    loop (pair, mirror, V1, xmc's gate) and xmc's source for the local loop,
    so its DC gain from VSENSE to G, both paths together, is divided by
    beta to refer it to FB. r_out_amp is G's resistance, 1 / gate_conductance,
    and gm_amp is the current into G per volt at VSENSE over beta.

    C_pass is G's capacitance with VOUT held (the pass devices' gates and
    the drains of xsrc and xcas2), plus Cm, whose far end VSENSE the break
    holds, plus the Miller part of the pass devices' Cgd, gm_pass R_out
    Cgd, because VOUT swings by gm_pass R_out against G below the output's
    pole.

    gm_pass and r_out_pass are the pass devices' gm and 1 / gds. R_load is
    None because the testbench's load sinks a fixed current. C_out is all of
    VOUT's capacitance, xco and the pass devices' drains. C_b and R_ESR are
    0, because the MIM capacitors carry no series resistor, and without one
    a bypass capacitor only adds to C_out.

    Eq. 4.10 has one amplifier pole and no zero but the ESR's, so it cannot
    hold the outer loop's pole at V1 and the zero where the local path takes
    over, the zero of Cs and Cm, which sets the crossover's phase, or the
    poles at Q, VBC, Y and FB. Nor can it hold the load that xmc's source,
    driven by the outer loop, puts on VSENSE, which the probe reads and which
    holds the as-built DC loop gain far below eq. 4.22's.
    """
    for name in ("sense_conductance", "output_conductance", "gate_conductance"):
        positive(loop, name)
    ladder = 1 / loop.sense_conductance
    r_out_pass = 1 / loop.output_conductance
    r_out_amp = 1 / loop.gate_conductance
    R_out = parallel(r_out_pass, ladder)
    return Parameters(
        R1=(1 - loop.beta) * ladder,
        R2=loop.beta * ladder,
        gm_amp=sense_to_gate(loop) / loop.beta,
        r_out_amp=r_out_amp,
        C_pass=(loop.gate_capacitance + loop.miller_capacitance
                + loop.gate_to_drain * loop.pass_transconductance * R_out),
        gm_pass=loop.pass_transconductance,
        r_out_pass=r_out_pass,
        C_out=loop.output_capacitance,
        C_b=0.0,
        R_ESR=0.0,
        R_load=None,
    )


@dataclass
class Comparison:
    """Both models and the probe at one load"""

    load: str
    loop: poles.Loop
    as_built: poles.Prediction
    parameters: Parameters
    dissertation: Margins
    probe: object

    @property
    def as_built_ratio(self):
        return self.as_built.unity_gain_hz / self.probe.unity_gain_hz

    @property
    def dissertation_ratio(self):
        return self.dissertation.unity_gain_hz / self.probe.unity_gain_hz


def compare(folder, netlist=NETLIST):
    """Run poles.py's study and return both models and the probe at each load.

    The operating point, the model as built and the probe all come from
    poles.study, so this study follows any change of the circuit that
    poles.py accepts.
    """
    results = poles.study(Path(folder).resolve(), netlist)
    comparisons = []
    for result in results:
        print(f"openloop: eq. 4.10 mapped from the operating point at load {result.load}", flush=True)
        try:
            parameters = mapped_parameters(result.loop)
            dissertation = margins(parameters)
        except ValueError as error:
            raise poles.StudyError(f"load {result.load}: {error}") from None
        comparisons.append(Comparison(result.load, result.loop, result.prediction, parameters, dissertation,
                                      result.probe))
    return comparisons


# Report

def farads(value):
    return f"{value * 1e12:.3g} pF"


def ohms(value):
    for scale, unit in ((1e6, "Mohm"), (1e3, "kohm")):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} ohm"


def siemens(value):
    return f"{value * 1e3:.3g} mS" if value >= 1e-3 else f"{value * 1e6:.3g} uS"


def decibels(value):
    return f"{20 * math.log10(value):.1f} dB"


def frequency_text(value):
    return "infinite" if math.isinf(value) else poles.hertz(value)


def comparison_table(comparisons):
    """Return the unity-gain frequencies and phase margins at each load as a reStructuredText list-table."""
    rows = []
    for item in comparisons:
        rows.append([poles.load_label(item.load),
                     poles.hertz(item.probe.unity_gain_hz), f"{item.probe.phase_margin_deg:.1f} deg",
                     poles.hertz(item.as_built.unity_gain_hz), f"{item.as_built_ratio:.2f}",
                     f"{item.as_built.phase_margin_deg:.1f} deg",
                     poles.hertz(item.dissertation.unity_gain_hz), f"{item.dissertation_ratio:.2f}",
                     f"{item.dissertation.phase_margin_deg:.1f} deg"])
    return poles.list_table(f"Unity-gain frequency and phase margin at VIN {poles.VIN} V, tt, 27 C",
                            ["Load", "Probe UGF", "Probe PM", "As-built UGF", "Ratio", "As-built PM",
                             "Eq. 4.10 UGF", "Ratio", "Eq. 4.10 PM"], rows)


def parameter_table(comparisons):
    """Return the mapped parameters of eq. 4.10 and what they give at each load."""
    def miller(item):
        return item.loop.gate_to_drain * item.parameters.gm_pass * item.parameters.R_out

    quantities = [
        ("beta = R2 / (R1 + R2)", lambda item: f"{item.parameters.beta:.4f}"),
        ("R1 + R2", lambda item: ohms(item.parameters.R1 + item.parameters.R2)),
        ("gm_amp", lambda item: siemens(item.parameters.gm_amp)),
        ("r_out_amp", lambda item: ohms(item.parameters.r_out_amp)),
        ("beta gm_amp r_out_amp, VSENSE to G", lambda item: decibels(item.parameters.beta * item.parameters.gm_amp
                                                                      * item.parameters.r_out_amp)),
        ("C_pass, and its Miller part", lambda item: f"{farads(item.parameters.C_pass)}, {farads(miller(item))}"),
        ("gm_pass", lambda item: siemens(item.parameters.gm_pass)),
        ("r_out_pass, and R_out", lambda item: f"{ohms(item.parameters.r_out_pass)}, {ohms(item.parameters.R_out)}"),
        ("C_out", lambda item: farads(item.parameters.C_out)),
        ("p1 (eq. 4.23)", lambda item: frequency_text(poles_and_zero(item.parameters)["p1"])),
        ("p2 (eq. 4.25)", lambda item: frequency_text(poles_and_zero(item.parameters)["p2"])),
        ("z1 and p3 (eq. 4.24, 4.26)", lambda item: ", ".join(frequency_text(poles_and_zero(item.parameters)[name])
                                                              for name in ("z1", "p3"))),
        ("DC loop gain, eq. 4.22", lambda item: f"{item.dissertation.loop_gain_db:.1f} dB"),
        ("DC loop gain, as built", lambda item: f"{item.as_built.loop_gain_db:.1f} dB"),
    ]
    rows = [[name, *(text(item) for item in comparisons)] for name, text in quantities]
    return poles.list_table("Parameters of eq. 4.10 mapped from the operating point",
                            ["Parameter", *(poles.load_label(item.load) for item in comparisons)], rows)


def verdict(comparisons):
    """Return one line for each model that says whether it lies within the factor of the probe at every load."""
    lines = []
    for name, ratio in (("the as-built model", lambda item: item.as_built_ratio),
                        ("eq. 4.10", lambda item: item.dissertation_ratio)):
        misses = [poles.load_label(item.load) for item in comparisons if not within_factor(ratio(item))]
        worst = worst_ratio(ratio(item) for item in comparisons)
        where = f"outside a factor of {FACTOR:g} of the probe at {' and '.join(misses)}" if misses \
            else f"within a factor of {FACTOR:g} of the probe at every load"
        lines.append(f"openloop: {name} lies {where}, its worst ratio {worst:.2f}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m giesta.study.openloop",
                                     description="The regulator's loop as built and as eq. 4.10 of the "
                                                 "dissertation, against the loop probe at tt and 27 C")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="the regulator's schematic netlist")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="folder for the decks and their output")
    options = parser.parse_args(arguments)
    started = time.strftime("%Y-%m-%d %H:%M")
    try:
        comparisons = compare(options.folder.resolve(), options.netlist)
        lines = verdict(comparisons)
    except (poles.StudyError, ValueError, OSError) as error:
        print(f"openloop: the study is void: {error}", file=sys.stderr)
        return 1

    # Print the comparison, the mapped parameters and the verdict
    print(f"openloop: run of {started}, netlist {options.netlist.resolve()}, tt, res typ, cap typ, 27 C, "
          f"VIN {poles.VIN} V")
    print()
    print(comparison_table(comparisons))
    print()
    print(parameter_table(comparisons))
    print()
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
