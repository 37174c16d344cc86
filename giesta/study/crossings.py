"""dc testbench at the corner crossings"""

import argparse
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from giesta.sim import ngspice
from giesta.study import regulation

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "dc.sp"
POST_SCRIPT = "benches/post/dc.py"
NETLIST = ROOT / "build" / "spice" / "ldo.spice"
LIMITS = ROOT / "signoff" / "ldo.limits.toml"
FOLDER = ROOT / "build" / "study" / "crossings"

# Supply of the deck's {vdd}, the corners' vdd. The deck sets each VIN itself.
SUPPLY_V = 3.3

# Points of the run: corner and temperature in C. None of the corners is in
# the short form. Slow MOS and fast MOS each go with resistors and
# capacitors on opposite sides, and the skewed MOS corners with both
# passives at one extreme, each at -40 and 125 C.
POINTS = (
    ("ss_rwcs_cbcs", -40), ("ss_rwcs_cbcs", 125),
    ("ss_rbcs_cwcs", -40), ("ss_rbcs_cwcs", 125),
    ("ff_rwcs_cbcs", -40), ("ff_rwcs_cbcs", 125),
    ("ff_rbcs_cwcs", -40), ("ff_rbcs_cwcs", 125),
    ("sf_rwcs_cwcs", -40), ("sf_rwcs_cwcs", 125),
    ("sf_rbcs_cbcs", -40), ("sf_rbcs_cbcs", 125),
    ("fs_rwcs_cwcs", -40), ("fs_rwcs_cwcs", 125),
    ("fs_rbcs_cbcs", -40), ("fs_rbcs_cbcs", 125),
)

# Figures that the post script prints in one run, and how often
PRINTED = {"iq_ua": 3, "load_reg_mv_per_ma": 6, "line_reg_mv_per_v": 3, "dropout_mv": 1}

# Load sweeps whose VOUT the table shows, by the VIN in each file's name.
# No row judges VOUT from the dc testbench.
SWEEPS = ("2.7", "3.3", "3.6")

# Time allowed for the post script
TIMEOUT_S = 120


class VoidRun(Exception):
    """A run that printed no complete set of figures"""


@dataclass(frozen=True)
class Limit:
    unit: str
    minimum: float | None = None
    maximum: float | None = None

    def words(self):
        """Return the limit as a reader says it."""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g} {self.unit}"
        if self.maximum is not None:
            return f"at most {self.maximum:g} {self.unit}"
        return f"at least {self.minimum:g} {self.unit}"


@dataclass
class Result:
    corner: str
    temperature: float
    figures: dict = field(default_factory=dict)
    vout_v: tuple = ()
    void: str = ""
    seconds: float = 0.0

    @property
    def label(self):
        return f"{self.corner} {self.temperature:g} C"


def read_limits(path=LIMITS, bench="dc"):
    """Return the limit of each figure of one bench that a binding row of a limits file bounds."""
    with open(path, "rb") as file:
        rows = tomllib.load(file).get("spec", [])
    limits = {}
    for row in rows:
        bench_name, _, figure = row["figure"].partition(".")
        if bench_name != bench or row.get("stretch") or ("min" not in row and "max" not in row):
            continue
        limits[figure] = tighter(limits.get(figure), Limit(row.get("unit", ""), row.get("min"), row.get("max")))
    return limits


def tighter(first, second):
    """Return the limit that two rows on one figure set together."""
    if first is None:
        return second
    minimums = [value for value in (first.minimum, second.minimum) if value is not None]
    maximums = [value for value in (first.maximum, second.maximum) if value is not None]
    return Limit(first.unit, max(minimums, default=None), min(maximums, default=None))


def margin(value, limit):
    """Return how far a value lies inside its limit, negative outside."""
    sides = []
    if limit.maximum is not None:
        sides.append(limit.maximum - value)
    if limit.minimum is not None:
        sides.append(value - limit.minimum)
    return min(sides)


def worst(values, limit):
    """Return the (where, value) of a list of them that lies least inside the limit."""
    if not values:
        raise VoidRun("no value to pick the worst from")
    return min(values, key=lambda item: margin(item[1], limit))


def read_figures(output, printed=PRINTED):
    """Return each figure that a post script printed as a list of (where, value).

    Each value takes its place from the last line 'point ...' above it. A
    line that starts with a figure's name but does not read as 'name =
    number', and a figure printed more or less often than the post script
    prints it, void the run.
    """
    figures = {name: [] for name in printed}
    where = "run"
    for line in output.split("\n"):
        if line.startswith("point "):
            where = line[len("point "):].strip()
            continue
        try:
            figure = ngspice.printed_figure(line)
        except ngspice.RunError as error:
            raise VoidRun(str(error)) from None
        if figure is None:
            words = line.replace("=", " = ").split()
            if words and words[0].lower() in printed:
                raise VoidRun(f"the line {line.strip()[:120]!r} does not read as 'name = number'")
            continue
        name, value = figure
        if name in figures:
            figures[name].append((where, value))

    # Count each figure
    for name, count in printed.items():
        if len(figures[name]) != count:
            raise VoidRun(f"{name} is printed {len(figures[name])} times, not {count}")
    return figures


def deck(corner, temperature, netlist, kit_models):
    """Return the dc testbench under a corner's model lines and the regulator's netlist."""
    lines = DECK.read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:] if line.strip().lower() != ".end"]
    header = [f"* {lines[0]} at {corner}, {temperature:g} C", *ngspice.corner_lines(corner, temperature, kit_models),
              f".param vdd={SUPPLY_V:g}", f".include {netlist}", ".control", "set num_threads = 1", ".endc"]
    return "\n".join([*header, *body, ".end", ""])


