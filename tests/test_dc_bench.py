"""dc testbench and its post script on a stand-in regulator"""

import os
import re
import shutil
from pathlib import Path

import pytest

from bench_runner import bench_body, run_post_script, simulate
from giesta.sim import ngspice
from giesta.study import regulation

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dc.sp"
SCRIPT = ROOT / "benches" / "post" / "dc.py"

# Stand-in regulator: an amplifier of gain 100 on VREF - VSENSE / 2, plus
# VIN, held 0.25 V below VIN, behind 5 ohm, and 100 kohm from VIN to GND.
# Where the amplifier sets it, VOUT = (100 VREF + VIN - 5 I) / 51.
GAIN = 100.0
RESISTANCE = 5.0
HEADROOM = 0.25
LEAK = 100e3
STAND_IN = [
    ".subckt ldo vin gnd vref vout vsense",
    f"bamp inner gnd v = min({GAIN:g} * (v(vref, gnd) - 0.5 * v(vsense, gnd)) + v(vin, gnd), "
    f"v(vin, gnd) - {HEADROOM:g})",
    f"rout inner vout {RESISTANCE:g}",
    f"rleak vin gnd {LEAK:g}",
    ".ends",
]


def regulated(vin, load):
    """Return VOUT of the stand-in where its amplifier sets it, by hand."""
    return (GAIN * 0.6 + vin - RESISTANCE * load) / (1 + GAIN / 2)


def run(folder, stand_in=STAND_IN):
    """Run the dc testbench on a stand-in, then its post script, and return both results."""
    header = [".param vdd = 3.3", *stand_in]
    result = simulate(folder, "dc testbench on a stand-in", header, bench_body(DECK, "$ROOT", str(ROOT)))
    print(f"dc testbench: exit {result.status}")
    status, output, figures = run_post_script(ROOT, SCRIPT, folder)
    return result, status, output, figures


@pytest.fixture(scope="module")
def stand_in_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("dc")


@pytest.fixture(scope="module")
def stand_in_run(stand_in_folder):
    return run(stand_in_folder)


def test_current_into_vin_by_hand(stand_in_run):
    result, status, output, figures = stand_in_run
    assert not result.failed and status == 0, output

    # The leak and nothing else draws current without load
    assert figures["iq_ua"] == pytest.approx([vin / LEAK * 1e6 for vin in (2.7, 3.3, 3.6)], rel=1e-6)


def test_load_regulation_by_hand(stand_in_run):
    result, status, output, figures = stand_in_run
    assert status == 0, output

    # 5 ohm / 51 at each VIN and load, in mV/mA, mV/A and % of VOUT at 10 uA
    per_ma = RESISTANCE / (1 + GAIN / 2)
    assert figures["load_reg_mv_per_ma"] == pytest.approx([per_ma] * 6, rel=1e-5)
    assert figures["load_reg_mv_per_a"] == pytest.approx([per_ma * 1e3] * 6, rel=1e-5)
    wanted = [(regulated(vin, 10e-6) - regulated(vin, load)) / regulated(vin, 10e-6) * 100
              for vin in (2.7, 3.3, 3.6) for load in (1e-3, 10e-3)]
    assert figures["load_reg_pct"] == pytest.approx(wanted, rel=1e-5)
    assert all(value > 0 for value in figures["load_reg_pct"])


def test_line_regulation_by_hand(stand_in_run):
    result, status, output, figures = stand_in_run
    assert status == 0, output

    # 1 / 51 V/V at every load
    assert figures["line_reg_mv_per_v"] == pytest.approx([1e3 / (1 + GAIN / 2)] * 3, rel=1e-5)


def test_dropout_by_hand(stand_in_run):
    result, status, output, figures = stand_in_run
    assert status == 0, output

    # At 10 mA VOUT = VIN - 0.3 V below the amplifier's range. 0.98 x VOUT at
    # VIN 2.7 V is 1.2038627 V, so VOUT first falls below it at VIN 1.5 V.
    threshold = 0.98 * regulated(2.7, 10e-3)
    assert threshold == pytest.approx(1.2038627, abs=1e-7)
    assert figures["dropout_mv"] == pytest.approx([(HEADROOM + RESISTANCE * 10e-3) * 1e3], rel=1e-6)
    assert re.search(r"VOUT 1\.2 V at VIN 1\.5 V, first below 0\.98 x 1\.22843 V", output), output


def test_worst_of_each_figure_is_named(stand_in_run):
    result, status, output, figures = stand_in_run
    assert status == 0, output

    assert re.search(r"^  worst iq_ua 36 at vin 3\.6 load 0$", output, re.MULTILINE), output
    assert re.search(r"^  worst dropout_mv 300 at load 10m$", output, re.MULTILINE), output


def test_deck_has_no_initial_guess():
    text = DECK.read_text().lower()

    assert not re.search(r"^\s*\.(nodeset|ic)\b", text, re.MULTILINE)


