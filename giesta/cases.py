"""Case file reader"""

import argparse
import dataclasses
import json
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import ClassVar

DEVICES = ("nmos", "pmos")
TAPS = ("ptap", "ntap")
RINGS = ("ptap", "ntap", "none")
RESISTORS = ("rppd", "rhigh")
CELL_NAME = re.compile(r"[a-z][a-z0-9_]*")
CELL_NAME_WORDS = "a cell name of lower case letters, digits and underscores that starts with a letter"


class CaseError(ValueError):
    """A case file that cannot be used"""


def number(unit):
    return field(metadata={"unit": unit})


def choice(*allowed):
    return field(metadata={"allowed": allowed})


# Define the primitive kinds
# Add a kind as a dataclass here and an entry in KINDS. Its fields are the
# keys of its table, each with its type and its unit or allowed strings.

@dataclass
class Case:
    kind: ClassVar[str] = ""
    name: str


@dataclass
class GuardRing(Case):
    kind: ClassVar[str] = "guard_ring"
    tap: str = choice(*TAPS)
    inner_width: float = number("um")
    inner_height: float = number("um")


@dataclass
class DummyRow(Case):
    kind: ClassVar[str] = "dummy_row"
    device: str = choice(*DEVICES)
    w: float = number("um")
    l: float = number("um")
    fingers: int


@dataclass
class Mirror(Case):
    kind: ClassVar[str] = "mirror"
    device: str = choice(*DEVICES)
    w: float = number("um")
    l: float = number("um")
    fingers: int
    multiplier: int
    ratio: list[int]
    dummies: int
    guard_ring: str = choice(*RINGS)
    iin_ua: float = number("uA")


@dataclass
class Pair(Case):
    kind: ClassVar[str] = "pair"
    device: str = choice(*DEVICES)
    w: float = number("um")
    l: float = number("um")
    fingers: int
    multiplier: int
    dummies: int
    guard_ring: str = choice(*RINGS)
    id_ua: float = number("uA")
    vcm_v: float = number("V")


@dataclass
class PassArray(Case):
    kind: ClassVar[str] = "pass_array"
    w: float = number("um")
    l: float = number("um")
    fingers: int
    columns: int
    rows: int
    guard_ring: str = choice("ntap", "none")


@dataclass
class Ladder(Case):
    kind: ClassVar[str] = "ladder"
    device: str = choice(*RESISTORS)
    w: float = number("um")
    l: float = number("um")
    units: int
    dummies: int
    guard_ring: str = choice("ptap", "none")
    vtop_v: float = number("V")


@dataclass
class CapArray(Case):
    kind: ClassVar[str] = "cap_array"
    w: float = number("um")
    l: float = number("um")
    columns: int
    rows: int
    dummy_ring: bool


KINDS = {kind.kind: kind for kind in (GuardRing, DummyRow, Mirror, Pair, PassArray, Ladder, CapArray)}


# Test value types

def is_integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def is_integer_list(value):
    return isinstance(value, list) and all(map(is_integer, value))


# Expected type, its words, its test and its conversion
TYPES = {
    str: ("a string", lambda value: isinstance(value, str), str),
    bool: ("true or false", lambda value: isinstance(value, bool), bool),
    float: ("a number", is_number, float),
    int: ("an integer", is_integer, int),
    list[int]: ("a list of integers", is_integer_list, list),
}


# Word the messages

