"""Regulator loop on the schematic: second probe and capacitor sign"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benches import probes as probes_bench
from bench_runner import simulate
from giesta.sim import ngspice, probes

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "spice" / "ldo.spice"
AGREEMENT_DEG = 5.0

# Give the models at tt and 27 C, shunt every node, start each operating
# point with gmin stepping and allow 300 iterations, as signoff/ldo.toml does
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
HEADER = [f".lib {KIT_MODELS}/cornerMOShv.lib mos_tt", f".lib {KIT_MODELS}/cornerRES.lib res_typ",
          f".lib {KIT_MODELS}/cornerCAP.lib cap_typ", ".temp 27", ".param vdd = 3.3",
          ".option rshunt=1e13 noopiter itl1=300 itl2=300"]


def regulator_netlist_file():
    """Return the regulator's netlist that make writes, or fail when it is missing."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make first")
    return NETLIST


def regulator_netlist():
    return regulator_netlist_file().read_text()


def with_lines(text, added):
    """Return the netlist with lines added at the end of the ldo subcircuit."""
    lines, _, end = probes.ldo_lines(text)
    return "\n".join(lines[:end] + added + lines[end:])


def header_file(folder):
    """Write the model and temperature lines that signoff would give at tt and 27 C, and return the file."""
    path = folder / "header.spice"
    path.write_text("\n".join(HEADER) + "\n")
    return path


def test_gate_broken_netlist_moves_only_the_pass_gate():
    text = "\n".join([".subckt ldo VIN GND VREF VOUT VSENSE", "xmd G V1 GND GND sg13_hv_nmos w=1u l=1u ng=1",
                      "xpass G VIN VOUT VIN pass_ldo", ".ends"])
    broken, driver = probes.gate_broken(text)
    print(broken)
    assert driver == "G"
    assert "xpass GPASS VIN VOUT VIN pass_ldo" in broken
    assert "xmd G V1 GND GND" in broken
    assert "vprobe_gate G GPASS dc 0 ac 0" in broken


@pytest.mark.parametrize("body", ["xpass G VIN VOUT VIN nmos_only",
                                  "xpass G VIN VOUT VIN pass_ldo\nxtwo G VIN VOUT VIN pass_ldo",
                                  "xpass G VIN VOUT\n+ VIN pass_ldo", "xpass G VIN VOUT VIN pass_ldo\n+ w=1u"])
def test_gate_broken_netlist_refuses_an_unclear_pass_device(body):
    text = "\n".join([".subckt ldo VIN GND VREF VOUT VSENSE", body, ".ends"])
    with pytest.raises(probes.ProbeError):
        probes.gate_broken(text)


@pytest.mark.parametrize("text", [".subckt other A B\n.ends", ".subckt ldo VIN GND VREF VOUT VSENSE\nxpass G VIN VOUT VIN pass_ldo"])
def test_netlist_without_a_whole_ldo_subcircuit_fails(text):
    with pytest.raises(probes.ProbeError):
        probes.gate_broken(text)


def test_probes_at_vsense_and_at_the_pass_gate_agree(tmp_path):
    """A path from VOUT that bypasses VSENSE would leave the first probe reading a margin the loop does not have."""
    at_sense, at_gate = probes.probe(tmp_path, header_file(tmp_path), regulator_netlist_file())
    for load in probes.LOADS:
        print(f"load {load}: VSENSE probe {at_sense[load].phase_margin_deg:.2f} deg at "
              f"{at_sense[load].unity_gain_hz:.4g} Hz, gate probe {at_gate[load].phase_margin_deg:.2f} deg at "
              f"{at_gate[load].unity_gain_hz:.4g} Hz")
    for load in probes.LOADS:
        assert at_sense[load].phase_margin_deg >= 45
        assert abs(at_sense[load].phase_margin_deg - at_gate[load].phase_margin_deg) <= AGREEMENT_DEG, load
        assert at_gate[load].unity_gain_hz == pytest.approx(at_sense[load].unity_gain_hz, rel=0.1), load


@pytest.mark.parametrize("node", ["G", "Q"])
def test_probe_that_skips_a_path_from_vout_disagrees(tmp_path, node):
    """Adds 2 pF from VOUT into G or Q, a path that the VSENSE probe cannot cut, and the probes must part by more than 5 deg."""
    text = with_lines(regulator_netlist(), [f"cbypass VOUT {node} 2p"])
    netlist = tmp_path / "bypass.spice"
    netlist.write_text(text)
    at_sense, at_gate = probes.probe(tmp_path, header_file(tmp_path), netlist)
    differences = [abs(at_sense[load].phase_margin_deg - at_gate[load].phase_margin_deg) for load in probes.LOADS]
    print(f"differences with a capacitor from VOUT to {node}:", ", ".join(f"{value:.1f} deg" for value in differences))
    assert max(differences) > AGREEMENT_DEG


