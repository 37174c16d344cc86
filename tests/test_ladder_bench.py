"""Ladder testbench sense and scale"""

import re
from pathlib import Path

import pytest

from giesta import cases

from bench_runner import bench_body, simulate

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
DECK = ROOT / "benches" / "ladder.sp"
DEFAULTS = ROOT / "tests" / "cases" / "primitives.toml"

# rppd at res_typ: sheet resistance in ohm and the model's width offset
# (weff = w + 6 nm), both from the kit's cornerRES.lib and resistors_mod.lib
SHEET = 260.0
WIDTH_OFFSET = 0.006

# Make one unit 1 % longer
PLANT = 0.01


def case():
    return next(found for found in cases.load(DEFAULTS) if found.kind == "ladder")


def netlist(planted=None, drop_last=False):
    """Return the ladder's schematic netlist, with unit planted made longer or the last unit removed."""
    ladder = case()
    path = BUILD / "spice" / f"{ladder.name}.spice"
    assert path.is_file(), f"{path} is missing: run make before the tests"
    text = path.read_text()
    if planted:
        pattern = re.compile(rf"^(XR{planted} T{planted - 1} T{planted} B rppd w=\S+ l=)(\S+)u", re.MULTILINE)
        assert len(pattern.findall(text)) == 1, f"{path.name} has no single line of unit {planted}"
        text = pattern.sub(lambda match: f"{match[1]}{float(match[2]) * (1 + PLANT):g}u", text)
    if drop_last:
        units = ladder.units
        text = text.replace(f" T{units} B\n", " B\n", 1)
        text = re.sub(rf"^XR{units} .*\n", "", text, flags=re.MULTILINE)
    return text


def run(folder, text, root=ROOT):
    """Run the ladder testbench at tt and 27 C on a netlist and return its exit code, output and figures."""
    ladder = case()
    (folder / f"{ladder.name}.spice").write_text(text)

    # Put the bench's body under the kit's models and the cell
    header = [".lib cornerRES.lib res_typ", ".temp 27", f".include {ladder.name}.spice"]
    result = simulate(folder, "ladder testbench at tt, 27 C", header, bench_body(DECK, "$ROOT", str(root)))
    figures = result.figures
    print(f"ladder testbench: exit {result.status}, " + ", ".join(
        f"{name} = {values if len(values) < 4 else f'{len(values)} values, largest {max(values):.6g}'}"
        for name, values in figures.items()))
    return result.failed, result.output, figures


def expected_errors(units, planted, growth):
    """Return the signed error in % of each inner tap when unit planted is growth (a fraction) higher.

    A tap below the unit sees the whole ladder grow, units / (units + growth).
    A tap at or above it also gains the unit's growth, (k + growth) / k.
    """
    errors = []
    for tap in range(1, units):
        share = tap + growth if tap >= planted else tap
        errors.append((share / tap * units / (units + growth) - 1) * 100)
    return errors


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    failed, output, figures = run(tmp_path_factory.mktemp("clean"), netlist())
    assert not failed, output[-2000:]
    return figures


def test_clean_ladder_reads_no_error(clean):
    ladder = case()

    assert len(clean["ratio_err_pct"]) == ladder.units - 1
    assert max(clean["ratio_err_pct"]) < 0.01
    assert abs(clean[f"{ladder.name}_beta_dev_pct"][0]) < 0.01


def test_current_agrees_with_the_body_resistance(clean):
    ladder = case()
    body = SHEET * ladder.l / (ladder.w + WIDTH_OFFSET)
    hand = ladder.vtop_v / (ladder.units * body) * 1e6
    simulated = clean[f"{ladder.name}_current_ua"][0]
    print(f"current: {simulated:.4f} uA simulated, {hand:.4f} uA from the bodies alone")

    # Allow the heads' resistance, which the bodies leave out, to lower it by up to 3 %
    assert 0.97 * hand <= simulated <= hand


@pytest.mark.parametrize("planted", [1, 20, 21, 40])
def test_planted_unit_reads_the_hand_calculation(tmp_path, clean, planted):
    ladder = case()

    # Scale the length's 1 % by the body's share of the unit's resistance
    unit = ladder.vtop_v / (ladder.units * clean[f"{ladder.name}_current_ua"][0] * 1e-6)
    body = SHEET * ladder.l / (ladder.w + WIDTH_OFFSET)
    growth = PLANT * body / unit
    expected = expected_errors(ladder.units, planted, growth)
    middle = expected[ladder.units // 2 - 1]
    print(f"unit {planted} 1 % longer: {growth * 100:.4f} % more resistance, middle tap {middle:+.5f} % by hand")

    failed, output, figures = run(tmp_path, netlist(planted))
    assert not failed, output[-2000:]
    assert figures["ratio_err_pct"] == pytest.approx([abs(value) for value in expected], rel=0.01, abs=1e-3)
    assert figures[f"{ladder.name}_beta_dev_pct"][0] == pytest.approx(middle, rel=0.01, abs=1e-3)
    assert (middle > 0) == (planted <= ladder.units // 2)


def test_deck_fails_on_a_ladder_of_another_count(tmp_path):
    failed, output, figures = run(tmp_path, netlist(drop_last=True))

    assert failed
    assert "ratio_err_pct" not in figures


def test_deck_fails_without_its_parameters(tmp_path):
    failed, output, figures = run(tmp_path, netlist(), root=tmp_path / "missing")

    assert failed
    assert "ratio_err_pct" not in figures
