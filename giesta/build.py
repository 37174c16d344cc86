"""View builder"""
import argparse
import pathlib
import sys

from giesta import cases
from giesta.export import lg2json, netlist, symbol
from giesta.export.netlist import MATCHED_KINDS
from giesta.primitives import cap_array, dummy_row, guard_ring, ladder, mirror, pair, pass_array
from giesta.tech.probe import ProbeTable
from giesta.tech.templates import load


def generate(case, templates, table):
    """Return the Primitive of one case."""
    if case.kind == "guard_ring":
        return guard_ring.build(case.name, case.tap, case.inner_width, case.inner_height, templates, table)
    if case.kind == "dummy_row":
        return dummy_row.build(case.name, case.device, case.w, case.l, case.fingers, templates, table)
    if case.kind == "mirror":
        return mirror.build(case.name, case.device, case.w, case.l, case.fingers, case.multiplier, case.ratio,
                            case.dummies, case.guard_ring, templates, table)
    if case.kind == "pair":
        return pair.build(case.name, case.device, case.w, case.l, case.fingers, case.multiplier, case.dummies,
                          case.guard_ring, templates, table)
    if case.kind == "pass_array":
        return pass_array.build(case.name, case.w, case.l, case.fingers, case.columns, case.rows, case.guard_ring,
                                templates, table)
    if case.kind == "ladder":
        return ladder.build(case.name, case.device, case.w, case.l, case.units, case.dummies, case.guard_ring,
                            templates, table)
    if case.kind == "cap_array":
        return cap_array.build(case.name, case.w, case.l, case.columns, case.rows, case.dummy_ring, templates, table)
    raise ValueError(f"no generator for primitive {case.kind}")


def bench_parameters(found):
    """Return the .param lines that the testbenches take from the case files."""
    lines = ["* Testbench parameters: written by giesta.build from the case files; do not edit"]
    for path, case in found:
        if case.kind == "mirror":
            lines.append(f".param {case.name}_iin = {case.iin_ua:g}u")
            lines.append(f".param {case.name}_ratio = {case.ratio[0]}")
            for index, ratio in enumerate(case.ratio[1:], start=2):
                lines.append(f".param {case.name}_ratio{index} = {ratio}")
        if case.kind == "pair":
            lines.append(f".param {case.name}_id = {case.id_ua:g}u")
            lines.append(f".param {case.name}_vcm = {case.vcm_v:g}")
        if case.kind == "pass_array":
            fingers = case.fingers * case.columns * case.rows
            lines.append(f".param {case.name}_w = {round(case.w * 1000) * fingers / 1000:g}u")
            lines.append(f".param {case.name}_l = {case.l:g}u")
            lines.append(f".param {case.name}_ng = {fingers}")
        if case.kind == "ladder":
            lines.append(f".param {case.name}_vtop = {case.vtop_v:g}")
            lines.append(f".param {case.name}_units = {case.units}")
        if case.kind == "cap_array":
            lines.append(f".param {case.name}_units = {case.columns * case.rows}")
            lines.append(f".param {case.name}_w = {case.w:g}u")
            lines.append(f".param {case.name}_l = {case.l:g}u")
    return "\n".join(lines) + "\n"


def fallback_report(primitives):
    """Return the report of every shape drawn outside laygo2."""
    lines = ["Shapes drawn outside laygo2", "===========================", "",
             "Written by giesta.build from the laygo2 exports; assemble.py draws these shapes with klayout.db.", ""]
    entries = [(cell.name, shape) for primitive in primitives for cell in primitive.hierarchy()
               for shape in cell.fallback]
    if entries:
        for name, shape in entries:
            lines.append(f"- {name}: {shape['layer']} {shape['box']}: {shape['reason']}")
    else:
        names = ", ".join(primitive.name for primitive in primitives)
        lines.append(f"There is none. In {names} and their subcells every device is a kit PCell, and every wire, "
                     "via, well, tap bar and port comes from the laygo2 Design.")
    return "\n".join(lines) + "\n"


def holds_matched(primitive):
    """Tell whether a cell is, or holds, a mirror or pair that the layout check must find."""
    return any(cell.kind in MATCHED_KINDS for cell in primitive.hierarchy())


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m giesta.build", description="Build the views of every case.")
    parser.add_argument("files", nargs="+", metavar="CASE.toml")
    parser.add_argument("--out", default="build", help="build folder (default build)")
    options = parser.parse_args(arguments)
    out = pathlib.Path(options.out)

    # Read the cases
    try:
        found = [(path, case) for path in options.files for case in cases.load(path)]
    except cases.CaseError as error:
        print(error, file=sys.stderr)
        return 2

    # Generate every cell before writing anything
    table = ProbeTable(out / "tech" / "probe.json", probe=True)
    templates = load(table)
    primitives = []
    for path, case in found:
        try:
            primitives.append(generate(case, templates, table))
        except ValueError as error:
            print(f'{path}: [[{case.kind}]] case "{case.name}": {error}', file=sys.stderr)
            return 2
        print(f"build: generated {case.kind} {case.name}")

    # Write the views
    for folder in ("lg2", "spice", "sym", "report", "bench"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for primitive in primitives:
        lg2json.write(primitive, out / "lg2" / f"{primitive.name}.json")
        netlist.write(primitive, out / "spice" / f"{primitive.name}.spice")
        symbol.write(primitive, out / "sym" / f"{primitive.name}.sym")
    (out / "report" / "fallback.rst").write_text(fallback_report(primitives))
    (out / "bench" / "params.sp").write_text(bench_parameters(found))
    (out / "cells.list").write_text("".join(f"{primitive.name}\n" for primitive in primitives))
    (out / "check-layout.list").write_text("".join(f"{primitive.name}\n" for primitive in primitives
                                                   if holds_matched(primitive)))
    print(f"build: wrote {len(primitives)} cells to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
