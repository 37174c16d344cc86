"""Start-up testbench against stand-ins known by hand"""

import math
import re
import time
from pathlib import Path

import pytest

from bench_runner import edited_body, simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "startup.sp"

# Ramps and steps of the deck in its order
RAMPS = (1e-6, 10e-6, 100e-6, 1e-3)
FINALS = (2.7, 3.6)
STARTS = (1.1, 1.5)
LABELS = ([f"point ramp {label} vin {final}" for label in ("1u", "10u", "100u", "1m") for final in FINALS]
          + [f"point step from {start} vin {final}" for start in STARTS for final in FINALS]
          + [f"point dip to 1.1 vin {final}" for final in FINALS])

# Steps of VIN take 1 us
STEP_EDGE = 1e-6

# Stand-in regulator: min(VIN, 1.2 V) through an RC of 10 us, plus a bump
# of 0.1 V for each V/us that VIN climbs. The RC makes the start-up time
# differ from ramp to ramp, and the bump puts the peak above the final
# value, by more on a fast ramp than on a slow one. Take the bump from the
# current of 1 nF on VIN, because ngspice's ddt() in a B source carries its
# state from one tran run into the next.
TAU = 10e-6
BUMP = 1e-7
TARGET = 1.2
STAND_IN = [
    ".subckt ldo vin gnd vref vout vsense",
    f"btarget target gnd v = min(v(vin, gnd), {TARGET:g})",
    "rfilter target filtered 1k",
    f"cfilter filtered gnd {TAU / 1e3:g}",
    "cslope vin slope 1n",
    "vslope slope gnd 0",
    f"bout vout gnd v = v(filtered, gnd) + {BUMP / 1e-9:g} * i(vslope)",
    ".ends",
]


def lag(slope, start, level, moment):
    """Return how far the filtered target lies below its level a moment after it stops climbing.

    The target climbs at slope from start to level and then holds, so the
    RC leaves slope tau (1 - exp(-climb / tau)) behind at the end of the
    climb, which then decays with tau.
    """
    climb = (level - start) / slope
    return slope * TAU * (1 - math.exp(-climb / TAU)) * math.exp(-(moment - climb) / TAU)


def ramp_figures(ramp, final):
    """Return the peak and the start-up time in us of a ramp from 0 V, by hand.

    While VIN climbs, VOUT is the filtered target plus the bump, highest at
    the end of the ramp. Afterwards it is the filtered target alone, which
    enters the 2 % band of 1.2 V where the lag falls to 24 mV.
    """
    slope = final / ramp
    peak = max(TARGET - lag(slope, 0.0, TARGET, ramp) + BUMP * slope, TARGET)
    band = 0.02 * TARGET
    climb = TARGET / slope
    entry = climb + TAU * math.log(slope * TAU * (1 - math.exp(-climb / TAU)) / band)

    # Count the end of the ramp too where the bump alone leaves the band
    if BUMP * slope - lag(slope, 0.0, TARGET, ramp) > band:
        entry = max(entry, ramp)
    passing = ramp * 2.7 / final
    return peak, 1e6 * max(entry - passing, 0.0)


def step_peak(start, final):
    """Return the peak of a step of VIN from start to final, by hand.

    The filtered target has settled at min(start, 1.2 V) before the step.
    During the step the bump adds 0.1 V a V/us, and the target climbs to
    1.2 V if it starts below, so the peak lies at the end of the step.
    """
    slope = (final - start) / STEP_EDGE
    if start >= TARGET:
        return TARGET + BUMP * slope
    return TARGET - lag(slope, start, TARGET, STEP_EDGE) + BUMP * slope


