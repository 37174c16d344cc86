"""dc testbench at the corner crossings"""

import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from giesta.study import crossings
from giesta.study.crossings import Limit, Result, VoidRun

ROOT = Path(__file__).resolve().parents[1]

# The stated points, written out
STATED = [(corner, temperature)
          for corner in ("ss_rwcs_cbcs", "ss_rbcs_cwcs", "ff_rwcs_cbcs", "ff_rbcs_cwcs",
                         "sf_rwcs_cwcs", "sf_rbcs_cbcs", "fs_rwcs_cwcs", "fs_rbcs_cbcs")
          for temperature in (-40, 125)]

# Figures inside every limit, one value a line as the post script prints them
INSIDE = {"iq_ua": 40.0, "load_reg_mv_per_ma": 0.002, "line_reg_mv_per_v": 0.02, "dropout_mv": 240.0}

# Limits of the binding dc rows of the short form
LIMITS = {"load_reg_mv_per_ma": 0.5, "line_reg_mv_per_v": 5.0, "dropout_mv": 400.0, "iq_ua": 60.0}


def corners(name):
    with open(ROOT / "signoff" / name, "rb") as file:
        return {corner["name"] for corner in tomllib.load(file)["corner"]}


def printed(changes=None):
    """Return a post script's output with each figure at its INSIDE value, and one value of each changed."""
    changes = changes or {}
    lines = []
    for name, count in crossings.PRINTED.items():
        for index in range(count):
            lines += [f"point {name} {index}", f"{name} = {INSIDE[name]:.6g}"]
        if name in changes:
            lines[-1] = f"{name} = {changes[name]}"
    return "\n".join([*lines, "  worst iq_ua 40 at vin 3.6 load 0", ""])


def result(changes=None, void=""):
    """Return a run's result at the first stated point, from printed figures."""
    found = Result(*STATED[0], void=void)
    if not void:
        found.figures = crossings.read_figures(printed(changes))
        found.vout_v = (1.2, 1.2)
    return found


def test_points_are_the_stated_crossings():
    print(f"points: {len(crossings.POINTS)}")
    assert list(crossings.POINTS) == STATED

    # Each point's corner is one of the full set and none of the short form
    full, short = corners("ldo_full.limits.toml"), corners("ldo.limits.toml")
    assert {corner for corner, _ in STATED} <= full
    assert not {corner for corner, _ in STATED} & short


def test_limits_are_read_from_the_short_form():
    limits = crossings.read_limits()

    assert {name: limit.maximum for name, limit in limits.items()} == LIMITS
    assert all(limit.minimum is None for limit in limits.values())
    assert set(limits) <= set(crossings.PRINTED)


def test_two_rows_on_one_figure_take_the_tighter_bounds(tmp_path):
    rows = [("dc.iq_ua", "max = 60"), ("dc.iq_ua", "max = 55\nmin = 1"), ("dc.iq_ua", "stretch = true\nmax = 10"),
            ("vout.vout_v", "max = 1.224")]
    limits = tmp_path / "limits.toml"
    limits.write_text("".join(f'[[spec]]\nfigure = "{figure}"\nunit = "uA"\n{bounds}\n\n' for figure, bounds in rows))

    assert crossings.read_limits(limits) == {"iq_ua": Limit("uA", 1, 55)}


@pytest.mark.parametrize("name", sorted(LIMITS))
@pytest.mark.parametrize("step, missed", [(1e-6, True), (0.0, False), (-1e-6, False)])
def test_a_figure_just_past_its_limit_misses(name, step, missed):
    limits = crossings.read_limits()
    value = LIMITS[name] * (1 + step)
    found = result({name: f"{value:.9g}"})
    print(f"{name} = {value:.9g}: missed {crossings.misses(found, limits)}")

    assert crossings.misses(found, limits) == ([name] if missed else [])


@pytest.mark.parametrize("limit, low, high, wanted", [
    (Limit("uA", maximum=60), 40.0, 41.0, 41.0),
    (Limit("V", minimum=1.176), 1.19, 1.18, 1.18),
    (Limit("V", 1.176, 1.224), 1.19, 1.217, 1.217),
])
def test_worst_is_picked_in_either_order(limit, low, high, wanted):
    values = [("first", low), ("second", high)]

    assert crossings.worst(values, limit)[1] == wanted
    assert crossings.worst(values[::-1], limit)[1] == wanted


