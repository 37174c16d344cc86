"""Post step of the stb testbench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from giesta.sim.stability import VoidRun, label, point_margins  # noqa: E402

# Points of benches/stb.sp in the order that it runs them, each VIN in V,
# load current and capacitor from VOUT to GND as the deck writes them into
# its file names
POINTS = [(vin, load, capacitor) for capacitor in ("0", "100p") for vin in ("2.7", "3.6")
          for load in ("0", "1m", "10m")]


def report(capacitor, margin):
    """Print one point's figures and notes, only the phase margin where the point has an external capacitor."""
    if capacitor == "0":
        print(f"pm_deg = {margin.phase_margin_deg:.6g}")
        if margin.gain_margin_db is not None:
            print(f"gm_db = {margin.gain_margin_db:.6g}")
        print(f"ugf_hz = {margin.unity_gain_hz:.6g}")
        print(f"loop_gain_db = {margin.loop_gain_db:.6g}")
    else:
        print(f"pm_{capacitor}_deg = {margin.phase_margin_deg:.6g}")
    for note in margin.notes:
        print(f"  {note}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        print("stb: SIGNOFF_DIR must name the folder where benches/stb.sp wrote its data", file=sys.stderr)
        return 1

    # Judge each point, and keep on after a void point to name every one
    void = []
    for vin, load, capacitor in POINTS:
        print(label(vin, load, capacitor))
        try:
            margin = point_margins(folder, vin, load, capacitor)
        except VoidRun as error:
            void.append(f"{label(vin, load, capacitor)}: {error}")
            print(f"  void: {error}")
            continue
        report(capacitor, margin)

    # Name every void point, and the count and the first one last, where signoff quotes it
    if void:
        for line in void:
            print(f"stb: {line}", file=sys.stderr)
        print(f"stb: the run is void, because {len(void)} of {len(POINTS)} points are void, first {void[0]}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
