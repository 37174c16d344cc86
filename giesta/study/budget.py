"""Current into VIN by branch"""

import argparse
import math
import os
import sys
import time
from pathlib import Path

from giesta.sim import ngspice, probes

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "spice" / "ldo.spice"
FOLDER = ROOT / "build" / "study" / "budget"

# Points of the table: corner and temperature. The second is the worst
# corner of row iq over the short form, and VIN 3.6 V its worst VIN.
POINTS = (("tt_rtyp_ctyp", 27), ("ss_rbcs_cbcs", 125))
VIN = 3.6

# Devices whose drain current comes from VIN, by branch, as instance paths
# inside the regulator. The pass device's current feeds the control device,
# the clamp and the divider.
BRANCHES = {
    "bias core": ["xcore.xmp1", "xcore.xmp2", "xcore.xmp3", "xcore.xmp4_1"],
    "first stage (tail)": ["xt0", "xt1"],
    "output stage: PMOS source at G": ["xsrc"],
    "output stage: its bias diode": ["xpbs"],
    "output stage: cascode biases": ["xcbs", "xbs2"],
    "power-up hold": ["xhold", "xhu", "xinvp"],
    "pass device": [f"xpass.xm{row}_{column}" for row in range(2) for column in range(4)],
}

# Devices fed by the pass device, which the table lists under it
FED = {"control device": ["xmc"], "clamp": ["xclamp"]}

# Agreement of the branches' sum with the current out of the supply
AGREEMENT = 0.002


class BudgetError(Exception):
    """A run or output that gives no budget"""


def model(path):
    """Return the ngspice name of the drain current of a PMOS instance path inside xldo."""
    return f"@n.xldo.{path}.nsg13_hv_pmos[ids]"


def names():
    """Return every figure that the deck prints."""
    paths = [path for group in (*BRANCHES.values(), *FED.values()) for path in group]
    return ["supply_a", "vout_v", *(model(path) for path in paths)]


def deck(corner, temperature, netlist, kit_models, vin=VIN, load=0.0):
    """Return the deck that prints each branch's current at one load, from an operating point found cold."""
    lines = [f"* Current into VIN by branch at {corner}, {temperature:g} C, VIN {vin:g} V, load {load:g} A",
             *ngspice.corner_lines(corner, temperature, kit_models), f".include {netlist}",
             f"vsupply vin 0 {vin:g}", "vref vref 0 0.6", "xldo vin 0 vref vout vout ldo", *probes.LOAD_LINES,
             ".control", "set num_threads = 1", "set numdgt = 12", f"alter iload dc = {load:g}", "op",
             "let supply_a = -i(vsupply)", "let vout_v = v(vout)"]
    lines += [f"print {name}" for name in names()]
    return "\n".join([*lines, ".endc", ".end", ""])


def parse(output):
    """Return every printed figure by name, failing on a missing, repeated or garbled one."""
    found = {}
    for line in output.split("\n"):
        try:
            figure = ngspice.printed_figure(line)
        except ngspice.RunError as error:
            raise BudgetError(str(error)) from None
        if figure is None:
            continue
        name, value = figure
        if name in found:
            raise BudgetError(f"{name} is printed twice")
        found[name] = value
    missing = [name for name in names() if name.lower() not in found]
    if missing:
        raise BudgetError(f"{len(missing)} figures are missing, first {missing[0]}")
    return found


def budget(figures, load=0.0):
    """Return the current of each branch and of the devices that the pass device feeds, in A, and the supply's current.

    The load's current is taken out of the pass device's share, so that the
    divider's share holds only the regulator's own loads of VOUT.

    The kit's PSP model reports a PMOS that conducts from source to drain
    with a positive drain current. A device that reads negative conducts
    backwards and fails.
    """
    currents = {}
    for branch, paths in {**BRANCHES, **FED}.items():
        values = [figures[model(path).lower()] for path in paths]
        backwards = [path for path, value in zip(paths, values) if value < 0]
        if backwards:
            raise BudgetError(f"{branch}: {backwards[0]} conducts from drain to source")
        currents[branch] = sum(values)
    currents["divider and other loads of VOUT"] = (currents["pass device"] - currents["control device"]
                                                   - currents["clamp"] - load)
    supply = figures["supply_a"]
    total = sum(currents[branch] for branch in BRANCHES)
    if not math.isclose(total, supply, rel_tol=AGREEMENT):
        raise BudgetError(f"the branches add up to {total * 1e6:.4g} uA, but {supply * 1e6:.4g} uA "
                          f"leave the supply, {abs(total / supply - 1) * 100:.2f} % apart")
    return currents, supply


def run(folder, corner, temperature, netlist=NETLIST, vin=VIN, load=0.0):
    """Run one point and return its budget and VOUT."""
    kit_models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        ngspice.copy_spiceinit(folder)
        text = deck(corner, temperature, Path(netlist).resolve(), kit_models, vin, load)
        output = ngspice.run_deck(folder, f"budget_{corner}_{temperature:g}_{vin:g}_{load:g}.sp", text)
    except ngspice.RunError as error:
        raise BudgetError(str(error)) from None
    figures = parse(output)
    currents, supply = budget(figures, load)
    return currents, supply, figures["vout_v"]


def table(results):
    """Return the budget of each point as a reST table, in uA."""
    order = [*BRANCHES, *FED, "divider and other loads of VOUT"]
    heads = ["branch", *(f"{corner}, {temperature} C" for corner, temperature in results)]
    rows = []
    for branch in order:
        label = f"  of which {branch}" if branch in FED or branch.startswith("divider") else branch
        rows.append([label, *(f"{currents[branch] * 1e6:.1f}" for currents, _ in results.values())])
    rows.append(["total, sum of branches", *(f"{sum(currents[b] for b in BRANCHES) * 1e6:.1f}"
                                             for currents, _ in results.values())])
    rows.append(["current out of the supply", *(f"{supply * 1e6:.1f}" for _, supply in results.values())])
    widths = [max(len(row[column]) for row in [heads, *rows]) for column in range(len(heads))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(head.ljust(width) for head, width in zip(heads, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join([*lines, rule])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m giesta.study.budget",
                                     description="Current into VIN by branch with no load, at VIN 3.6 V")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="the regulator's schematic netlist")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="folder for the decks and their output")
    options = parser.parse_args(arguments)
    started = time.strftime("%Y-%m-%d %H:%M")

    # Run each point
    results = {}
    for corner, temperature in POINTS:
        print(f"budget: {corner} at {temperature} C", file=sys.stderr)
        try:
            currents, supply, _ = run(options.folder.resolve(), corner, temperature, options.netlist)
            results[(corner, temperature)] = (currents, supply)
        except (BudgetError, OSError) as error:
            print(f"budget: the study is void: {error}", file=sys.stderr)
            return 1
    print(f"budget: run of {started}, netlist {options.netlist.resolve()}, VIN {VIN:g} V, no load")
    print()
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