def vout_range(folder):
    """Return the lowest and highest VOUT of the load sweeps."""
    values = [point.vout_v for vin in SWEEPS for point in regulation.read_sweep(folder / f"dc_vin{vin}.data")]
    return min(values), max(values)


def run_point(corner, temperature, folder, netlist=NETLIST):
    """Run the dc testbench and its post script at one point and return its figures, or why the run is void."""
    result = Result(corner, temperature)
    started = time.monotonic()
    kit_models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

    try:
        # Empty the run's folder, so that no data file of an earlier run is read
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)

        # Run the deck
        ngspice.copy_spiceinit(folder)
        ngspice.run_deck(folder, "run.sp", deck(corner, temperature, Path(netlist).resolve(), kit_models))

        # Run the post script as signoff does, with the system python3 from the project's root
        post = subprocess.run(["python3", POST_SCRIPT], cwd=ROOT, capture_output=True, text=True,
                              timeout=TIMEOUT_S, env={**os.environ, "SIGNOFF_DIR": str(folder.resolve())})
        (folder / "post.log").write_text(post.stdout + post.stderr)
        if post.returncode != 0:
            tail = (post.stderr or post.stdout).strip().split("\n")[-1]
            raise VoidRun(f"the post script exited with {post.returncode}: {tail}")
        result.figures = read_figures(post.stdout)
        result.vout_v = vout_range(folder)
    except (VoidRun, ngspice.RunError, regulation.SweepError, subprocess.TimeoutExpired, OSError) as error:
        result.void = str(error).strip().replace("\n", " | ")
    result.seconds = time.monotonic() - started
    return result


def misses(result, limits):
    """Return the figures of a run that lie outside their limits."""
    return [name for name, limit in limits.items()
            if any(margin(value, limit) < 0 for _, value in result.figures.get(name, []))]


def table(results, limits):
    """Return the worst of each figure at each point, and where it lies over all points."""
    names = list(limits)
    heads = ["point", *(f"{name} ({limits[name].unit})" for name in names), "VOUT (V)", "seconds", "verdict"]
    rows = []
    for result in results:
        if result.void:
            rows.append([result.label, *(["-"] * len(names)), "-", f"{result.seconds:.1f}", "void"])
            continue
        cells = [f"{worst(result.figures[name], limits[name])[1]:.6g}" for name in names]
        missed = misses(result, limits)
        verdict = f"missed {', '.join(missed)}" if missed else "met"
        rows.append([result.label, *cells, f"{result.vout_v[0]:.5f} to {result.vout_v[1]:.5f}",
                     f"{result.seconds:.1f}", verdict])
    widths = [max(len(row[column]) for row in [heads, *rows]) for column in range(len(heads))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(head.ljust(width) for head, width in zip(heads, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)

    # Name the worst point of each figure over the runs that gave figures
    ran = [result for result in results if not result.void]
    if ran:
        lines.append("")
    for name in names if ran else []:
        candidates = [(f"{result.label}, {where}", value) for result in ran for where, value in result.figures[name]]
        where, value = worst(candidates, limits[name])
        lines.append(f"worst {name} {value:.6g} {limits[name].unit} at {where} (limit {limits[name].words()})")
    return "\n".join(lines)


def status(results, limits):
    """Return 2 if a run is void, 1 if a point misses a limit, and 0 if every point meets every limit."""
    if any(result.void for result in results):
        return 2
    if any(misses(result, limits) for result in results):
        return 1
    return 0


def main(arguments=None, points=POINTS):
    parser = argparse.ArgumentParser(prog="python -m giesta.study.crossings",
                                     description="The regulator's dc testbench at the corner crossings")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="the regulator's schematic netlist")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="folder of the points' run folders")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="runs at a time, one ngspice thread each")
    options = parser.parse_args(arguments)
    limits = read_limits()
    missing = [name for name in limits if name not in PRINTED]
    if missing:
        print(f"crossings: the dc post script prints no {missing[0]}, which {LIMITS.name} bounds", file=sys.stderr)
        return 2
    if not options.netlist.is_file():
        print(f"crossings: {options.netlist} is missing; make spice writes it", file=sys.stderr)
        return 2
    started = time.strftime("%Y-%m-%d %H:%M")
    began = time.monotonic()

    # Run the points, each in its own folder
    print(f"crossings: {len(points)} points, {options.jobs} at a time", file=sys.stderr)
    found = {}
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        runs = {pool.submit(run_point, corner, temperature,
                            options.folder.resolve() / f"{corner}_temp_{temperature:g}", options.netlist): index
                for index, (corner, temperature) in enumerate(points)}
        for done in as_completed(runs):
            result = done.result()
            found[runs[done]] = result
            verdict = f"void, {result.void}" if result.void else "ran"
            print(f"crossings: {result.label} {verdict} in {result.seconds:.1f} s", file=sys.stderr)
    results = [found[index] for index in range(len(points))]

    # Print the table and the verdict
    print(f"crossings: run of {started}, netlist {options.netlist.resolve()}, "
          f"{time.monotonic() - began:.0f} s on {options.jobs} cores")
    print()
    print(table(results, limits))
    for result in results:
        if result.void:
            print(f"void {result.label}: {result.void}")
    code = status(results, limits)
    void = sum(1 for result in results if result.void)
    missed = sum(1 for result in results if not result.void and misses(result, limits))
    print()
    print(f"crossings: {len(results)} points, {void} void, {missed} missed a limit, exit {code}")
    return code


if __name__ == "__main__":
    sys.exit(main())
