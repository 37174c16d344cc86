"""Regulator loop probed at VSENSE and at the pass gate"""

import re
from pathlib import Path

from giesta.sim import stability
from giesta.sim.ngspice import copy_spiceinit, run_deck

VIN = "2.7"
LOADS = ("0", "1m", "10m")

# Sink the load from VOUT, turning into a resistor below 100 mV as in the regulator benches
LOAD_LINES = ["iload 0 load_set dc 0", "rload_set load_set 0 1",
              "bload vout 0 i = v(load_set) * (v(vout) > 0.1 ? 1 : max(v(vout), 0) / 0.1)"]


class ProbeError(Exception):
    """A netlist that the probes cannot use"""


def ldo_lines(text):
    """Return the netlist's lines and the indices of the ldo subcircuit's .subckt and .ends lines."""
    lines = text.split("\n")
    start = next((index for index, line in enumerate(lines) if re.match(r"\.subckt ldo\s", line, re.I)), None)
    if start is None:
        raise ProbeError("the netlist has no .subckt ldo")
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise ProbeError(".subckt ldo has no .ends")
    return lines, start, end


def gate_broken(text):
    """Return the netlist with the pass device's gate cut from the driver by Tian's probe, and the driver's net.

    The pass_ldo instance's first pin (G) moves to a net of its own, GPASS.
    A 0 V source from the driver's net to GPASS and a current source into
    GPASS make the probe in the convention of stability.return_ratio, driver
    side positive and current into the sense side.
    """
    lines, start, end = ldo_lines(text)
    passes = [index for index in range(start, end) if re.search(r"\spass_ldo\s*$", lines[index])]
    if len(passes) != 1:
        raise ProbeError(f"the ldo subcircuit holds {len(passes)} pass_ldo instances on one line each, not 1")
    words = lines[passes[0]].split()
    if len(words) != 6 or (passes[0] + 1 < len(lines) and lines[passes[0] + 1].startswith("+")):
        raise ProbeError(f"the pass_ldo instance is not one line of 6 words: {lines[passes[0]]!r}")
    driver = words[1]
    lines[passes[0]] = " ".join([words[0], "GPASS", *words[2:]])
    probe = [f"vprobe_gate {driver} GPASS dc 0 ac 0", "iprobe_gate 0 GPASS dc 0 ac 0"]
    return "\n".join(lines[:end] + probe + lines[end:]), driver


def sense_deck(header, cells):
    """Return the deck that probes the loop between VOUT and VSENSE at each load."""
    body = ["* Regulator loop probed between VOUT and VSENSE", f".include {header}", f".include {cells}",
            f"vsupply vin 0 {VIN}", "vref vref 0 0.6", "xldo vin 0 vref vout vsense ldo", *LOAD_LINES,
            "vprobe vout vsense dc 0 ac 0", "iprobe 0 vsense dc 0 ac 0",
            ".control", "set num_threads = 1", "set numdgt = 15", "set wr_singlescale", "set wr_vecnames"]
    for load in LOADS:
        body += [f"alter iload dc = {load}", *sense_runs(f"sense_load{load}.data")]
    return "\n".join(body + [".endc", ".end", ""])


def sense_runs(data_file):
    """Return the control lines of Tian's two AC runs between VOUT and VSENSE at one point, written to data_file."""
    return ["alter @vprobe[acmag] = 1", "alter @iprobe[acmag] = 0", "ac dec 10 10 100meg",
            "set voltage_plot = $curplot",
            "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1", "ac dec 10 10 100meg",
            "let voltage_run_driver = {$voltage_plot}.v(vout)",
            "let voltage_run_sense = {$voltage_plot}.v(vsense)",
            "let voltage_run_probe = {$voltage_plot}.i(vprobe)",
            "let current_run_driver = v(vout)", "let current_run_sense = v(vsense)",
            "let current_run_probe = i(vprobe)",
            f"wrdata {data_file} {' '.join(stability.COLUMNS)}"]


def gate_deck(header, cells, driver):
    """Return the deck that probes the loop at the pass gate at each load, with VSENSE tied to VOUT."""
    body = ["* Regulator loop probed at the pass gate", f".include {header}", f".include {cells}",
            f"vsupply vin 0 {VIN}", "vref vref 0 0.6", "xldo vin 0 vref vout vout ldo", *LOAD_LINES,
            ".control", "set num_threads = 1", "set numdgt = 15", "set wr_singlescale", "set wr_vecnames"]
    for load in LOADS:
        body += [f"alter iload dc = {load}",
                 "alter @v.xldo.vprobe_gate[acmag] = 1", "alter @i.xldo.iprobe_gate[acmag] = 0",
                 "ac dec 10 10 100meg", "set voltage_plot = $curplot",
                 "alter @v.xldo.vprobe_gate[acmag] = 0", "alter @i.xldo.iprobe_gate[acmag] = 1",
                 "ac dec 10 10 100meg",
                 f"let voltage_run_driver = {{$voltage_plot}}.v(xldo.{driver})",
                 "let voltage_run_sense = {$voltage_plot}.v(xldo.gpass)",
                 "let voltage_run_probe = {$voltage_plot}.i(v.xldo.vprobe_gate)",
                 f"let current_run_driver = v(xldo.{driver})", "let current_run_sense = v(xldo.gpass)",
                 "let current_run_probe = i(v.xldo.vprobe_gate)",
                 f"wrdata gate_load{load}.data {' '.join(stability.COLUMNS)}"]
    return "\n".join(body + [".endc", ".end", ""])


def read_margins(folder, prefix):
    """Return the margins at each load from the files that one deck wrote."""
    margins = {}
    for load in LOADS:
        frequencies, voltage_run, current_run = stability.read_runs(folder / f"{prefix}_load{load}.data")
        stability.check_sweep(frequencies)
        margins[load] = stability.margins(frequencies, stability.return_ratio(voltage_run, current_run))
    return margins


def probe(folder, header, netlist):
    """Run both probes on the netlist in the folder and return their margins at each load."""
    text = Path(netlist).read_text()
    broken, driver = gate_broken(text)
    (folder / "cells_gate.spice").write_text(broken)

    # Run both decks with the kit's start-up file
    copy_spiceinit(folder)
    run_deck(folder, "sense.sp", sense_deck(header, netlist))
    run_deck(folder, "gate.sp", gate_deck(header, folder / "cells_gate.spice", driver))
    return read_margins(folder, "sense"), read_margins(folder, "gate")
