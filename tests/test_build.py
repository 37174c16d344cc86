"""View builder tests"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from giesta import cases

ROOT = Path(__file__).resolve().parents[1]
DEFAULTS = ROOT / "tests" / "cases" / "primitives.toml"
VIEW_FOLDERS = ("lg2", "spice", "sym", "report", "bench")

# Case files, one table each
GOOD_ROW = """
[[dummy_row]]
name = "row_good"
device = "nmos"
w = 2.0
l = 1.0
fingers = 1
"""

NARROW_MIRROR = """
[[mirror]]
name = "mirror_narrow"
device = "nmos"
w = 0.295
l = 1.0
fingers = 2
multiplier = 1
ratio = [4]
dummies = 1
guard_ring = "ptap"
iin_ua = 10.0
"""

RING_WITHOUT_HEIGHT = """
[[guard_ring]]
name = "ring_a"
tap = "ptap"
inner_width = 8.0
"""

RING_WITH_STRING_WIDTH = """
[[guard_ring]]
name = "ring_a"
tap = "ptap"
inner_width = "8u"
inner_height = 4.0
"""

WIDGET = """
[[widget]]
name = "widget_a"
"""


def build(out, *files):
    command = [sys.executable, "-m", "giesta.build", "--out", str(out), *map(str, files)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)


def written(out):
    """Every file in the view folders and the cell list"""
    files = [path for folder in VIEW_FOLDERS for path in (out / folder).glob("**/*")]
    return files + [path for path in [out / "cells.list", out / "check-layout.list"] if path.exists()]


@pytest.fixture(scope="module")
def default_build(tmp_path_factory):
    """One build of the default case file"""
    out = tmp_path_factory.mktemp("build")
    return out, build(out, DEFAULTS)


# Refuse bad cases without writing

def test_out_of_range_case_exits_2_and_writes_nothing(tmp_path):
    path = tmp_path / "narrow.toml"
    path.write_text(GOOD_ROW + NARROW_MIRROR)
    out = tmp_path / "build"
    result = build(out, path)

    assert result.returncode == 2, result.stderr
    assert "generated dummy_row row_good" in result.stdout
    assert str(path) in result.stderr
    assert 'case "mirror_narrow"' in result.stderr
    assert "w = 0.295 um" in result.stderr and "0.3 to 20 um" in result.stderr
    assert written(out) == []


@pytest.mark.parametrize("text, named, allowed", [
    (RING_WITHOUT_HEIGHT, 'key "inner_height" is missing', "a number in um"),
    (RING_WITH_STRING_WIDTH, 'key "inner_width" must be', "a number in um"),
    (WIDGET, 'unknown primitive "widget"', "[[guard_ring]], [[dummy_row]], [[mirror]], [[pair]], [[pass_array]], [[ladder]] and [[cap_array]]"),
], ids=["missing_key", "wrong_type", "unknown_primitive"])
def test_bad_case_file_exits_2_naming_file_key_and_allowed(tmp_path, text, named, allowed):
    path = tmp_path / "bad.toml"
    path.write_text(text)
    out = tmp_path / "build"
    result = build(out, path)

    assert result.returncode == 2, result.stderr
    assert str(path) in result.stderr
    assert named in result.stderr
    assert allowed in result.stderr
    assert written(out) == []


# Build the default cases

def test_default_build_exits_0(default_build):
    out, result = default_build

    assert result.returncode == 0, result.stderr


def test_default_build_writes_each_cell(default_build):
    out, _ = default_build
    names = [case.name for case in cases.load(DEFAULTS)]

    assert len(names) == 10
    for name in names:
        assert (out / "lg2" / f"{name}.json").is_file(), name
        assert f".subckt {name} " in (out / "spice" / f"{name}.spice").read_text(), name
    assert (out / "cells.list").read_text().split() == names


def test_default_build_writes_bench_parameters_from_cases(default_build):
    out, _ = default_build
    lines = (out / "bench" / "params.sp").read_text().splitlines()
    params = dict(re.fullmatch(r"\.param (\w+) = (\S+)", line).groups() for line in lines if line.startswith(".param"))
    mirrors = [case for case in cases.load(DEFAULTS) if case.kind == "mirror"]

    assert len(mirrors) == 2
    for case in mirrors:
        assert float(params[f"{case.name}_iin"].removesuffix("u")) == case.iin_ua, case.name
        assert int(params[f"{case.name}_ratio"]) == case.ratio[0], case.name


def test_default_build_writes_pair_parameters_from_cases(default_build):
    out, _ = default_build
    lines = (out / "bench" / "params.sp").read_text().splitlines()
    params = dict(re.fullmatch(r"\.param (\w+) = (\S+)", line).groups() for line in lines if line.startswith(".param"))
    pairs = [case for case in cases.load(DEFAULTS) if case.kind == "pair"]

    assert [case.name for case in pairs] == ["pair_p", "pair_n"]
    for case in pairs:
        assert float(params[f"{case.name}_id"].removesuffix("u")) == case.id_ua, case.name
        assert float(params[f"{case.name}_vcm"]) == case.vcm_v, case.name


def test_default_build_lists_the_cells_to_check(default_build):
    out, _ = default_build
    matched = [case.name for case in cases.load(DEFAULTS) if case.kind in ("mirror", "pair")]

    assert (out / "check-layout.list").read_text().split() == matched
    for name in matched:
        assert "* giesta primitive: " in (out / "spice" / f"{name}.spice").read_text(), name


def test_default_build_writes_fallback_report(default_build):
    out, _ = default_build

    assert (out / "report" / "fallback.rst").read_text().strip()
