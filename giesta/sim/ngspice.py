"""Batch runs of ngspice"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

TIMEOUT_S = 600


class RunError(Exception):
    """A deck that ngspice did not run to the end"""


def copy_spiceinit(folder):
    """Give ngspice in the folder the kit's start-up file, which loads the device models."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise RunError(f"{kit} is missing: PDK_ROOT must name the folder that holds ihp-sg13g2")
    shutil.copy(kit, folder / ".spiceinit")


def corner_lines(corner, temperature, kit_models):
    """Return the model and option lines of a corner named as in the short form, such as ss_rbcs_cbcs.

    The options are signoff/ldo.toml's: 10 Tohm from every node to ground,
    gmin stepping from the start of every operating point, and 300 Newton
    iterations for an operating point and for each step of a dc sweep.
    """
    match = re.fullmatch(r"(tt|ss|ff|sf|fs)_r(typ|wcs|bcs)_c(typ|wcs|bcs)", corner)
    if not match:
        raise RunError(f"{corner!r} is not a corner of the form tt_rtyp_ctyp")
    mos, res, cap = match.groups()
    return [f".lib {kit_models}/cornerMOShv.lib mos_{mos}", f".lib {kit_models}/cornerRES.lib res_{res}",
            f".lib {kit_models}/cornerCAP.lib cap_{cap}", f".temp {temperature:g}",
            ".option rshunt=1e13 noopiter itl1=300 itl2=300"]


def run_deck(folder, name, text):
    """Run one deck in ngspice in batch mode and return its output. Fail on a non-zero exit or an error line."""
    (folder / name).write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S, env={**os.environ, "PDK": "ihp-sg13g2"})
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{name} did not finish within {TIMEOUT_S} s") from None

    # Split progress lines that ngspice ends with a carriage return, so that an error after one starts a line
    output = (result.stdout + result.stderr).replace("\r", "\n")
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        tail = "\n".join(output.strip().split("\n")[-5:])
        raise RunError(f"{name} failed (exit {result.returncode}):\n{tail}")
    return output


def printed_figure(line):
    """Return (name, value) of a line 'name = number' that ngspice printed, with the name in lower case.

    Return None for a line of another form, and fail on a value that is not a
    finite number.
    """
    figure = re.match(r"^(\S+) = (\S+)\s*$", line)
    if not figure:
        return None
    name, word = figure.group(1).lower(), figure.group(2)
    try:
        value = float(word)
    except ValueError:
        raise RunError(f"{name} is {word!r}, not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{name} is {word}")
    return name, value


def printed_sections(output, marker):
    """Return the figures that ngspice printed under each section marker, as {section: {name: value}}.

    marker is a regular expression that matches a whole line beginning a
    section, and its groups name the section, as a tuple where there are
    several. Lines before the first marker are passed over. Fail on a
    section or a figure printed twice and on a value that is not a finite
    number, naming the section.
    """
    found, current = {}, None
    for line in output.split("\n"):
        start = re.match(marker, line)
        if start:
            current = start.groups() if len(start.groups()) > 1 else start.group(1)
            label = " ".join(current) if isinstance(current, tuple) else current
            if current in found:
                raise RunError(f"the output holds the section {label} twice")
            found[current] = {}
            continue
        if current is None:
            continue
        try:
            figure = printed_figure(line)
        except RunError as error:
            raise RunError(f"{label}: {error}") from None
        if figure is None:
            continue
        name, value = figure
        if name in found[current]:
            raise RunError(f"{label}: {name} is printed twice")
        found[current][name] = value
    return found