def spelled(value):
    """A value as TOML spells it"""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(map(spelled, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {spelled(item)}" for key, item in value.items()) + "}"
    return str(value)


def shown(value):
    """A value with its TOML type, for a message"""
    types = ((bool, "the boolean"), (int, "the integer"), (float, "the float"), (str, "the string"),
             (list, "the array"), (dict, "the table"))
    for kind, words in types:
        if isinstance(value, kind):
            return f"{words} {spelled(value)}"
    return f"the date or time {spelled(value)}"


def expected(key):
    """What a key allows, in words"""
    if "allowed" in key.metadata:
        return "one of " + listed(map(spelled, key.metadata["allowed"]), "or")
    if key.name == "name":
        return CELL_NAME_WORDS
    words = TYPES[key.type][0]
    unit = key.metadata.get("unit")
    return f"{words} in {unit}" if unit else words


def listed(words, conjunction="and"):
    words = list(words)
    return ", ".join(words[:-1]) + f" {conjunction} " + words[-1] if len(words) > 1 else "".join(words)


# Read the files

def value_of(where, key, value):
    """Check one value and convert it to the key's type"""
    test, convert = TYPES[key.type][1:]
    fits = test(value)
    if fits and "allowed" in key.metadata:
        fits = value in key.metadata["allowed"]
    if fits and key.name == "name":
        fits = CELL_NAME.fullmatch(value) is not None
    if not fits:
        raise CaseError(f'{where}: key "{key.name}" must be {expected(key)}, not {shown(value)}.')
    return convert(value)


def case_of(path, kind, index, table):
    """Build one case from its table"""
    name = table.get("name")
    label = f'"{name}"' if isinstance(name, str) else str(index + 1)
    where = f"{path}: [[{kind.kind}]] case {label}"
    keys = {key.name: key for key in dataclasses.fields(kind)}

    # Refuse unknown keys
    for key in table:
        if key not in keys:
            raise CaseError(f'{where}: unknown key "{key}". The allowed keys are {listed(keys)}.')

    # Check each key in turn
    values = {}
    for key in keys.values():
        if key.name not in table:
            raise CaseError(f'{where}: key "{key.name}" is missing. It must be {expected(key)}.')
        values[key.name] = value_of(where, key, table[key.name])
    return kind(**values)


def load(path):
    """Read a case file and return its cases"""
    path = Path(path)

    # Parse the file
    try:
        with open(path, "rb") as stream:
            document = tomllib.load(stream)
    except OSError as error:
        raise CaseError(f"{path}: cannot read the case file ({error.strerror}).") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"{path}: not a valid TOML file ({error}).") from None

    # Build the cases of each primitive table
    cases = []
    for kind_name, tables in document.items():
        if kind_name not in KINDS:
            allowed = listed(f"[[{name}]]" for name in KINDS)
            raise CaseError(f'{path}: unknown primitive "{kind_name}". The allowed primitive tables are {allowed}.')
        if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
            raise CaseError(f"{path}: {kind_name} must be an array of tables, each one written [[{kind_name}]].")
        for index, table in enumerate(tables):
            cases.append(case_of(path, KINDS[kind_name], index, table))

    # Refuse a cell name used twice
    seen = {}
    for case in cases:
        if case.name in seen:
            raise CaseError(f'{path}: [[{case.kind}]] case "{case.name}": the cell name "{case.name}" is already '
                            f"used by a [[{seen[case.name]}]] case. Each cell name must be unique in the file.")
        seen[case.name] = case.kind
    return cases


# Run from the command line

def line_of(path, case):
    """One case on one line"""
    words = []
    for key in dataclasses.fields(case)[1:]:
        value = getattr(case, key.name)
        words.append(f"{key.name}={spelled(value)}")
    return f"{path}: {case.kind} {case.name} " + " ".join(words)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m giesta.cases",
                                     description="Check case files and print one line a case.")
    parser.add_argument("files", nargs="+", metavar="FILE", help="a case file (TOML)")
    options = parser.parse_args(arguments)

    # Read every file before printing anything
    try:
        found = [(path, case) for path in options.files for case in load(path)]
    except CaseError as error:
        print(error, file=sys.stderr)
        return 2

    # Refuse a cell name used in two files, since both would write the same views
    owners = {}
    for path, case in found:
        if owners.setdefault(case.name, path) != path:
            print(f'{path}: [[{case.kind}]] case "{case.name}": the cell name "{case.name}" is already used in '
                  f"{owners[case.name]}. Each cell name must be unique across the case files.", file=sys.stderr)
            return 2

    for path, case in found:
        print(line_of(path, case))
    return 0


if __name__ == "__main__":
    sys.exit(main())
