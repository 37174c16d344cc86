"""Loop gain and its margins from Tian's probe"""

import cmath
import math
from dataclasses import dataclass, field

# Columns of each file that a probe deck writes after the frequency, each a complex vector
COLUMNS = ("voltage_run_driver", "voltage_run_sense", "voltage_run_probe",
           "current_run_driver", "current_run_sense", "current_run_probe")

# Sweep of the probe decks, 10 points a decade
FIRST_HZ = 10.0
LAST_HZ = 100e6
POINTS_PER_DECADE = 10


class VoidRun(Exception):
    """A point whose loop gain cannot be judged"""


@dataclass
class Crossing:
    """One downward 0 dB crossing of the loop gain"""

    frequency_hz: float
    phase_margin_deg: float


@dataclass
class Margins:
    """Figures of one loop gain"""

    phase_margin_deg: float
    unity_gain_hz: float
    loop_gain_db: float
    gain_margin_db: float | None
    crossings: list = field(default_factory=list)
    notes: list = field(default_factory=list)


def file_name(vin, load, capacitor):
    """Return the name of the file that the stb testbench writes for one point."""
    return f"stb_vin{vin}_load{load}_cap{capacitor}.data"


def label(vin, load, capacitor):
    return f"point vin {vin} load {load} cap {capacitor}"


def return_ratio(voltage_run, current_run, injected_current=1.0):
    """Return the loop gain T at each frequency from the two AC runs of Tian's probe.

    The probe is a 0 V source whose positive terminal is on the driver side
    of the break and whose negative terminal is on the sense side, and a
    current source that injects into the sense side. The voltage run sets
    the source's AC value, the current run the current source's
    (injected_current, 1 A in the decks). Each run is a tuple (driver, sense,
    probe) of complex vectors: the node voltages on both sides and the
    current through the 0 V source from the driver side to the sense side,
    which is ngspice's i(vprobe).

    The two runs give the admittance matrix Y of the rest of the circuit at
    the two nodes, with currents into the circuit. Its part that is not
    reciprocal, Y12 - Y21, is the controlled transmission around the loop,
    and the loop closed through the probe loads it with Y11 + Y22 + 2 Y21.
    So T = (Y12 - Y21) / (Y11 + Y22 + 2 Y21), which equals Middlebrook's
    (Tv Ti - 1) / (Tv + Ti + 2). T is positive at low frequency for negative
    feedback.
    """
    vectors = [*voltage_run, *current_run]
    if len({len(vector) for vector in vectors}) != 1:
        raise VoidRun("the two runs' vectors differ in length")
    loop_gain = []
    for driver_1, sense_1, probe_1, driver_2, sense_2, probe_2 in zip(*vectors):
        # Take the currents into the circuit at the driver and sense nodes
        into_driver_1, into_sense_1 = -probe_1, probe_1
        into_driver_2, into_sense_2 = -probe_2, probe_2 + injected_current

        # Solve Y from Y V = J, where the columns of V and J are the runs
        determinant = driver_1 * sense_2 - driver_2 * sense_1
        if determinant == 0:
            raise VoidRun("the two runs' node voltages are not independent")
        y11 = (into_driver_1 * sense_2 - into_driver_2 * sense_1) / determinant
        y12 = (into_driver_2 * driver_1 - into_driver_1 * driver_2) / determinant
        y21 = (into_sense_1 * sense_2 - into_sense_2 * sense_1) / determinant
        y22 = (into_sense_2 * driver_1 - into_sense_1 * driver_2) / determinant

        load = y11 + y22 + 2 * y21
        if load == 0:
            raise VoidRun("the probe's nodes see no admittance")
        loop_gain.append((y12 - y21) / load)
    return loop_gain


def unwrapped_phase(loop_gain):
    """Return the phase of T in degrees, continuous over frequency.

    The first value lies in (-270, 90] deg, so that a loop that feeds back
    positively at low frequency starts near -180 deg and reads a phase
    margin near 0 deg or below.
    """
    phases = []
    for value in loop_gain:
        phase = math.degrees(cmath.phase(value))
        if not phases:
            phases.append(phase - 360 if phase > 90 else phase)
            continue
        step = (phase - phases[-1] + 180) % 360 - 180
        phases.append(phases[-1] + step)
    return phases


def _between(frequencies, first, second, fraction):
    """Return the frequency a fraction of the way from sample first to second, on a log scale."""
    low, high = math.log10(frequencies[first]), math.log10(frequencies[second])
    return 10 ** (low + fraction * (high - low))


