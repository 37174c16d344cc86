"""Device template tests"""

import numpy as np
import pytest

from giesta.tech.probe import capacitor_params, mos_params, resistor_params

# Origin of the placed instances
OFFSET = (1230, -470)


def corners(pin):
    """A pin's box as [left, bottom, right, top]"""
    low, high = np.sort(pin.xy, axis=0)
    return [int(low[0]), int(low[1]), int(high[0]), int(high[1])]


def mirrored(box):
    """A box after MX about the origin and the move to OFFSET"""
    left, bottom, right, top = box
    return [left + OFFSET[0], -top + OFFSET[1], right + OFFSET[0], -bottom + OFFSET[1]]


def tap_extent(entry):
    metal = entry["shapes"]["Metal1"]
    return [min(box[0] for box in metal), min(box[1] for box in metal),
            max(box[2] for box in metal), max(box[3] for box in metal)]


# Compare pins with the probe

def test_mos_pins_equal_probe(templates, probe_table, mos_size):
    cell, params = mos_size
    entry = probe_table.entry(cell, params)
    fingers = int(params["ng"])
    pins = templates[cell].pins(params)

    columns = sorted(entry["shapes"]["Metal1"], key=lambda box: box[0])
    gates = sorted(entry["shapes"]["GatPoly"], key=lambda box: box[0])
    assert len(columns) == fingers + 1 and len(gates) == fingers
    assert sorted(pins) == sorted([f"SD{index}" for index in range(fingers + 1)] +
                                  [f"G{index}" for index in range(fingers)])
    assert [corners(pins[f"SD{index}"]) for index in range(fingers + 1)] == columns
    assert [corners(pins[f"G{index}"]) for index in range(fingers)] == gates
    assert {tuple(pin.layer) for name, pin in pins.items() if name.startswith("SD")} == {("Metal1", "drawing")}
    assert {tuple(pin.layer) for name, pin in pins.items() if name.startswith("G")} == {("GatPoly", "drawing")}


def test_tap_pin_is_metal_extent(templates, probe_table, tap_size):
    cell, params = tap_size
    pins = templates[cell].pins(params)

    assert list(pins) == ["TAP"]
    assert corners(pins["TAP"]) == tap_extent(probe_table.entry(cell, params))


def test_mos_bbox_equals_probe(templates, probe_table, mos_size):
    cell, params = mos_size
    bbox = templates[cell].bbox(params)

    assert [int(value) for value in bbox.flatten()] == probe_table.entry(cell, params)["bbox"]


# Place instances off the origin

def test_placed_mos_pins_move_and_mirror(templates, mos_size):
    cell, params = mos_size
    pins = templates[cell].pins(params)
    instance = templates[cell].generate(name="M0", params=params, transform="MX")
    instance.xy = np.array(OFFSET)

    assert sorted(instance.pins) == sorted(pins)
    for name, pin in pins.items():
        assert corners(instance.pins[name]) == mirrored(corners(pin)), name


def test_placed_tap_pin_moves_and_mirrors(templates, tap_size):
    cell, params = tap_size
    instance = templates[cell].generate(name="T0", params=params, transform="MX")
    instance.xy = np.array(OFFSET)

    assert corners(instance.pins["TAP"]) == mirrored(corners(templates[cell].pins(params)["TAP"]))


# Refuse a finger just under 0.3 um

def test_finger_width_under_minimum_refused():
    with pytest.raises(ValueError) as caught:
        mos_params(295, 450, 2, "nmos")

    message = str(caught.value)
    assert "0.295 um" in message
    assert "0.3 um or more in steps of 10 nm" in message


def test_finger_width_at_minimum_accepted():
    assert mos_params(300, 450, 2, "nmos") == {"w": "0.6u", "l": "0.45u", "ng": "2"}


def test_finger_width_off_10nm_step_refused():
    with pytest.raises(ValueError) as caught:
        mos_params(305, 450, 2, "nmos")

    message = str(caught.value)
    assert "0.305 um" in message
    assert "steps of 10 nm" in message


def test_kit_draws_0295um_fingers_without_contacts(probe_table, broken_mos):
    cell, params = broken_mos
    shapes = probe_table.entry(cell, params)["shapes"]

    assert "Cont" not in shapes
    assert len(shapes["Metal1"]) == 3 and len(shapes["GatPoly"]) == 2


def test_template_refuses_broken_probe(templates, broken_mos):
    cell, params = broken_mos

    with pytest.raises(ValueError, match="drawn broken"):
        templates[cell].pins(params)
    with pytest.raises(ValueError, match="drawn broken"):
        templates[cell].generate(name="M0", params=params)


# Resistor and MIM templates

@pytest.mark.parametrize("device, width, length", [("rppd", 1200, 17000), ("rhigh", 2700, 7000)])
def test_resistor_pins_are_contact_heads(templates, probe_table, device, width, length):
    params = resistor_params(device, width, length)
    entry = probe_table.entry(device, params)
    pins = templates[device].pins(params)

    heads = sorted(entry["shapes"]["Metal1"], key=lambda box: box[1])
    assert sorted(pins) == ["END0", "END1"]
    assert [corners(pins["END0"]), corners(pins["END1"])] == heads
    assert corners(pins["END0"])[3] < 0 < length < corners(pins["END1"])[1]


@pytest.mark.parametrize("device, width, length, words", [
    ("rppd", 490, 5000, "resistor width 0.49 um"), ("rhigh", 1000, 950, "resistor length 0.95 um"),
    ("rppd", 1005, 5000, "resistor width 1.005 um")])
def test_resistor_size_refused(device, width, length, words):
    with pytest.raises(ValueError, match=words):
        resistor_params(device, width, length)


def test_capacitor_pins_are_plates(templates, probe_table):
    params = capacitor_params(20000, 10000)
    entry = probe_table.entry("cmim", params)
    pins = templates["cmim"].pins(params)

    assert corners(pins["BOT"]) == entry["shapes"]["Metal5"][0]
    assert corners(pins["TOP"]) == entry["shapes"]["TopMetal1"][0]
    assert entry["shapes"]["MIM"][0] == [0, 0, 20000, 10000]


def test_capacitor_size_refused():
    with pytest.raises(ValueError, match="cmim 1.13 um by 5 um is not allowed"):
        capacitor_params(1130, 5000)