def test_post_script_refuses_a_regulator_that_never_drops_out(tmp_path):
    # A stand-in that ignores VIN holds VOUT to the end of the sweep
    stand_in = [".subckt ldo vin gnd vref vout vsense",
                f"bamp inner gnd v = {GAIN:g} * (v(vref, gnd) - 0.5 * v(vsense, gnd)) + 1.2",
                f"rout inner vout {RESISTANCE:g}", f"rleak vin gnd {LEAK:g}", ".ends"]
    result, status, output, figures = run(tmp_path, stand_in)

    assert not result.failed, result.output[-2000:]
    assert status != 0
    assert "never falls below" in output
    assert "dropout_mv" not in figures


@pytest.mark.parametrize("damage", ["missing", "garbled", "other load", "short sweep", "a point lost",
                                    "another step"])
def test_post_script_refuses_missing_or_garbled_data(tmp_path, stand_in_folder, stand_in_run, damage):
    # Copy a good run's data, then damage one file
    assert stand_in_run[1] == 0, stand_in_run[2]
    copied = sorted(data.name for data in stand_in_folder.glob("dc_*.data"))
    assert copied == ["dc_dropout.data", "dc_vin2.7.data", "dc_vin3.3.data", "dc_vin3.6.data"]
    for data in stand_in_folder.glob("dc_*.data"):
        shutil.copy(data, tmp_path / data.name)
    vin_sweep = tmp_path / "dc_vin3.3.data"
    lines = vin_sweep.read_text().split("\n")
    if damage == "missing":
        vin_sweep.unlink()
    elif damage == "garbled":
        vin_sweep.write_text("\n".join([*lines[:2], lines[2].replace("e-", "x-"), *lines[3:]]))
    elif damage == "other load":
        vin_sweep.write_text("\n".join([*lines[:3], lines[3].replace("1.000000000000000e-03", "2.000000000000000e-03"),
                                        *lines[4:]]))
    elif damage == "short sweep":
        dropout = tmp_path / "dc_dropout.data"
        dropout.write_text("\n".join(dropout.read_text().split("\n")[:60]))
    elif damage == "a point lost":
        dropout = tmp_path / "dc_dropout.data"
        rows = dropout.read_text().split("\n")
        dropout.write_text("\n".join([*rows[:50], *rows[51:]]))
    else:
        # Move one VIN step by 1 mV
        dropout = tmp_path / "dc_dropout.data"
        rows = dropout.read_text().split("\n")
        words = rows[50].split()
        words[1] = f"{float(words[1]) + 1e-3:.15e}"
        dropout.write_text("\n".join([*rows[:50], " ".join(words), *rows[51:]]))

    status, output, figures = run_post_script(ROOT, SCRIPT, tmp_path)
    assert status != 0
    assert "the run is void" in output


def test_stepped_dropout_equals_a_dc_sweep_on_the_schematic(tmp_path):
    """The transient steps of the dropout run read what a dc sweep of VIN reads, at tt and 27 C."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    netlist = ROOT / "build" / "spice" / "ldo.spice"
    assert netlist.is_file(), "make spice writes the regulator's netlist"
    header = [".param vdd = 3.3", *ngspice.corner_lines("tt_rtyp_ctyp", 27, kit), f".include {netlist}"]

    # Run the testbench and its post script
    bench = tmp_path / "bench"
    bench.mkdir()
    result = simulate(bench, "dc testbench on the schematic", header, bench_body(DECK, "$ROOT", str(ROOT)))
    assert not result.failed, result.output[-2000:]
    status, output, figures = run_post_script(ROOT, SCRIPT, bench)
    assert status == 0, output

    # Sweep VIN down from 2.7 V in 5 mV steps in one dc sweep, at 10 mA
    sweep = tmp_path / "sweep"
    sweep.mkdir()
    body = ["vsupply vin 0 2.7", "vref vref 0 0.6", "xldo vin 0 vref vout vout ldo", "iload vout 0 dc 10m",
            ".options reltol=1e-6 vntol=1e-8", ".control", "set numdgt = 15", "set wr_singlescale",
            "dc vsupply 2.7 1.3 -0.005", "wrdata sweep.data v(vout)", ".endc"]
    result = simulate(sweep, "dc sweep of VIN on the schematic", header, body)
    assert not result.failed, result.output[-2000:]
    rows = [line.split() for line in (sweep / "sweep.data").read_text().split("\n") if line.strip()]
    points = [regulation.Point(float(vin), 10e-3, float(vout), 0.0) for vin, vout in rows]
    wanted = regulation.dropout(points)
    print(f"dropout: stepped {figures['dropout_mv'][0]:.4f} mV, dc sweep {wanted.dropout_mv:.4f} mV "
          f"at VIN {wanted.point.vin_v:.3f} V")
    assert figures["dropout_mv"][0] == pytest.approx(wanted.dropout_mv, abs=0.1)
