"""Testbench runner of the bench tests"""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

TIMEOUT = 120


@dataclass
class Run:
    status: int
    failed: bool
    output: str
    figures: dict


def kit_ngspice():
    """Return the kit's ngspice folder, which holds .spiceinit and the models."""
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert folder.is_dir(), f"{folder} is missing: PDK_ROOT must name the folder that holds ihp-sg13g2"
    return folder


def bench_body(deck, old, new):
    """Return a bench's lines without its title and .end, with one path replaced."""
    lines = deck.read_text().splitlines()[1:]
    return [line.replace(old, new) for line in lines if line.strip().lower() != ".end"]


def edited_body(deck, root, edits=()):
    """Return a bench's lines as bench_body does, with $ROOT set and each edit (old, new) made where it is found."""
    body = "\n".join(bench_body(deck, "$ROOT", str(root)))
    for old, new in edits:
        assert old in body, f"the deck has no {old!r}"
        body = body.replace(old, new)
    return body.split("\n")


def simulate(folder, title, header, body):
    """Run a bench body under its model and cell lines in one ngspice thread and return what it printed."""
    shutil.copy(kit_ngspice() / ".spiceinit", folder / ".spiceinit")
    deck = [f"* {title}", *header, ".control", "set num_threads = 1", ".endc", *body, ".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")

    # Run the deck and collect every figure printed as name = number
    environment = {**os.environ, "PDK": "ihp-sg13g2"}
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT, env=environment)
    # Split progress lines that ngspice ends with a carriage return, so that an error after one starts a line
    output = (result.stdout + result.stderr).replace("\r", "\n")
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE):
        figures.setdefault(name, []).append(float(value))
    failed = result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE) is not None
    return Run(result.returncode, failed, output, figures)


def run_post_script(root, script, folder):
    """Run a post script as signoff does, from the project's root, and return its exit code, output and figures."""
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    result = subprocess.run([sys.executable, str(script.relative_to(root))], cwd=root, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(f"post script: exit {result.returncode}\n{result.stdout}{result.stderr}")
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE):
        figures.setdefault(name, []).append(float(value))
    return result.returncode, result.stdout + result.stderr, figures