def test_probes_bench_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert probes_bench.main() == 1
    assert "not set" in capsys.readouterr().err


def test_probes_bench_with_a_garbled_netlist_is_void(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ldo VIN GND VREF VOUT VSENSE\nxpass G VIN VOUT VIN\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header_file(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert probes_bench.main() == 1
    assert "void" in capsys.readouterr().err


def test_error_after_a_progress_line_voids_a_probe_run(monkeypatch, tmp_path):
    """ngspice ends its progress lines with a carriage return, and an error may follow one on the same line."""
    def finished(*arguments, **options):
        return subprocess.CompletedProcess(arguments, 0, stdout="Reference value :  1.0e+01\rError: no convergence\n",
                                           stderr="")
    monkeypatch.setattr(ngspice.subprocess, "run", finished)
    with pytest.raises(ngspice.RunError, match="failed"):
        ngspice.run_deck(tmp_path, "sense.sp", "* empty deck\n.end\n")


def test_probes_bench_with_a_failed_ngspice_run_is_void(monkeypatch, tmp_path, capsys):
    """The runner's error is not a ProbeError, and the bench must still void its run on it."""
    def failed(*arguments, **options):
        return subprocess.CompletedProcess(arguments, 1, stdout="Error: no convergence\n", stderr="")
    monkeypatch.setattr(ngspice.subprocess, "run", failed)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header_file(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(regulator_netlist_file()))
    assert probes_bench.main() == 1
    error = capsys.readouterr().err
    print(error)
    assert "probes: the run is void: sense.sp failed (exit 1)" in error


# Compensation capacitor that each forced node carries, as its instance line reads
FORCED_CAPACITORS = {"G": "cap_ldo_cm", "Q": "cap_ldo_cs"}


def forced_points(folder, node, currents_ua, load="0"):
    """Return (V(node), VOUT) with each DC current in uA forced into the node, with the loop closed."""
    text = with_lines(regulator_netlist(), [f"iforce 0 {node} dc 0"])
    capacitor = FORCED_CAPACITORS[node]
    if not re.search(rf"^x\S+ {node} VSENSE {capacitor}\s*$", text, re.M | re.I):
        pytest.fail(f"the ldo subcircuit has no {capacitor} from {node} to VSENSE; the forced node would not be its")
    (folder / "ldo_forced.spice").write_text(text)
    body = ["vsupply vin 0 2.7", "vref vref 0 0.6", "xldo vin 0 vref vout vout ldo", f"iload vout 0 dc {load}",
            ".control", "set numdgt = 12"]

    # Print with print, not echo, which gives only 6 digits and would hide the motion of Q
    for current in currents_ua:
        body += [f"alter @i.xldo.iforce[dc] = {current}u", "op",
                 f"let node_v = v(xldo.{node.lower()})", "let vout_v = v(vout)", f"echo \"forced {current}\"",
                 "print node_v", "print vout_v"]
    body += [".endc"]
    run = simulate(folder, f"regulator with a current forced into {node}", HEADER + [".include ldo_forced.spice"], body)
    assert not run.failed, run.output[-3000:]
    nodes, outputs = run.figures.get("node_v", []), run.figures.get("vout_v", [])
    assert len(nodes) == len(outputs) == len(currents_ua), run.output[-2000:]
    return list(zip(nodes, outputs))


@pytest.mark.parametrize("node", ["G", "Q"])
@pytest.mark.parametrize("load", ["0", "10m"])
def test_forcing_a_capacitor_node_up_moves_vout_down(tmp_path, node, load):
    """Cm and Cs must each bridge an inverting path from their node to VOUT, or they act as negative capacitances."""
    down, rest, up = forced_points(tmp_path, node, [-1, 0, 1], load)
    print(f"load {load}: {node} {down[0]:.9f} / {rest[0]:.9f} / {up[0]:.9f} V, "
          f"VOUT {down[1]:.9f} / {rest[1]:.9f} / {up[1]:.9f} V for -1 / 0 / +1 uA into {node}")
    assert down[0] < rest[0] < up[0]
    assert down[1] > rest[1] > up[1]
    assert rest[1] - up[1] > 5e-5


def test_forced_node_without_its_capacitor_fails(monkeypatch, tmp_path):
    text = regulator_netlist().replace("VSENSE cap_ldo_cs", "VOUT cap_ldo_cs")
    monkeypatch.setattr(sys.modules[__name__], "regulator_netlist", lambda: text)
    with pytest.raises(pytest.fail.Exception, match="no cap_ldo_cs from Q to VSENSE"):
        forced_points(tmp_path, "Q", [0])


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sys.modules[__name__], "NETLIST", tmp_path / "none.spice")
    with pytest.raises(pytest.fail.Exception, match="missing"):
        regulator_netlist()
