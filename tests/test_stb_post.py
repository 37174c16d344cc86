"""Loop gain post script arithmetic and refusals"""

import cmath
import math
import re
from pathlib import Path

import numpy
import pytest

from benches.post import stb
from bench_runner import run_post_script
from giesta.sim import stability

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "stb.py"

# The deck's sweep, 10 points a decade from 10 Hz to 100 MHz
FREQUENCIES = [10 ** (1 + index / 10) for index in range(71)]


def runs_from_admittance(y11, y12, y21, y22):
    """Return the voltage and current runs that the probe reads on a circuit of port admittances Y.

    Y V = J holds in both runs, with J the currents into the circuit and I
    the probe's current. In the voltage run V(driver) - V(sense) = 1 and
    J = (-I, I). In the current run V(driver) = V(sense) and J = (-I, I + 1).
    """
    voltage_run, current_run = ([], [], []), ([], [], [])
    for a, b, c, d in zip(y11, y12, y21, y22):
        sense = -(a + c) / (a + b + c + d)
        driver = sense + 1
        voltage_run[0].append(driver)
        voltage_run[1].append(sense)
        voltage_run[2].append(-(a * driver + b * sense))
        both = 1 / (a + b + c + d)
        current_run[0].append(both)
        current_run[1].append(both)
        current_run[2].append(-(a + b) * both)
    return voltage_run, current_run


def runs_from_loop_gain(loop_gain):
    """Return probe runs on a bilateral circuit whose return ratio is loop_gain."""
    y11 = [1e-3] * len(loop_gain)
    y22 = [2e-4] * len(loop_gain)
    y21 = [1e-4] * len(loop_gain)
    y12 = [1e-4 + value * (1e-3 + 2e-4 + 2e-4) for value in loop_gain]
    return runs_from_admittance(y11, y12, y21, y22)


def shaped(gains_db, phases_deg):
    """Return T from its gain and phase at each frequency of the sweep."""
    return [10 ** (gain / 20) * cmath.exp(1j * math.radians(phase)) for gain, phase in zip(gains_db, phases_deg)]


def piecewise(points):
    """Return a value at each sample index, linear between (index, value) breakpoints."""
    indices, values = zip(*points)
    return list(numpy.interp(range(len(FREQUENCIES)), indices, values))


def write_point(folder, point, loop_gain, edit=None):
    """Write one point's file as the deck's wrdata would, with an optional edit of its lines."""
    voltage_run, current_run = runs_from_loop_gain(loop_gain)
    names = " ".join(f"{name:<22} {name:<22}" for name in stability.COLUMNS)
    lines = [f" {'frequency':<22} {names}"]
    for index, frequency in enumerate(FREQUENCIES):
        values = [frequency]
        for vector in (*voltage_run, *current_run):
            values += [vector[index].real, vector[index].imag]
        lines.append(" " + " ".join(f"{value: .15e}" for value in values))
    if edit:
        lines = edit(lines)
    (folder / stability.file_name(*point)).write_text("\n".join(lines) + "\n")


def healthy_loop_gain(margin_deg=60.0):
    """Return T with 60 dB at 10 Hz, one crossing at 1 MHz and the given margin there."""
    gains = piecewise([(0, 60), (50, 0), (70, -40)])
    phases = piecewise([(0, 0), (50, margin_deg - 180), (70, -200)])
    return shaped(gains, phases)


def write_all(folder, edits=None):
    """Write the files of every point, with edits of some points' lines."""
    for number, point in enumerate(stb.POINTS):
        edit = (edits or {}).get(point)
        write_point(folder, point, healthy_loop_gain(40.0 + number), edit)


def run_script(folder):
    """Run the post script as signoff does and return its exit code, output and figures."""
    return run_post_script(ROOT, SCRIPT, folder)


