"""Capacitor array testbench sense and scale"""

import re
from pathlib import Path

import pytest

from bench_runner import bench_body, kit_ngspice, simulate

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
DECK = ROOT / "benches" / "caparray.sp"
PARAMS = BUILD / "bench" / "params.sp"
CELLS = ("cap_100p", "cap_ring3")

# One unit line of each cell's subcircuit, removed or repeated by a plant
UNIT_LINE = re.compile(r"^XC1 TOP BOT cap_cmim .*$", re.MULTILINE)


def parameters(text=None):
    """Return the testbench parameters as numbers, by name."""
    text = PARAMS.read_text() if text is None else text
    scale = {"u": 1e-6, "": 1.0}
    found = {}
    for name, value, unit in re.findall(r"^\.param (\w+) = ([0-9.eE+-]+)(u?)$", text, re.MULTILINE):
        found[name] = float(value) * scale[unit]
    return found


def netlist(cell, plant=None):
    path = BUILD / "spice" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make before the tests"
    text = path.read_text()
    if plant:
        units = UNIT_LINE.findall(text)
        assert len(units) == 1, f"{cell}.spice has no single line XC1 TOP BOT cap_cmim"
        repeated = f"{units[0]}\nXC0{units[0][3:]}\n"
        text = text.replace(units[0] + "\n", "" if plant == "removed" else repeated)
    return text


def run(folder, planted=None, params=None):
    """Run the testbench at tt, typical capacitance and 27 C on the schematic netlists and return its figures."""
    for cell in CELLS:
        plant = planted[1] if planted and planted[0] == cell else None
        (folder / f"{cell}.spice").write_text(netlist(cell, plant))
    params = params or PARAMS
    assert params.is_file(), f"{params} is missing: run make before the tests"

    # Put the bench's body under the kit's models and the cells
    header = [".lib cornerCAP.lib cap_typ", ".temp 27", ".param vdd = 3.3",
              *(f".include {cell}.spice" for cell in CELLS)]
    body = bench_body(DECK, "$ROOT/build/bench/params.sp", str(params))
    result = simulate(folder, "caparray testbench at typical capacitance, 27 C", header, body)
    read = ", ".join(f"{name} = {values}" for name, values in result.figures.items())
    print(f"caparray testbench, planted {planted}: {read}")
    return result.status, result.output, result.figures


def run_clean(folder, planted=None):
    status, output, figures = run(folder, planted)
    assert status == 0, output[-2000:]
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output[-2000:]
    return figures


# Hand check of one kit unit

def kit_figures():
    """Return the kit's typical MIM area capacitance and its perimeter capacitance.

    The kit's cap_cmim passes w and l to the core model in um as plain
    numbers (l/sf with sf = 1e-6), so CJ reads as F per um2 and CJSW as F per um.
    """
    models = kit_ngspice() / "models"
    corners = (models / "cornerCAP.lib").read_text()
    typical = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL cap_typ\s*$", corners,
                        re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert typical, "cornerCAP.lib has no .LIB cap_typ section"
    area = re.search(r"^\.param cap_carea\s*=\s*([0-9.eE+-]+)\s*$", typical.group(1), re.MULTILINE)
    assert area, "cornerCAP.lib's cap_typ section sets no cap_carea"
    core = re.search(r"^\.model cmim_core C \((.*)\)\s*$", (models / "capacitors_mod.lib").read_text(), re.MULTILINE)
    assert core, "capacitors_mod.lib has no .model cmim_core"
    assert "CJ=cap_carea" in core.group(1).replace(" ", ""), core.group(1)
    perimeter = re.search(r"CJSW=([0-9.eE+-]+)", core.group(1))
    assert perimeter, f"cmim_core sets no CJSW: {core.group(1)}"
    return float(area.group(1)), float(perimeter.group(1))


def test_kit_unit_matches_area_and_perimeter_figures(tmp_path):
    area, perimeter = kit_figures()
    figures = run_clean(tmp_path)
    given = parameters()

    for cell in CELLS:
        width, length = given[f"{cell}_w"] * 1e6, given[f"{cell}_l"] * 1e6
        hand = (area * width * length + perimeter * 2 * (width + length)) * 1e15
        simulated = figures[f"{cell}_unit_ff"][0]
        print(f"{cell} unit {width:g} x {length:g} um: hand {hand:.2f} fF, simulated {simulated:.2f} fF")
        assert simulated == pytest.approx(hand, rel=0.01), cell


def test_hand_check_needs_both_kit_figures(tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    source = kit_ngspice() / "models"
    (models / "cornerCAP.lib").write_text((source / "cornerCAP.lib").read_text().replace("cap_carea", "cap_garbled"))
    (models / "capacitors_mod.lib").write_text((source / "capacitors_mod.lib").read_text())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(AssertionError, match="sets no cap_carea"):
        kit_figures()


# Read the error that a planted unit gives

def test_clean_arrays_read_no_error(tmp_path):
    figures = run_clean(tmp_path)
    given = parameters()

    assert len(figures["c_err_pct"]) == 2
    assert max(figures["c_err_pct"]) < 1e-6
    for cell in CELLS:
        units = given[f"{cell}_units"]
        assert figures[f"{cell}_c_pf"][0] == pytest.approx(units * figures[f"{cell}_unit_ff"][0] / 1000, rel=1e-5)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("plant, sign", [("removed", -1), ("added", 1)])
def test_planted_unit_reads_one_over_n(tmp_path, cell, plant, sign):
    figures = run_clean(tmp_path, (cell, plant))
    units = parameters()[f"{cell}_units"]
    other = CELLS[1 - CELLS.index(cell)]
    expected = 100 / units

    assert figures[f"{cell}_c_dev_pct"][0] == pytest.approx(sign * expected, abs=1e-3)
    assert figures[f"{cell}_c_err_pct"][0] == pytest.approx(expected, abs=1e-3)
    assert abs(figures[f"{other}_c_dev_pct"][0]) < 1e-6
    assert max(figures["c_err_pct"]) == pytest.approx(expected, abs=1e-3)


def test_missing_parameters_void_the_run(tmp_path):
    text = "\n".join(line for line in PARAMS.read_text().splitlines() if not line.startswith(".param cap_"))
    params = tmp_path / "params.sp"
    params.write_text(text + "\n")
    status, output, figures = run(tmp_path, params=params)

    assert status != 0 or re.search(r"error", output, re.IGNORECASE)
    assert "c_err_pct" not in figures
