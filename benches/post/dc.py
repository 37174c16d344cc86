"""Post step of the dc testbench"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from giesta.study import regulation  # noqa: E402
from giesta.study.regulation import SweepError  # noqa: E402

# Sweeps of benches/dc.sp: VIN as the deck writes it into its file names,
# and the loads of each VIN's sweep in A with their labels
VINS = ("2.7", "3.3", "3.6")
LOADS = {"0": 0.0, "10u": 10e-6, "1m": 1e-3, "10m": 10e-3}

# Light load of the load regulation, loads that it is taken at, and loads of the line regulation
LIGHT = "10u"
REGULATED = ("1m", "10m")
LINE_LOADS = ("0", "1m", "10m")

# Dropout sweep: load, and VIN at each point, 2.7 V, then 20 steps of 50 mV
# and 90 steps of 5 mV
DROPOUT_LOAD = "10m"
DROPOUT_VINS = [2.7 - 0.05 * step for step in range(21)] + [1.7 - 0.005 * step for step in range(1, 91)]


def same(value, wanted):
    """Return whether a value read back equals the deck's setting."""
    return math.isclose(value, wanted, rel_tol=1e-6, abs_tol=1e-12)


def read_load_sweep(folder, vin):
    """Return the points of one VIN's load sweep by load label, refusing a sweep at other settings."""
    points = regulation.read_sweep(folder / f"dc_vin{vin}.data")
    if len(points) != len(LOADS):
        raise SweepError(f"dc_vin{vin}.data holds {len(points)} points, not {len(LOADS)}")
    for point, (label, load) in zip(points, LOADS.items()):
        if not same(point.vin_v, float(vin)) or not same(point.load_a, load):
            raise SweepError(f"dc_vin{vin}.data has VIN {point.vin_v:g} V and load {point.load_a:g} A "
                             f"where the deck sets {vin} V and {label}")
    return dict(zip(LOADS, points))


def read_dropout_sweep(folder):
    """Return the dropout sweep's points, refusing one at other VIN steps or another load."""
    points = regulation.read_sweep(folder / "dc_dropout.data")
    if len(points) != len(DROPOUT_VINS):
        raise SweepError(f"dc_dropout.data holds {len(points)} points, not {len(DROPOUT_VINS)}")
    for number, (point, vin) in enumerate(zip(points, DROPOUT_VINS), 1):
        if not same(point.vin_v, vin) or not same(point.load_a, LOADS[DROPOUT_LOAD]):
            raise SweepError(f"dc_dropout.data has VIN {point.vin_v:g} V and load {point.load_a:g} A at its "
                             f"point {number}, where the deck sets {vin:g} V and {DROPOUT_LOAD}")
    return points


def report(folder):
    """Print every point's figures and the worst of each."""
    sweeps = {vin: read_load_sweep(folder, vin) for vin in VINS}
    figures = {name: {} for name in ("iq_ua", "load_reg_mv_per_ma", "line_reg_mv_per_v", "dropout_mv")}

    # Current into VIN without load
    for vin in VINS:
        value = regulation.current_ua(sweeps[vin]["0"])
        figures["iq_ua"][f"vin {vin} load 0"] = value
        print(f"point vin {vin} load 0")
        print(f"iq_ua = {value:.6g}")

    # Load regulation against the light load
    for vin in VINS:
        light = sweeps[vin][LIGHT]
        for label in REGULATED:
            point = sweeps[vin][label]
            arguments = (light.vout_v, point.vout_v, light.load_a, point.load_a)
            per_ma = regulation.load_regulation_mv_per_ma(*arguments)
            figures["load_reg_mv_per_ma"][f"vin {vin} load {label}"] = per_ma
            print(f"point vin {vin} load {label} against {LIGHT}")
            print(f"load_reg_mv_per_ma = {per_ma:.6g}")
            print(f"load_reg_mv_per_a = {regulation.load_regulation_mv_per_a(*arguments):.6g}")
            print(f"load_reg_pct = {regulation.load_regulation_pct(light.vout_v, point.vout_v):.6g}")

    # Line regulation between the lowest and highest VIN
    low, high = VINS[0], VINS[-1]
    for label in LINE_LOADS:
        value = regulation.line_regulation_mv_per_v(sweeps[low][label].vin_v, sweeps[low][label].vout_v,
                                                    sweeps[high][label].vin_v, sweeps[high][label].vout_v)
        figures["line_reg_mv_per_v"][f"load {label} vin {low} to {high}"] = value
        print(f"point load {label} vin {low} to {high}")
        print(f"line_reg_mv_per_v = {value:.6g}")

    # Dropout at the heavy load
    found = regulation.dropout(read_dropout_sweep(folder))
    figures["dropout_mv"][f"load {DROPOUT_LOAD}"] = found.dropout_mv
    print(f"point load {DROPOUT_LOAD} vin down from {DROPOUT_VINS[0]:g}")
    print(f"dropout_mv = {found.dropout_mv:.6g}")
    print(f"  VOUT {found.point.vout_v:.6g} V at VIN {found.point.vin_v:.6g} V, first below "
          f"{1 - regulation.DROPOUT_FALL:g} x {found.reference_v:.6g} V")

    # Name the worst point of each figure
    for name, values in figures.items():
        key, value = regulation.worst(values)
        print(f"  worst {name} {value:.6g} at {key}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        print("dc: SIGNOFF_DIR must name the folder where benches/dc.sp wrote its data", file=sys.stderr)
        return 1
    try:
        report(folder)
    except SweepError as error:
        print(f"dc: the run is void, because {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
