"""Shared probe table and templates"""

import pytest

from giesta.tech.probe import ProbeTable, key, mos_params, tap_params
from giesta.tech.templates import load

# MOS sizes of the template tests, in nm
FINGER_WIDTHS = (300, 500, 2000, 5000)
LENGTHS = {"nmos": (450, 1000), "pmos": (400, 1000)}
FINGERS = (1, 2, 8)
MOS_SIZES = [(f"{device}HV", mos_params(width, length, fingers, device))
             for device in ("nmos", "pmos") for width in FINGER_WIDTHS
             for length in LENGTHS[device] for fingers in FINGERS]

# Tap sizes of the template tests, width by height in nm
TAP_SIZES = [("ptap1", tap_params(780, 780)), ("ptap1", tap_params(780, 5000)),
             ("ntap1", tap_params(1000, 1000)), ("ntap1", tap_params(1000, 6000))]

# Two fingers of 0.295 um, written out because mos_params refuses them
BROKEN_MOS = ("nmosHV", {"w": "0.59u", "l": "0.45u", "ng": "2"})


def pytest_generate_tests(metafunc):
    """Run each test that takes a MOS or tap size once a size."""
    if "mos_size" in metafunc.fixturenames:
        metafunc.parametrize("mos_size", MOS_SIZES, ids=[key(*size) for size in MOS_SIZES])
    if "tap_size" in metafunc.fixturenames:
        metafunc.parametrize("tap_size", TAP_SIZES, ids=[key(*size) for size in TAP_SIZES])


@pytest.fixture(scope="session")
def probe_table(tmp_path_factory):
    """Probe every fixed size in one KLayout run. A size that a test adds later is probed on demand."""
    table = ProbeTable(tmp_path_factory.mktemp("tech") / "probe.json", probe=True)
    table.add(MOS_SIZES + TAP_SIZES + [BROKEN_MOS])
    return table


@pytest.fixture(scope="session")
def templates(probe_table):
    return load(probe_table)


@pytest.fixture(scope="session")
def broken_mos():
    return BROKEN_MOS
