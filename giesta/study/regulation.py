"""Load and line regulation, dropout and current into VIN"""

import math
from dataclasses import dataclass
from pathlib import Path

# Columns that benches/dc.sp writes into each data file, after the sweep index
COLUMNS = ("vin_v", "load_a", "vout_v", "iin_a")

# Fall of VOUT below its value at the sweep's first VIN that marks dropout
DROPOUT_FALL = 0.02


class SweepError(ValueError):
    """A sweep that is missing, garbled or holds no figure."""


@dataclass(frozen=True)
class Point:
    vin_v: float
    load_a: float
    vout_v: float
    iin_a: float


@dataclass(frozen=True)
class Dropout:
    dropout_mv: float
    point: Point
    reference_v: float


def load_regulation_mv_per_ma(vout_light_v, vout_v, load_light_a, load_a):
    """Return abs(VOUT(light) - VOUT(load)) / (load - light) in mV/mA."""
    if not load_a > load_light_a:
        raise SweepError(f"the load {load_a:g} A must be greater than the light load {load_light_a:g} A")
    return abs(vout_light_v - vout_v) * 1e3 / ((load_a - load_light_a) * 1e3)


def load_regulation_mv_per_a(vout_light_v, vout_v, load_light_a, load_a):
    """Return the load regulation in mV/A."""
    return load_regulation_mv_per_ma(vout_light_v, vout_v, load_light_a, load_a) * 1e3


def load_regulation_pct(vout_light_v, vout_v):
    """Return (VOUT(light) - VOUT(load)) / VOUT(light) x 100, Table 6.8's form, positive when VOUT falls."""
    if not vout_light_v > 0:
        raise SweepError(f"VOUT at the light load is {vout_light_v:g} V, so no percentage can be taken")
    return (vout_light_v - vout_v) / vout_light_v * 100


def line_regulation_mv_per_v(vin_low_v, vout_low_v, vin_high_v, vout_high_v):
    """Return abs(VOUT(high VIN) - VOUT(low VIN)) / (high VIN - low VIN) in mV/V."""
    if not vin_high_v > vin_low_v:
        raise SweepError(f"the high VIN {vin_high_v:g} V must be greater than the low VIN {vin_low_v:g} V")
    return abs(vout_high_v - vout_low_v) * 1e3 / (vin_high_v - vin_low_v)


def dropout(sweep, fall=DROPOUT_FALL):
    """Return VIN - VOUT at the first point where VOUT falls below (1 - fall) times its value at the first VIN.

    The sweep must go down in VIN from its first point and hold one load.
    """
    if len(sweep) < 2:
        raise SweepError(f"the dropout sweep holds {len(sweep)} points")
    for before, after in zip(sweep, sweep[1:]):
        if not after.vin_v < before.vin_v:
            raise SweepError(f"the dropout sweep does not go down in VIN: {before.vin_v:g} V then {after.vin_v:g} V")
        if not math.isclose(after.load_a, sweep[0].load_a, rel_tol=1e-6, abs_tol=1e-12):
            raise SweepError(f"the dropout sweep changes its load from {sweep[0].load_a:g} to {after.load_a:g} A")

    # Find the first point below the threshold
    reference = sweep[0].vout_v
    if not reference > 0:
        raise SweepError(f"VOUT at the sweep's first VIN {sweep[0].vin_v:g} V is {reference:g} V")
    threshold = (1 - fall) * reference
    for point in sweep:
        if point.vout_v < threshold:
            return Dropout((point.vin_v - point.vout_v) * 1e3, point, reference)
    raise SweepError(f"VOUT never falls below {threshold:.6g} V down to VIN {sweep[-1].vin_v:g} V, "
                     f"the end of the dropout sweep")


def current_ua(point):
    """Return the current into VIN at a point without load in uA."""
    if point.load_a != 0:
        raise SweepError(f"the current into VIN is taken without load, not at {point.load_a:g} A")
    return point.iin_a * 1e6


def worst(figures):
    """Return the (key, value) of the greatest value in a mapping of figures."""
    if not figures:
        raise SweepError("no figure to pick the worst from")
    for key, value in figures.items():
        if not math.isfinite(value):
            raise SweepError(f"the figure at {key} is {value}")
    return max(figures.items(), key=lambda item: item[1])


def read_sweep(path):
    """Return the points of one data file that benches/dc.sp wrote."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    lines = path.read_text(errors="replace").split("\n")

    # Check the header: the sweep's scale, then the columns
    names = lines[0].split()
    if names[1:] != list(COLUMNS) or len(names) != len(COLUMNS) + 1:
        raise SweepError(f"{path.name} has the header {' '.join(names)[:200]!r}, "
                         f"not the sweep's scale and {' '.join(COLUMNS)!r}")

    # Read each row
    points = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SweepError(f"{path.name} line {number} holds a word that is not a number: "
                             f"{line.strip()[:120]!r}") from None
        if len(values) != len(COLUMNS) + 1:
            raise SweepError(f"{path.name} line {number} has {len(values)} numbers, not {len(COLUMNS) + 1}")
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path.name} line {number} holds NaN or an infinite value")
        points.append(Point(*values[1:]))
    if not points:
        raise SweepError(f"{path.name} holds no point")
    return points
