"""Case file reader tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from giesta.cases import CapArray, CaseError, DummyRow, GuardRing, Ladder, Mirror, Pair, PassArray, load

ROOT = Path(__file__).resolve().parents[1]
DEFAULTS = ROOT / "tests" / "cases" / "primitives.toml"

MIRROR = {
    "name": "mirror_n4",
    "device": "nmos",
    "w": 2.0,
    "l": 1.0,
    "fingers": 2,
    "multiplier": 1,
    "ratio": [4],
    "dummies": 1,
    "guard_ring": "ptap",
    "iin_ua": 10.0,
}

RING = {"name": "guard_ring_p", "tap": "ptap", "inner_width": 8.0, "inner_height": 4.0}


def spelled(value):
    """A Python value in TOML"""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(map(spelled, value)) + "]"
    return repr(value)


def write(folder, *tables):
    """Write (kind, keys) pairs as a case file"""
    lines = []
    for kind, keys in tables:
        lines.append(f"[[{kind}]]")
        lines += [f"{key} = {spelled(value)}" for key, value in keys.items()]
        lines.append("")
    path = folder / "case.toml"
    path.write_text("\n".join(lines))
    return path


def refused(path):
    """The message of the CaseError that loading raises"""
    with pytest.raises(CaseError) as caught:
        load(path)
    message = str(caught.value)
    print(message)
    assert str(path) in message
    return message


def mirror_with(folder, **changes):
    keys = {**MIRROR, **changes}
    return write(folder, ("mirror", {key: value for key, value in keys.items() if value is not None}))


# Good files

def test_defaults_load():
    cases = load(DEFAULTS)

    assert [(case.kind, case.name) for case in cases] == [
        ("guard_ring", "guard_ring_p"),
        ("dummy_row", "dummy_row_n"),
        ("mirror", "mirror_n4"),
        ("mirror", "mirror_p8"),
        ("pair", "pair_p"),
        ("pair", "pair_n"),
        ("pass_array", "pass_ldo"),
        ("ladder", "ladder_rppd"),
        ("cap_array", "cap_100p"),
        ("cap_array", "cap_ring3"),
    ]
    ring, row, nmos, pmos, pair_p, pair_n, pass_ldo, ladder_rppd, cap_100p, cap_ring3 = cases
    assert ring == GuardRing("guard_ring_p", "ptap", 8.0, 4.0)
    assert row == DummyRow("dummy_row_n", "nmos", 2.0, 1.0, 4)
    assert nmos == Mirror("mirror_n4", "nmos", 2.0, 1.0, 2, 1, [4], 1, "ptap", 10.0)
    assert (pmos.device, pmos.ratio, pmos.guard_ring, pmos.iin_ua) == ("pmos", [8], "ntap", 5.0)
    assert pair_p == Pair("pair_p", "pmos", 4.0, 2.0, 2, 1, 1, "ntap", 4.0, 0.6)
    assert (pair_n.device, pair_n.guard_ring, pair_n.vcm_v) == ("nmos", "ptap", 1.2)
    assert pass_ldo == PassArray("pass_ldo", 10.6, 0.45, 10, 4, 2, "ntap")
    assert ladder_rppd == Ladder("ladder_rppd", "rppd", 1.2, 17.2, 40, 1, "ptap", 1.2)
    assert cap_100p == CapArray("cap_100p", 32.2, 32.2, 8, 8, False)
    assert cap_ring3 == CapArray("cap_ring3", 20.0, 20.0, 3, 3, True)


def test_pair_without_common_mode_is_refused(tmp_path):
    keys = {"name": "pair_a", "device": "pmos", "w": 4.0, "l": 2.0, "fingers": 2, "multiplier": 1, "dummies": 1,
            "guard_ring": "ntap", "id_ua": 4.0}
    message = refused(write(tmp_path, ("pair", keys)))

    assert '[[pair]] case "pair_a"' in message
    assert 'key "vcm_v" is missing. It must be a number in V.' in message


def test_integer_taken_as_number(tmp_path):
    (case,) = load(mirror_with(tmp_path, w=2, iin_ua=10))

    assert case.w == 2.0 and isinstance(case.w, float)
    assert case.iin_ua == 10.0 and isinstance(case.iin_ua, float)


# Bad files

def test_missing_key(tmp_path):
    message = refused(mirror_with(tmp_path, iin_ua=None))

    assert '[[mirror]] case "mirror_n4"' in message
    assert 'key "iin_ua" is missing' in message
    assert "a number in uA" in message


def test_string_for_number(tmp_path):
    message = refused(mirror_with(tmp_path, w="2u"))

    assert '[[mirror]] case "mirror_n4"' in message
    assert 'key "w" must be a number in um, not the string "2u"' in message


def test_float_for_integer(tmp_path):
    message = refused(mirror_with(tmp_path, fingers=2.0))

    assert 'key "fingers" must be an integer, not the float 2.0' in message


def test_boolean_for_integer(tmp_path):
    message = refused(mirror_with(tmp_path, dummies=True))

    assert 'key "dummies" must be an integer, not the boolean true' in message


def test_boolean_for_number(tmp_path):
    message = refused(mirror_with(tmp_path, l=False))

    assert 'key "l" must be a number in um, not the boolean false' in message


def test_float_in_ratio(tmp_path):
    message = refused(mirror_with(tmp_path, ratio=[4, 2.0]))

    assert 'key "ratio" must be a list of integers, not the array [4, 2.0]' in message


def test_unknown_key(tmp_path):
    message = refused(mirror_with(tmp_path, width=2.0))

    assert '[[mirror]] case "mirror_n4"' in message
    assert 'unknown key "width"' in message
    assert "name, device, w, l, fingers, multiplier, ratio, dummies, guard_ring and iin_ua" in message


def test_unknown_primitive(tmp_path):
    message = refused(write(tmp_path, ("mirror", MIRROR), ("widget", {"name": "widget_a"})))

    assert 'unknown primitive "widget"' in message
    assert "[[guard_ring]], [[dummy_row]], [[mirror]], [[pair]], [[pass_array]], [[ladder]] and [[cap_array]]" in message


def test_string_outside_list(tmp_path):
    message = refused(mirror_with(tmp_path, guard_ring="nwell"))

    assert 'key "guard_ring" must be one of "ptap", "ntap" or "none", not the string "nwell"' in message


def test_bad_cell_name(tmp_path):
    message = refused(mirror_with(tmp_path, name="Mirror-1"))

    assert 'key "name" must be a cell name' in message
    assert 'not the string "Mirror-1"' in message


def test_single_table(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text('[guard_ring]\nname = "guard_ring_p"\n')
    message = refused(path)

    assert "array of tables" in message and "[[guard_ring]]" in message


def test_duplicate_name(tmp_path):
    message = refused(write(tmp_path, ("guard_ring", RING), ("mirror", {**MIRROR, "name": "guard_ring_p"})))

    assert '[[mirror]] case "guard_ring_p"' in message
    assert 'cell name "guard_ring_p" is already used by a [[guard_ring]] case' in message


def test_garbled_file(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text('[[mirror]\nname = "mirror_n4"\n')
    message = refused(path)

    assert "not a valid TOML file" in message


def test_missing_file(tmp_path):
    message = refused(tmp_path / "absent.toml")

    assert "cannot read the case file" in message


def test_case_error_is_value_error():
    assert issubclass(CaseError, ValueError)


# Command line

def run(*files):
    command = [sys.executable, "-m", "giesta.cases", *map(str, files)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_lists_cases():
    result = run(DEFAULTS)
    print(result.stdout)

    assert result.returncode == 0
    assert [line.split()[2] for line in result.stdout.splitlines()] == [
        "guard_ring_p", "dummy_row_n", "mirror_n4", "mirror_p8", "pair_p", "pair_n", "pass_ldo", "ladder_rppd",
        "cap_100p", "cap_ring3"]
    assert result.stderr == ""


def test_command_refuses_bad_file(tmp_path):
    path = mirror_with(tmp_path, fingers=2.5)
    result = run(path)
    print(result.stderr)

    assert result.returncode == 2
    assert result.stdout == ""
    assert str(path) in result.stderr
    assert 'key "fingers" must be an integer, not the float 2.5' in result.stderr


def test_command_refuses_name_in_two_files(tmp_path):
    result = run(DEFAULTS, write(tmp_path, ("guard_ring", RING)))
    print(result.stderr)

    assert result.returncode == 2
    assert 'cell name "guard_ring_p" is already used in' in result.stderr


def test_boolean_key_refuses_integer(tmp_path):
    cap = {"name": "cap_a", "w": 20.0, "l": 20.0, "columns": 2, "rows": 2, "dummy_ring": 1}
    message = refused(write(tmp_path, ("cap_array", cap)))

    assert 'key "dummy_ring" must be true or false, not the integer 1' in message


def test_boolean_key_accepted(tmp_path):
    cap = {"name": "cap_a", "w": 20.0, "l": 20.0, "columns": 2, "rows": 2, "dummy_ring": False}
    (case,) = load(write(tmp_path, ("cap_array", cap)))

    assert case.dummy_ring is False
