"""Probe table of the kit's PCells"""
import json
import os
import pathlib
import subprocess

from giesta.tech.layers import microns

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "giesta" / "tech" / "probe_pcells.py"


def key(cell, params):
    """Return the table key of one PCell parameter set (as probe_pcells.py writes it)."""
    return cell + ":" + ",".join(f"{name}={params[name]}" for name in sorted(params))


def mos_params(finger_width, length, fingers, device):
    """Return the kit's PCell parameters of an hv MOS, checking the sizes the PCell draws wrongly.

    Lengths are in nm. The PCell gives a finger under 0.3 um that is no multiple
    of 10 nm no contacts, so such a finger is refused here as well as by range.
    """
    minimum_length = {"nmos": 450, "pmos": 400}[device]
    if finger_width < 300 or finger_width % 10:
        raise ValueError(f"finger width {finger_width / 1000:g} um is not allowed: "
                         f"the hv MOS PCell needs 0.3 um or more in steps of 10 nm")
    if length < minimum_length or length % 10:
        raise ValueError(f"gate length {length / 1000:g} um is not allowed: "
                         f"{device} hv needs {minimum_length / 1000:g} um or more in steps of 10 nm")
    if fingers < 1:
        raise ValueError(f"fingers {fingers} is not allowed: 1 or more")
    return {"w": microns(finger_width * fingers), "l": microns(length), "ng": str(fingers)}


def tap_params(width, height):
    """Return the kit's PCell parameters of a ptap1 or ntap1 of the given size in nm."""
    return {"w": microns(width), "l": microns(height)}


def resistor_params(device, width, length):
    """Return the kit's PCell parameters of a straight rppd or rhigh of the given body size in nm.

    The body is drawn unbent (b = 0), because the kit's LVS deck reports a bent
    resistor's length longer than the PCell's l.
    """
    minimum_length = {"rppd": 500, "rhigh": 960}[device]
    if width < 500 or width % 10:
        raise ValueError(f"resistor width {width / 1000:g} um is not allowed: "
                         f"{device} needs 0.5 um or more in steps of 10 nm")
    if length < minimum_length or length % 10:
        raise ValueError(f"resistor length {length / 1000:g} um is not allowed: "
                         f"{device} needs {minimum_length / 1000:g} um or more in steps of 10 nm")
    return {"w": microns(width), "l": microns(length), "b": "0"}


def capacitor_params(width, length):
    """Return the kit's PCell parameters of a cmim of the given size in nm."""
    if width < 1140 or width % 10 or length < 1140 or length % 10:
        raise ValueError(f"cmim {width / 1000:g} um by {length / 1000:g} um is not allowed: "
                         f"1.14 um or more each way, in steps of 10 nm")
    return {"w": microns(width), "l": microns(length)}


class ProbeTable:
    """PCell geometry read from a probe table file.

    With probe=True a parameter set missing from the table is probed at once
    by KLayout and added to the file; without it a miss raises ValueError.
    """

    def __init__(self, path, probe=False):
        self.path = pathlib.Path(path)
        self.probe = probe
        if probe and not self.path.exists():
            self.entries = {}
            return
        try:
            self.entries = json.loads(self.path.read_text())
        except (OSError, ValueError) as error:
            raise ValueError(f"cannot read probe table {self.path}: {error}") from None

    def entry(self, cell, params):
        name = key(cell, params)
        if name not in self.entries:
            if not self.probe:
                raise ValueError(f"probe table {self.path} has no entry {name}; run make probe")
            self.add([(cell, params)])
        return self.entries[name]

    def ensure(self, requests):
        """Probe every missing parameter set of a list of (cell, params) in one KLayout run."""
        missing = [(cell, params) for cell, params in requests if key(cell, params) not in self.entries]
        if missing and self.probe:
            self.add(missing)

    def add(self, requests):
        """Probe parameter sets with KLayout and add them to the table file."""
        self.path.parent.mkdir(parents=True, exist_ok=True)
        new = build(requests, self.path.with_suffix(".new.json"), self.path.parent)
        self.entries.update(new.entries)
        self.path.write_text(json.dumps(self.entries, indent=1, sort_keys=True))
        new.path.unlink()


def build(requests, output, work):
    """Run probe_pcells.py in KLayout on a list of (cell, params) and return the table."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    request_path = work / "probe_request.json"
    unique = {key(cell, params): {"cell": cell, "params": params} for cell, params in requests}
    request_path.write_text(json.dumps(list(unique.values()), indent=1))
    environment = dict(os.environ)
    if "PDK_ROOT" not in environment:
        raise ValueError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    environment["KLAYOUT_PATH"] = os.path.join(environment["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")

    # Keep the kit's PCell library out of /tmp, where it writes and deletes
    # files of fixed names that a second KLayout run may be reading
    environment["TMPDIR"] = str(work)
    result = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"request={request_path}", "-rd",
                             f"output={output}"], env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"probe_pcells.py failed: {result.stderr.strip() or result.stdout.strip()}")
    return ProbeTable(output)