def test_return_ratio_equals_middlebrook_on_a_bilateral_circuit():
    generator = numpy.random.default_rng(8)
    y11, y12, y21, y22 = (list(generator.normal(size=20) + 1j * generator.normal(size=20)) for _ in range(4))
    voltage_run, current_run = runs_from_admittance(y11, y12, y21, y22)
    loop_gain = stability.return_ratio(voltage_run, current_run)

    # Check against (Y12 - Y21) / (Y11 + Y22 + 2 Y21) and Middlebrook's form
    for value, a, b, c, d in zip(loop_gain, y11, y12, y21, y22):
        voltage_ratio = (b + d) / (a + c)
        current_ratio = (a + b) / (c + d)
        assert value == pytest.approx((b - c) / (a + d + 2 * c), rel=1e-9)
        assert value == pytest.approx((voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2), rel=1e-9)


def test_margins_of_one_crossing():
    margin = stability.margins(FREQUENCIES, healthy_loop_gain(60.0))

    # The crossing lies on sample 50, 1 MHz, where the phase is -120 deg
    assert margin.phase_margin_deg == pytest.approx(60.0, abs=1e-9)
    assert margin.unity_gain_hz == pytest.approx(1e6, rel=1e-9)
    assert margin.loop_gain_db == pytest.approx(60.0, abs=1e-9)
    assert len(margin.crossings) == 1

    # The phase falls 4 deg a sample after sample 50, so it reaches -180 deg at sample 65, where the gain is -30 dB
    assert margin.gain_margin_db == pytest.approx(30.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(30.0, 60.0), (60.0, 30.0)])
def test_least_margin_of_two_crossings(first, second):
    # Fall through 0 dB at samples 30 and 50, rising back above it between them
    gains = piecewise([(0, 40), (30, 0), (35, -5), (40, 0), (45, 5), (50, 0), (70, -40)])
    phases = piecewise([(0, 0), (30, first - 180), (50, second - 180), (70, -170)])
    margin = stability.margins(FREQUENCIES, shaped(gains, phases))

    assert [crossing.phase_margin_deg for crossing in margin.crossings] == pytest.approx([first, second], abs=1e-9)
    assert margin.phase_margin_deg == pytest.approx(30.0, abs=1e-9)
    assert margin.unity_gain_hz == pytest.approx(1e6, rel=1e-9)
    assert sum("crossing" in note for note in margin.notes) == 2


@pytest.mark.parametrize("least, printed", [(-179.9, False), (-180.1, True)])
def test_gain_margin_only_where_the_phase_reaches_minus_180(least, printed):
    gains = piecewise([(0, 60), (50, 0), (70, -40)])
    phases = piecewise([(0, 0), (50, -120), (70, least)])
    margin = stability.margins(FREQUENCIES, shaped(gains, phases))

    assert (margin.gain_margin_db is not None) == printed
    if printed:
        # The phase passes -180 deg 1/20.1 of a sample before the last, where the gain is -40 dB
        assert margin.gain_margin_db == pytest.approx(40 - 2 * (0.1 / 3.005), abs=1e-6)
    else:
        assert any("no gain margin" in note for note in margin.notes)


def test_positive_feedback_reads_a_negative_margin():
    loop_gain = [-value for value in healthy_loop_gain(60.0)]
    margin = stability.margins(FREQUENCIES, loop_gain)

    assert margin.phase_margin_deg == pytest.approx(-120.0, abs=1e-9)
    assert margin.gain_margin_db == pytest.approx(-60.0, abs=1e-9)
    assert any("positively" in note for note in margin.notes)


@pytest.mark.parametrize("largest", [-0.01, 0.01])
def test_loop_gain_just_below_0_db_is_void_and_just_above_crosses(largest):
    gains = piecewise([(0, largest), (70, -40)])
    loop_gain = shaped(gains, [0.0] * len(FREQUENCIES))

    if largest < 0:
        with pytest.raises(stability.VoidRun, match="never falls through 0 dB"):
            stability.margins(FREQUENCIES, loop_gain)
    else:
        # The gain falls 40.01 / 70 dB a sample, and a sample is 0.1 decade
        assert stability.margins(FREQUENCIES, loop_gain).unity_gain_hz == pytest.approx(10 * 10 ** (0.1 * 0.01 / (40.01 / 70)), rel=1e-9)