def dip_peak(final):
    """Return the peak of the dip from 2.7 V to 1.1 V and the step back to final, by hand.

    The first 10 us ramp to 2.7 V lifts VOUT by 0.1 V a V/us, 0.027 V, but
    the RC has not caught up then, so that part stays below 1.2 V. The dip
    holds 39 us, long enough for the filtered target to come down to 1.1 V
    within 2 mV, so the step back peaks as a step from 1.1 V.
    """
    settled = 1.1 + (TARGET - 1.1) * math.exp(-39e-6 / TAU)
    slope = (final - 1.1) / STEP_EDGE
    climb = (TARGET - settled) / slope
    lagging = slope * TAU * (1 - math.exp(-climb / TAU)) * math.exp(-(STEP_EDGE - climb) / TAU)
    return max(TARGET - lagging + BUMP * slope, TARGET)


def run(folder, stand_in=STAND_IN):
    """Run the start-up testbench on a stand-in and return its result."""
    start = time.monotonic()
    result = simulate(folder, "start-up testbench on a stand-in", stand_in, edited_body(DECK, ROOT))
    print(f"start-up testbench: exit {result.status} in {time.monotonic() - start:.2f} s")
    for name in ("peak_v", "startup_us", "vout_end_v"):
        print(f"  {name} = {result.figures.get(name)}")
    return result


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return run(tmp_path_factory.mktemp("clean"))


def test_points_come_in_the_deck_order(clean):
    assert not clean.failed, clean.output[-2000:]
    found = re.findall(r"^point .*$", clean.output, re.MULTILINE)
    assert found == LABELS


def test_peaks_agree_with_the_hand_calculation(clean):
    assert not clean.failed, clean.output[-2000:]
    expected = ([ramp_figures(ramp, final)[0] for ramp in RAMPS for final in FINALS]
                + [step_peak(start, final) for start in STARTS for final in FINALS]
                + [dip_peak(final) for final in FINALS])
    for label, found, peak in zip(LABELS, clean.figures["peak_v"], expected):
        print(f"{label}: peak {found:.5f} V, by hand {peak:.5f} V")
    assert len(clean.figures["peak_v"]) == len(LABELS)
    assert clean.figures["peak_v"] == pytest.approx(expected, abs=2e-3)


def test_startup_times_agree_with_the_hand_calculation(clean):
    assert not clean.failed, clean.output[-2000:]
    expected = [ramp_figures(ramp, final)[1] for ramp in RAMPS for final in FINALS]
    for label, found, settle in zip(LABELS, clean.figures["startup_us"], expected):
        print(f"{label}: start-up {found:.3f} us, by hand {settle:.3f} us")
    assert len(clean.figures["startup_us"]) == len(RAMPS) * len(FINALS)
    assert clean.figures["startup_us"] == pytest.approx(expected, abs=0.1)

    # Hold the two ramps that settle after VIN passes 2.7 V apart from zero
    assert min(clean.figures["startup_us"][:4]) > 1.0


def test_every_run_ends_at_the_final_value(clean):
    assert not clean.failed, clean.output[-2000:]
    assert clean.figures["vout_end_v"] == pytest.approx([TARGET] * len(LABELS), abs=1e-3)


def test_no_figure_is_negative(clean):
    assert not clean.failed, clean.output[-2000:]
    assert not re.search(r"^\w+ = -", clean.output, re.MULTILINE)


def test_a_regulator_that_never_comes_up_voids_the_run(tmp_path):
    dead = [line.replace(f"min(v(vin, gnd), {TARGET:g})", "min(v(vin, gnd), 1.0)") for line in STAND_IN]
    assert dead != STAND_IN
    result = run(tmp_path, dead)
    assert result.failed


def test_a_step_that_ends_outside_the_window_voids_the_run(tmp_path):
    # Lift VOUT by 30 mV once VIN is past 3 V, which only the steps to 3.6 V
    # reach at their end, and which the ramps' check of 1.176 V cannot see
    lifted = [line.replace("+ 100 * i(vslope)", "+ 0.03 * (v(vin, gnd) > 3.0) + 100 * i(vslope)") for line in STAND_IN]
    assert lifted != STAND_IN
    result = run(tmp_path, lifted)
    assert result.failed
    assert "outside 1.176 to 1.224 V" in result.output