@pytest.mark.parametrize("output, says", [
    (printed().replace("dropout_mv = 240\n", ""), "dropout_mv is printed 0 times"),
    (printed().replace("iq_ua = 40\n", "", 1), "iq_ua is printed 2 times"),
    (printed() + "iq_ua = 40\n", "iq_ua is printed 4 times"),
    (printed({"iq_ua": "4o.1"}), "not a number"),
    (printed({"dropout_mv": "nan"}), "dropout_mv is nan"),
    (printed({"line_reg_mv_per_v": "0.02 mV/V"}), "does not read as"),
    (printed().replace("load_reg_mv_per_ma = 0.002", "load_reg_mv_per_ma=0.002", 1), "does not read as"),
])
def test_a_missing_figure_or_garbled_line_voids_the_run(output, says):
    with pytest.raises(VoidRun, match=says):
        crossings.read_figures(output)


@pytest.mark.parametrize("results, code", [
    ([result(), result()], 0),
    ([result(), result({"iq_ua": "60.01"})], 1),
    ([result(), result(void="ngspice failed")], 2),
    ([result({"dropout_mv": "401"}), result(void="ngspice failed")], 2),
])
def test_exit_status(monkeypatch, tmp_path, capsys, results, code):
    # Hand out the results in place of runs
    handed = iter(results)
    monkeypatch.setattr(crossings, "run_point", lambda *arguments: next(handed))
    netlist = tmp_path / "ldo.spice"
    netlist.write_text("* stand-in\n")

    status = crossings.main(["--netlist", str(netlist), "--folder", str(tmp_path), "-j", "1"],
                            points=STATED[:len(results)])
    output = capsys.readouterr().out
    print(output)
    assert status == code
    assert f"exit {code}" in output.split("\n")[-2]


def test_a_run_that_cannot_start_is_void(tmp_path):
    found = crossings.run_point("xx_rtyp_ctyp", 27, tmp_path / "run")
    print(f"void: {found.void}")

    assert found.void and "not a corner" in found.void
    assert not found.figures
    assert crossings.status([found], crossings.read_limits()) == 2


def test_runner_prints_what_signoff_sim_prints(tmp_path):
    """The runner and signoff sim print the same figures at tt and 27 C, from the same data files."""
    netlist = ROOT / "build" / "spice" / "ldo.spice"
    assert netlist.is_file(), "make spice writes the regulator's netlist"
    assert shutil.which("signoff"), "signoff is not on PATH"
    reference = tmp_path / "signoff"
    command = ["signoff", "sim", "signoff/ldo.toml", "dc", "--schematic", "--corner", "tt_rtyp_ctyp",
               "--at", "temp=27", "-j", "1", "--out", str(reference)]

    # Run signoff sim and the runner side by side, one core each
    with ThreadPoolExecutor(max_workers=2) as pool:
        sim = pool.submit(subprocess.run, command, cwd=ROOT, capture_output=True, text=True, timeout=300)
        mine = pool.submit(crossings.run_point, "tt_rtyp_ctyp", 27, tmp_path / "mine", netlist)
    sim, mine = sim.result(), mine.result()
    print(f"signoff sim: exit {sim.returncode}, runner: {mine.seconds:.1f} s {mine.void}")
    assert sim.returncode == 0, (sim.stdout + sim.stderr)[-2000:]
    assert not mine.void, mine.void

    # Compare the post script's output and every data file
    folders = list((reference / "spec" / "dc").iterdir())
    assert len(folders) == 1, folders
    theirs = folders[0]
    assert (tmp_path / "mine" / "post.log").read_text() == (theirs / "post.log").read_text()
    names = sorted(path.name for path in theirs.glob("dc_*.data"))
    assert names == ["dc_dropout.data", "dc_vin2.7.data", "dc_vin3.3.data", "dc_vin3.6.data"]
    for name in names:
        assert (tmp_path / "mine" / name).read_bytes() == (theirs / name).read_bytes(), name
