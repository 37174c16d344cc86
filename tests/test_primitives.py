"""Primitive parameter tests"""

import pytest

from giesta.export import lg2json
from giesta.primitives import dummy_row, guard_ring, mirror, pair

from stand_in import STOP, STOP_TEMPLATES, ChecksPassed, refused

# Sizes inside every limit, in um, one set a primitive
RING = {"tap": "ptap", "inner_width": 8.0, "inner_height": 4.0}
ROW = {"device": "nmos", "w": 2.0, "l": 1.0, "fingers": 4}
MIRROR = {"device": "nmos", "w": 2.0, "l": 1.0, "fingers": 2, "multiplier": 1, "ratio": [4], "dummies": 1,
          "guard_ring_type": "ptap"}
PAIR = {"device": "nmos", "w": 2.0, "l": 2.0, "fingers": 2, "multiplier": 1, "dummies": 1,
        "guard_ring_type": "ptap"}
PMOS = {"device": "pmos", "guard_ring_type": "ntap"}


def build_ring(**changes):
    keys = {**RING, **changes}
    return guard_ring.build("ring", keys["tap"], keys["inner_width"], keys["inner_height"], STOP_TEMPLATES, STOP)


def build_row(**changes):
    keys = {**ROW, **changes}
    return dummy_row.build("row", keys["device"], keys["w"], keys["l"], keys["fingers"], STOP_TEMPLATES, STOP)


def build_mirror(**changes):
    return mirror.build("mirror", **{**MIRROR, **changes}, templates=STOP_TEMPLATES, table=STOP)


# Values just past the limits that mirrors and pairs share
MATCHED_REFUSALS = [
    ({"device": "cmos"}, "device", "'cmos'", "'nmos', 'pmos'"),
    ({"w": 0.29}, "w", "0.29 um", "0.3 to 20 um"),
    ({"w": 20.01}, "w", "20.01 um", "0.3 to 20 um"),
    ({"w": 0.305}, "w", "0.305 um", "multiple of 10 nm"),
    ({"l": 0.44}, "l", "0.44 um", "0.45 to 20 um"),
    ({"l": 20.01}, "l", "20.01 um", "0.45 to 20 um"),
    ({"dummies": 0}, "dummies", "0", "1 to 4"),
    ({"dummies": 5}, "dummies", "5", "1 to 4"),
    ({"guard_ring_type": "ntap"}, "guard_ring", "'ntap'", "'ptap', 'none'"),
    ({**PMOS, "guard_ring_type": "ptap"}, "guard_ring", "'ptap'", "'ntap', 'none'"),
]


def build_pair(**changes):
    return pair.build("pair", **{**PAIR, **changes}, templates=STOP_TEMPLATES, table=STOP)


# Refuse each guard ring value just past its limits

@pytest.mark.parametrize("changes, parameter, value, allowed", [
    ({"tap": "none"}, "tap", "'none'", "'ptap', 'ntap'"),
    ({"inner_width": 0.99}, "inner_width", "0.99 um", "1 to 500 um"),
    ({"inner_width": 500.01}, "inner_width", "500.01 um", "1 to 500 um"),
    ({"inner_height": 0.99}, "inner_height", "0.99 um", "1 to 500 um"),
    ({"inner_height": 500.01}, "inner_height", "500.01 um", "1 to 500 um"),
    ({"inner_width": 1.005}, "inner_width", "1.005 um", "multiple of 10 nm"),
    ({"inner_height": 1.005}, "inner_height", "1.005 um", "multiple of 10 nm"),
])
def test_guard_ring_refuses(changes, parameter, value, allowed):
    refused(build_ring, changes, parameter, value, allowed)


# Refuse each dummy row value just past its limits

@pytest.mark.parametrize("changes, parameter, value, allowed", [
    ({"device": "cmos"}, "device", "'cmos'", "'nmos', 'pmos'"),
    ({"w": 0.29}, "w", "0.29 um", "0.3 to 20 um"),
    ({"w": 20.01}, "w", "20.01 um", "0.3 to 20 um"),
    ({"w": 0.305}, "w", "0.305 um", "multiple of 10 nm"),
    ({"l": 0.44}, "l", "0.44 um", "0.45 to 20 um"),
    ({"l": 20.01}, "l", "20.01 um", "0.45 to 20 um"),
    ({"l": 1.005}, "l", "1.005 um", "multiple of 10 nm"),
    ({"device": "pmos", "l": 0.39}, "l", "0.39 um", "0.4 to 20 um"),
    ({"device": "pmos", "l": 20.01}, "l", "20.01 um", "0.4 to 20 um"),
    ({"fingers": 0}, "fingers", "0", "1 to 64"),
    ({"fingers": 65}, "fingers", "65", "1 to 64"),
])
def test_dummy_row_refuses(changes, parameter, value, allowed):
    refused(build_row, changes, parameter, value, allowed)


