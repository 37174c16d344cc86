"""Pair testbench sense and scale"""

from pathlib import Path

import pytest

from bench_runner import bench_body, simulate

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
DECK = ROOT / "benches" / "pair.sp"

# A 1 mV source in series with one device's gate, for each cell and device.
# Each puts the device's gate 1 mV above the pair's input pin, so in both
# PMOS and NMOS that pin must sit 1 mV lower for the same drain current.
PLANTS = {
    ("pair_p", "A"): ("XMA OUTP INP ", "VPLANT PLANTED INP 1m\nXMA OUTP PLANTED "),
    ("pair_p", "B"): ("XMB OUTN INN ", "VPLANT PLANTED INN 1m\nXMB OUTN PLANTED "),
    ("pair_n", "A"): ("XMA OUTP INP ", "VPLANT PLANTED INP 1m\nXMA OUTP PLANTED "),
    ("pair_n", "B"): ("XMB OUTN INN ", "VPLANT PLANTED INN 1m\nXMB OUTN PLANTED "),
}


def netlist(cell, planted=None):
    path = BUILD / "spice" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make before the tests"
    text = path.read_text()
    if planted:
        old, new = PLANTS[cell, planted]
        assert text.count(old) == 1, f"{cell}.spice has no single line starting {old!r}"
        text = text.replace(old, new)
    return text


def run(folder, planted=None):
    """Run the pair testbench at tt and 27 C on the schematic netlists and return its figures."""
    for cell in ("pair_p", "pair_n"):
        (folder / f"{cell}.spice").write_text(netlist(cell, planted[1] if planted and planted[0] == cell else None))

    # Put the bench's body under the kit's models and the cells
    header = [".lib cornerMOShv.lib mos_tt", ".temp 27", ".param vdd = 3.3", ".include pair_p.spice",
              ".include pair_n.spice"]
    result = simulate(folder, "pair testbench at tt, 27 C", header, bench_body(DECK, "$ROOT", str(ROOT)))
    assert not result.failed, result.output[-2000:]
    figures = result.figures
    print(f"pair testbench, planted {planted}: " + ", ".join(f"{name} = {values}" for name, values in figures.items()))
    return figures


def test_clean_pair_reads_no_offset(tmp_path):
    figures = run(tmp_path)

    assert len(figures["offset_mv"]) == 2
    assert max(figures["offset_mv"]) < 1e-3
    assert figures["pair_p_cm_error_mv"][0] < 1.0
    assert figures["pair_n_cm_error_mv"][0] < 1.0


@pytest.mark.parametrize("cell, device, sign", [("pair_p", "A", -1), ("pair_p", "B", 1),
                                                ("pair_n", "A", -1), ("pair_n", "B", 1)])
def test_planted_millivolt_reads_with_its_sign(tmp_path, cell, device, sign):
    figures = run(tmp_path, (cell, device))
    other = "pair_n" if cell == "pair_p" else "pair_p"

    assert figures[f"{cell}_offset_signed_mv"][0] == pytest.approx(sign, abs=0.01)
    assert figures[f"{cell}_offset_mv"][0] == pytest.approx(1.0, abs=0.01)
    assert abs(figures[f"{other}_offset_signed_mv"][0]) < 1e-3
    assert max(figures["offset_mv"]) == pytest.approx(1.0, abs=0.01)