def margins(frequencies, loop_gain):
    """Return the margins of a loop gain sampled at rising frequencies.

    Each downward crossing of 0 dB and the gain where the phase first
    reaches -180 deg are interpolated linearly in dB and degrees against
    log frequency. The phase margin is 180 deg plus the phase at a downward
    crossing, the least of them where there are several, and the unity-gain
    frequency is the last downward crossing. The gain margin is None when
    the phase stays above -180 deg over the whole sweep.
    """
    if len(frequencies) != len(loop_gain) or len(frequencies) < 2:
        raise VoidRun("the loop gain has fewer than two frequencies")
    if any(not cmath.isfinite(value) or value == 0 for value in loop_gain):
        raise VoidRun("the loop gain holds a value that is NaN, infinite or 0")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise VoidRun("the frequencies do not rise")
    gains = [20 * math.log10(abs(value)) for value in loop_gain]
    phases = unwrapped_phase(loop_gain)

    # Find every downward crossing of 0 dB
    crossings = []
    for index in range(len(gains) - 1):
        if gains[index] >= 0 > gains[index + 1]:
            fraction = gains[index] / (gains[index] - gains[index + 1])
            phase = phases[index] + fraction * (phases[index + 1] - phases[index])
            crossings.append(Crossing(_between(frequencies, index, index + 1, fraction), 180 + phase))
    if not crossings:
        raise VoidRun(f"the loop gain never falls through 0 dB between {frequencies[0]:.4g} and "
                      f"{frequencies[-1]:.4g} Hz (from {gains[0]:.2f} to {gains[-1]:.2f} dB)")
    if gains[-1] >= 0:
        raise VoidRun(f"the loop gain rises again and ends at {gains[-1]:.2f} dB at {frequencies[-1]:.4g} Hz, "
                      f"so a crossing may lie above the sweep")

    # Read the gain where the phase first reaches -180 deg
    gain_margin, notes = None, []
    reached = next((index for index, phase in enumerate(phases) if phase <= -180), None)
    if reached == 0:
        gain_margin = -gains[0]
        notes.append(f"the phase starts at {phases[0]:.1f} deg, so the loop feeds back positively at "
                     f"{frequencies[0]:.4g} Hz")
    elif reached is not None:
        fraction = (phases[reached - 1] + 180) / (phases[reached - 1] - phases[reached])
        gain_margin = -(gains[reached - 1] + fraction * (gains[reached] - gains[reached - 1]))
    else:
        notes.append(f"no gain margin, because the phase stays above -180 deg up to {frequencies[-1]:.4g} Hz "
                     f"(least {min(phases):.1f} deg)")
    if len(crossings) > 1:
        notes += [f"crossing {number} at {crossing.frequency_hz:.4g} Hz with {crossing.phase_margin_deg:.2f} deg of margin"
                  for number, crossing in enumerate(crossings, 1)]

    return Margins(min(crossing.phase_margin_deg for crossing in crossings), crossings[-1].frequency_hz,
                   gains[0], gain_margin, crossings, notes)


def read_runs(path):
    """Return the frequencies and the two runs' (driver, sense, probe) vectors of one wrdata file."""
    if not path.is_file():
        raise VoidRun(f"{path} is missing")
    lines = path.read_text(errors="replace").split("\n")

    # Check the header, which names each complex vector twice
    names = lines[0].split()
    expected = ["frequency", *(name for name in COLUMNS for _ in range(2))]
    if names != expected:
        raise VoidRun(f"{path.name} has the header {' '.join(names)[:200]!r}, not {' '.join(expected)!r}")

    # Read each row into a frequency and six complex values
    frequencies, columns = [], [[] for _ in COLUMNS]
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise VoidRun(f"{path.name} line {number} holds a word that is not a number: {line.strip()[:120]!r}") from None
        if len(values) != len(expected):
            raise VoidRun(f"{path.name} line {number} has {len(values)} numbers, not {len(expected)}")
        if not all(math.isfinite(value) for value in values):
            raise VoidRun(f"{path.name} line {number} holds NaN or an infinite value")
        frequencies.append(values[0])
        for column, (real, imaginary) in enumerate(zip(values[1::2], values[2::2])):
            columns[column].append(complex(real, imaginary))
    return frequencies, tuple(columns[:3]), tuple(columns[3:])


def check_sweep(frequencies):
    """Refuse a sweep other than the probe decks', because the figures name its ends."""
    expected = round(math.log10(LAST_HZ / FIRST_HZ) * POINTS_PER_DECADE) + 1
    if (len(frequencies) != expected or not math.isclose(frequencies[0], FIRST_HZ, rel_tol=1e-6)
            or not math.isclose(frequencies[-1], LAST_HZ, rel_tol=1e-6)):
        ends = f"{frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz" if frequencies else "no frequencies"
        raise VoidRun(f"the sweep has {len(frequencies)} points from {ends}, not {expected} from "
                      f"{FIRST_HZ:.4g} to {LAST_HZ:.4g} Hz")


def point_margins(folder, vin, load, capacitor):
    """Return the margins of one point in the folder where the stb testbench wrote its files."""
    frequencies, voltage_run, current_run = read_runs(folder / file_name(vin, load, capacitor))
    check_sweep(frequencies)
    return margins(frequencies, return_ratio(voltage_run, current_run))