# Refuse each mirror value just past its limits

@pytest.mark.parametrize("changes, parameter, value, allowed", MATCHED_REFUSALS + [
    ({"w": 0.295}, "w", "0.295 um", "0.3 to 20 um"),
    ({"l": 1.005}, "l", "1.005 um", "multiple of 10 nm"),
    ({**PMOS, "l": 0.39}, "l", "0.39 um", "0.4 to 20 um"),
    ({**PMOS, "l": 20.01}, "l", "20.01 um", "0.4 to 20 um"),
    ({"fingers": 1}, "fingers", "1", "2 to 32"),
    ({"fingers": 33}, "fingers", "33", "2 to 32"),
    ({"fingers": 3}, "fingers", "3", "an even number from 2 to 32"),
    ({"multiplier": 0}, "multiplier", "0", "1 to 16"),
    ({"multiplier": 17}, "multiplier", "17", "1 to 16"),
    ({"ratio": [0]}, "ratio[0]", "0", "1 to 16"),
    ({"ratio": [17]}, "ratio[0]", "17", "1 to 16"),
    ({"ratio": [4, 0]}, "ratio[1]", "0", "1 to 16"),
    ({"ratio": [4, 17]}, "ratio[1]", "17", "1 to 16"),
    ({"ratio": []}, "ratio", "[]", "1 to 8 outputs"),
    ({"ratio": [1] * 9}, "ratio", "[1, 1, 1, 1, 1, 1, 1, 1, 1]", "1 to 8 outputs"),
    ({"ratio": [16] * 8}, "total fingers", "258", "2 to 256"),
])
def test_mirror_refuses(changes, parameter, value, allowed):
    refused(build_mirror, changes, parameter, value, allowed)


# Refuse each pair value just past its limits

@pytest.mark.parametrize("changes, parameter, value, allowed", MATCHED_REFUSALS + [
    ({"l": 2.005}, "l", "2.005 um", "multiple of 10 nm"),
    ({**PMOS, "l": 0.44}, "l", "0.44 um", "0.45 to 20 um"),
    ({**PMOS, "l": 20.01}, "l", "20.01 um", "0.45 to 20 um"),
    ({"fingers": 1}, "fingers", "1", "2 to 16"),
    ({"fingers": 17}, "fingers", "17", "2 to 16"),
    ({"fingers": 3}, "fingers", "3", "an even number from 2 to 16"),
    ({"multiplier": 0}, "multiplier", "0", "1 to 8"),
    ({"multiplier": 9}, "multiplier", "9", "1 to 8"),
])
def test_pair_refuses(changes, parameter, value, allowed):
    refused(build_pair, changes, parameter, value, allowed)


# Pass each value just inside its limits

@pytest.mark.parametrize("changes", [
    {"tap": "ntap"},
    {"inner_width": 1.0, "inner_height": 1.0},
    {"inner_width": 500.0, "inner_height": 500.0},
])
def test_guard_ring_checks_pass(changes):
    with pytest.raises(ChecksPassed):
        build_ring(**changes)


@pytest.mark.parametrize("changes", [
    {"w": 0.3}, {"w": 20.0}, {"l": 0.45}, {"l": 20.0}, {"fingers": 1}, {"fingers": 64},
    {"device": "pmos", "l": 0.4}, {"device": "pmos", "l": 20.0},
])
def test_dummy_row_checks_pass(changes):
    keys = {**ROW, **changes}
    dummy_row.check_device(keys["device"], keys["w"], keys["l"], keys["fingers"])


@pytest.mark.parametrize("changes", [
    {"w": 0.3}, {"w": 20.0}, {"l": 0.45}, {"l": 20.0}, {**PMOS, "l": 0.4}, {**PMOS, "l": 20.0},
    {"fingers": 2}, {"fingers": 32}, {"multiplier": 16}, {"ratio": [1]}, {"ratio": [16]},
    {"ratio": [1] * 8}, {"dummies": 4}, {"guard_ring_type": "none"}, {**PMOS, "guard_ring_type": "none"},
    {"ratio": [16] * 7 + [15]},
])
def test_mirror_checks_pass(changes):
    mirror.check(**{**MIRROR, **changes})


