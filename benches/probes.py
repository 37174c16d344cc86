"""Probe agreement bench of the regulator"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from giesta.sim.ngspice import RunError  # noqa: E402
from giesta.sim.probes import LOADS, VIN, ProbeError, probe  # noqa: E402
from giesta.sim.stability import VoidRun  # noqa: E402


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"probes: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        at_sense, at_gate = probe(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (ProbeError, RunError, VoidRun, OSError) as error:
        print(f"probes: the run is void: {error}", file=sys.stderr)
        return 1

    # Print each load's margins from both probes and their difference
    for load in LOADS:
        sense, gate = at_sense[load], at_gate[load]
        print(f"point vin {VIN} load {load}")
        print(f"sense_pm_deg = {sense.phase_margin_deg:.4g}")
        print(f"gate_pm_deg = {gate.phase_margin_deg:.4g}")
        print(f"sense_ugf_hz = {sense.unity_gain_hz:.5g}")
        print(f"gate_ugf_hz = {gate.unity_gain_hz:.5g}")
        print(f"probe_difference_deg = {abs(sense.phase_margin_deg - gate.phase_margin_deg):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