@pytest.mark.parametrize("last", [-0.01, 0.01])
def test_loop_gain_that_ends_just_above_0_db_is_void(last):
    gains = piecewise([(0, 40), (30, 0), (40, -10), (70, last)])
    loop_gain = shaped(gains, piecewise([(0, 0), (70, -90)]))

    if last > 0:
        with pytest.raises(stability.VoidRun, match="ends at"):
            stability.margins(FREQUENCIES, loop_gain)
    else:
        assert stability.margins(FREQUENCIES, loop_gain).unity_gain_hz == pytest.approx(1e4, rel=1e-9)


def test_nan_is_void():
    loop_gain = healthy_loop_gain()
    loop_gain[20] = complex(math.nan, 0)

    with pytest.raises(stability.VoidRun, match="NaN"):
        stability.margins(FREQUENCIES, loop_gain)


def test_script_prints_each_point_in_order(tmp_path):
    write_all(tmp_path)
    status, output, figures = run_script(tmp_path)

    assert status == 0
    assert figures["pm_deg"] == pytest.approx([40.0 + number for number in range(6)], abs=1e-6)
    assert figures["pm_100p_deg"] == pytest.approx([46.0 + number for number in range(6)], abs=1e-6)
    assert figures["ugf_hz"] == pytest.approx([1e6] * 6, rel=1e-6)
    assert figures["loop_gain_db"] == pytest.approx([60.0] * 6, abs=1e-6)
    assert len(figures["gm_db"]) == 6
    assert set(figures) == {"pm_deg", "gm_db", "ugf_hz", "loop_gain_db", "pm_100p_deg"}

    # Check that a label stands before each point's figures
    labels = re.findall(r"^point vin (\S+) load (\S+) cap (\S+)$", output, re.MULTILINE)
    assert labels == stb.POINTS
    blocks = re.split(r"^point .*$", output, flags=re.MULTILINE)[1:]
    assert all(re.search(r"^pm_(100p_)?deg = ", block, re.MULTILINE) for block in blocks)


def drop_rows(lines):
    return lines[:40]


def garble(lines):
    return [*lines[:30], lines[30].replace("e+", "x+", 1), *lines[31:]]


def put_nan(lines):
    words = lines[30].split()
    words[3] = "nan"
    return [*lines[:30], " ".join(words), *lines[31:]]


def cut_column(lines):
    return [*lines[:30], lines[30].rsplit(maxsplit=1)[0], *lines[31:]]


def rename_column(lines):
    return [lines[0].replace("current_run_probe", "current_run_sense"), *lines[1:]]


@pytest.mark.parametrize("edit, message", [(drop_rows, "the sweep has 39 points"),
                                           (garble, "not a number"),
                                           (put_nan, "NaN"),
                                           (cut_column, "12 numbers, not 13"),
                                           (rename_column, "has the header")])
def test_script_refuses_a_garbled_file(tmp_path, edit, message):
    point = stb.POINTS[4]
    write_all(tmp_path, {point: edit})
    status, output, figures = run_script(tmp_path)

    assert status != 0
    assert f"stb: {stability.label(*point)}: " in output
    assert message in output
    assert sum(line.startswith("stb: point") for line in output.split("\n")) == 1


def test_script_refuses_a_missing_file(tmp_path):
    write_all(tmp_path)
    point = stb.POINTS[8]
    (tmp_path / stability.file_name(*point)).unlink()
    status, output, figures = run_script(tmp_path)

    assert status != 0
    assert f"stb: {stability.label(*point)}: " in output
    assert "is missing" in output


def test_script_refuses_a_loop_gain_that_never_crosses(tmp_path):
    write_all(tmp_path)
    point = stb.POINTS[1]
    flat = shaped(piecewise([(0, -3), (70, -40)]), [0.0] * len(FREQUENCIES))
    write_point(tmp_path, point, flat)
    status, output, figures = run_script(tmp_path)

    assert status != 0
    assert f"stb: {stability.label(*point)}: the loop gain never falls through 0 dB" in output


def test_script_refuses_without_its_folder(tmp_path):
    status, output, figures = run_script(tmp_path / "missing")

    assert status != 0
    assert "SIGNOFF_DIR" in output
    assert not figures