@pytest.mark.parametrize("changes", [
    {"w": 0.3}, {"w": 20.0}, {"l": 0.45}, {"l": 20.0}, {**PMOS, "l": 0.45}, {**PMOS, "l": 20.0},
    {"fingers": 2}, {"fingers": 16}, {"multiplier": 1}, {"multiplier": 8}, {"dummies": 4},
    {"guard_ring_type": "none"}, {**PMOS, "guard_ring_type": "none"},
])
def test_pair_checks_pass(changes):
    pair.check(**{**PAIR, **changes})


# Build the smallest cells in full

def test_ptap_ring_builds_at_smallest_inside(templates, probe_table):
    ring = guard_ring.build("ring_small", "ptap", 1.0, 1.0, templates, probe_table)

    assert ring.ports == ["B"]
    assert lg2json.export(ring)["top"] == "ring_small"


def test_ntap_ring_builds_at_smallest_inside(templates, probe_table):
    ring = guard_ring.build("ring_small_n", "ntap", 1.0, 1.0, templates, probe_table)
    bars = [instance for instance in lg2json.export(ring)["cells"]["ring_small_n"]["instances"]]
    inside_height = float(bars[2]["params"]["l"].rstrip("u"))
    print(f"ntap ring asked 1.0 um inside, drawn {inside_height} um")

    assert ring.ports == ["B"]
    assert 1.0 <= inside_height <= 1.0 + guard_ring.GROWTH_LIMIT / 1000


def test_dummy_row_builds_at_smallest_sizes(templates, probe_table):
    row = dummy_row.build("row_small", "nmos", 0.3, 0.45, 1, templates, probe_table)

    assert row.ports == ["RAIL", "B"]
    assert lg2json.export(row)["top"] == "row_small"


def test_mirror_builds_at_smallest_sizes(templates, probe_table):
    cell = mirror.build("mirror_small", "nmos", 0.3, 0.45, 2, 1, [1], 1, "none", templates, probe_table)

    assert cell.ports == ["IN", "OUT1", "S", "B"]
    assert lg2json.export(cell)["top"] == "mirror_small"


# Order the unit devices along the row

@pytest.mark.parametrize("counts", [[("IN", 1), ("OUT1", 4)], [("IN", 1), ("OUT1", 8)]])
def test_unit_order_symmetric(counts):
    order = mirror.unit_order(counts)

    assert order == order[::-1]
    assert {name: order.count(name) for name, _ in counts} == dict(counts)


@pytest.mark.parametrize("counts", [[("IN", 1), ("OUT1", 2), ("OUT2", 6)], [("IN", 1), ("OUT1", 6), ("OUT2", 2)]])
def test_unit_order_keeps_counts_of_two_outputs(counts):
    order = mirror.unit_order(counts)

    assert {name: order.count(name) for name, _ in counts} == dict(counts)
    assert len(order) == sum(count for _, count in counts)
    assert order == order[::-1]


# Place the pair's units about a common centre

@pytest.mark.parametrize("multiplier", [1, 2, 3])
def test_pair_rows_share_one_centroid(multiplier):
    positions = {"A": [], "B": []}
    for row, y in (("top", 1), ("bottom", -1)):
        order = pair.unit_order(multiplier, row)
        print(f"pair multiplier {multiplier}, {row} row: {''.join(order)}")
        for index, unit in enumerate(order):
            positions[unit].append((index - (len(order) - 1) / 2, y))

    for unit, points in positions.items():
        assert len(points) == 4 * multiplier, unit
        assert sum(x for x, _ in points) == 0, unit
        assert sum(y for _, y in points) == 0, unit


def test_pair_builds_at_smallest_sizes(templates, probe_table):
    cell = pair.build("pair_small", "pmos", 0.3, 0.45, 2, 1, 1, "none", templates, probe_table)
    devices = {device.name: device for device in cell.devices}

    assert cell.ports == ["INP", "INN", "OUTP", "OUTN", "S", "B"]
    assert cell.kind == "pair"
    assert lg2json.export(cell)["top"] == "pair_small"
    assert devices["MA"].nodes == ["OUTP", "INP", "S", "B"]
    assert devices["MB"].nodes == ["OUTN", "INN", "S", "B"]
    assert devices["MA"].params == devices["MB"].params == {"w": 2400, "l": 450, "ng": 8}
