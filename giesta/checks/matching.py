"""Dummy and guard ring check"""
import argparse
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from giesta.export.cellfiles import InputError, read_layout, read_netlist
from giesta.export.netlist import MARKER, MATCHED_KINDS
from giesta.tech.layers import LAYERS

# Extraction has no substrate coupling, so no other check sees a missing
# guard ring or dummy. Run as python -m giesta.checks.matching CELL.

DEVICE_TYPES = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
PASSIVE_DEVICES = ("rppd", "rhigh", "cap_cmim")
RING_TYPES = {"nmos": "P", "pmos": "N"}
CONDUCTORS = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
ENDS = {"x": ("left", "right"), "y": ("bottom", "top")}


@dataclass
class Subcircuit:
    name: str
    kind: str | None
    calls: list = field(default_factory=list)


@dataclass
class Record:
    label: str
    kind: str
    device: str
    reasons: list = field(default_factory=list)


def parse_netlist(text, source):
    """Return the subcircuits of a giesta netlist by name."""
    subcircuits = {}
    current = None
    marker = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        where = f"{source}:{number}"
        words = line.split()
        directive = words[0].lower() if words else ""

        # Take the marker of the next subcircuit
        if line.startswith(MARKER):
            kind = line[len(MARKER):].strip()
            if kind not in MATCHED_KINDS:
                raise InputError(f"{where}: unknown primitive kind '{kind}'")
            if marker is not None or current is not None:
                raise InputError(f"{where}: a primitive marker must stand directly before a .subckt line")
            marker = (kind, number)
            continue
        if marker is not None and directive != ".subckt":
            raise InputError(f"{source}:{marker[1]}: the primitive marker is not directly before a .subckt line")

        # Skip comments and blank lines
        if not line or line.startswith("*"):
            continue

        # Open and close subcircuits
        if directive == ".subckt":
            if current is not None:
                raise InputError(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise InputError(f"{where}: .subckt without a name")
            if words[1] in subcircuits:
                raise InputError(f"{where}: .subckt {words[1]} is defined twice")
            current = Subcircuit(words[1], marker[0] if marker else None)
            marker = None
        elif directive == ".ends":
            if current is None:
                raise InputError(f"{where}: .ends outside a subcircuit")
            if len(words) > 1 and words[1] != current.name:
                raise InputError(f"{where}: .ends {words[1]} closes .subckt {current.name}")
            subcircuits[current.name] = current
            current = None
        elif directive == ".end" and current is None:
            continue

        # Read an instance line
        elif directive.startswith("x") and current is not None:
            positional = []
            for word in words:
                if "=" in word:
                    break
                positional.append(word)
            if len(positional) < 2 or not all("=" in word for word in words[len(positional):]):
                raise InputError(f"{where}: cannot parse the instance line '{line}'")
            current.calls.append((positional[0], positional[-1], number))
        else:
            raise InputError(f"{where}: cannot parse the line '{line}'")

    if current is not None:
        raise InputError(f"{source}: .subckt {current.name} has no .ends, so the netlist is truncated")
    if marker is not None:
        raise InputError(f"{source}:{marker[1]}: the primitive marker has no .subckt after it")

    # Refuse a call of a name that is neither a subcircuit nor a kit device
    for subcircuit in subcircuits.values():
        for instance, target, number in subcircuit.calls:
            if target not in subcircuits and target not in DEVICE_TYPES and target not in PASSIVE_DEVICES:
                raise InputError(f"{source}:{number}: {instance} calls {target}, which is neither a .subckt of "
                                 f"the netlist nor one of {', '.join((*DEVICE_TYPES, *PASSIVE_DEVICES))}")
    return subcircuits


def expected_instances(subcircuits, top):
    """Return (path, subcircuit name) of every marked instance under the top."""
    found = [(top, top)] if subcircuits[top].kind else []

    def descend(name, path, stack):
        for instance, target, number in subcircuits[name].calls:
            if target not in subcircuits:
                continue
            if target in stack:
                raise InputError(f"the netlist calls {target} inside itself")
            child_path = f"{path}/{instance}"
            if subcircuits[target].kind:
                found.append((child_path, target))
            descend(target, child_path, stack | {target})

    descend(top, top, {top})
    return found


def device_type(subcircuits, name):
    """Return the MOS type of a subcircuit, or None and the reason."""
    models = set()
    pending = [name]
    seen = set()
    while pending:
        current = pending.pop()
        if current in seen:
            continue
        seen.add(current)
        for instance, target, number in subcircuits[current].calls:
            if target in DEVICE_TYPES:
                models.add(target)
            elif target not in PASSIVE_DEVICES:
                pending.append(target)
    if len(models) == 1:
        return DEVICE_TYPES[models.pop()], None
    if models:
        return None, f"{name} holds both {' and '.join(sorted(models))}, so its ring type is undecided"
    return None, f"{name} holds no {' or '.join(DEVICE_TYPES)} device, so its ring type is undecided"


def placements(layout, top, names):
    """Return (cell name, transformation) of every placement of the named cells under the top."""
    holds = {}

    def holds_named(cell):
        index = cell.cell_index()
        if index not in holds:
            holds[index] = cell.name in names or any(
                holds_named(layout.cell(child)) for child in cell.each_child_cell())
        return holds[index]

    found = []

    def descend(cell, transformation):
        if cell.name in names:
            found.append((cell.name, transformation))
        for instance in cell.each_inst():
            child = instance.cell
            if not holds_named(child):
                continue
            for step in instance.cell_inst.each_cplx_trans():
                descend(child, transformation * step)

    descend(top, db.ICplxTrans())
    return found


class Geometry:
    """Flattened layers and connectivity of the top cell"""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.cache = {}
        activ = self.flat("Activ")
        poly = self.flat("GatPoly")
        well = self.flat("NWell")
        select = self.flat("pSD")

        # Form the N tap without nSD, because the kit's ntap1 draws none
        self.taps = {"P": ((activ & select) - well).merged(), "N": ((activ & well) - select).merged()}

        # Connect diffusion and gate poly through the metal stack
        self.netlist = db.LayoutToNetlist(top.name, layout.dbu)
        self.diffusion = activ - poly
        self.poly = poly
        layers = [self.diffusion, self.poly] + [self.flat(name) for name in CONDUCTORS]
        names = ["diffusion", "GatPoly"] + list(CONDUCTORS)
        for region, name in zip(layers, names):
            self.netlist.register(region, name)
            self.netlist.connect(region)
        contact = layers[2]
        self.netlist.connect(self.diffusion, contact)
        self.netlist.connect(self.poly, contact)
        for lower, upper in zip(layers[2:], layers[3:]):
            self.netlist.connect(lower, upper)
        self.netlist.extract_netlist()

    def flat(self, name):
        index = self.layout.find_layer(*LAYERS[(name, "drawing")])
        return db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))

    def cell_layer(self, cell, name):
        """Return one layer of a cell and its subcells, merged, in the cell's coordinates."""
        key = (cell.cell_index(), name)
        if key not in self.cache:
            index = self.layout.find_layer(*LAYERS[(name, "drawing")])
            region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            self.cache[key] = region.merged()
        return self.cache[key]

    def net(self, region, x, y):
        net = self.netlist.probe_net(region, db.Point(x, y))
        return None if net is None else (net.circuit().name, net.cluster_id)


def ring_reasons(geometry, gates, device):
    """Return the miss of a ring that does not close around the gates."""
    ring = RING_TYPES[device]
    if encloses(geometry.taps[ring], gates):
        return []
    other = "N" if ring == "P" else "P"
    wrong = f" (a closed {other} tap ring encloses them, which is the wrong type)" \
        if encloses(geometry.taps[other], gates) else ""
    return [f"no closed {ring} tap ring around its gates{wrong}"]


def encloses(taps, gates):
    """Tell whether all gates lie inside one hole of one tap polygon."""
    extent = gates.bbox()
    for polygon in taps.each():
        if not extent.inside(polygon.bbox()):
            continue
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (gates - inside).is_empty():
                return True
    return False


def dummy_reasons(geometry, activ, poly):
    """Return the misses of rows that lack a dummy gate at an end."""
    reasons = []
    rows = sorted(activ.interacting(poly).each(), key=lambda row: (row.bbox().bottom, row.bbox().left))
    for number, row in enumerate(rows, start=1):
        gates = list((poly & db.Region(row)).merged().each())
        odd = [gate for gate in gates if not gate.is_box()]
        if odd:
            reasons.append(f"gate at {odd[0].bbox()} of row {number} is not a rectangle, so its dummy is undecided")
            continue
        boxes = [gate.bbox() for gate in gates]
        axis = row_axis(geometry, boxes)
        boxes.sort(key=lambda box: box.center().x if axis == "x" else box.center().y)
        for end, box in zip(ENDS[axis], (boxes[0], boxes[-1])):
            if not is_dummy(geometry, box, axis):
                reasons.append(f"no dummy gate at the {end} end of row {number}")
    return reasons


def row_axis(geometry, boxes):
    """Return the axis along which a row's gates follow one another."""
    if len(boxes) > 1:
        xs = [box.center().x for box in boxes]
        ys = [box.center().y for box in boxes]
        return "x" if max(xs) - min(xs) >= max(ys) - min(ys) else "y"

    # Take the axis with diffusion on both sides of a lone gate
    if all(geometry.net(geometry.diffusion, x, y) for x, y in sides(boxes[0], "x")):
        return "x"
    if all(geometry.net(geometry.diffusion, x, y) for x, y in sides(boxes[0], "y")):
        return "y"
    return "x"


def sides(box, axis):
    """Return a point 1 nm into the diffusion on either side of a gate."""
    center = box.center()
    if axis == "x":
        return [(box.left - 1, center.y), (box.right + 1, center.y)]
    return [(center.x, box.bottom - 1), (center.x, box.top + 1)]


def is_dummy(geometry, box, axis):
    """Tell whether a gate and the diffusion on both sides of it share one net."""
    gate = geometry.net(geometry.poly, box.center().x, box.center().y)
    diffusion = [geometry.net(geometry.diffusion, x, y) for x, y in sides(box, axis)]
    return gate is not None and all(net == gate for net in diffusion)


def check_placement(geometry, cell, transformation, device):
    """Return the misses of one placement of a matched cell."""
    activ = geometry.cell_layer(cell, "Activ").transformed(transformation)
    poly = geometry.cell_layer(cell, "GatPoly").transformed(transformation)
    gates = poly & activ
    if gates.is_empty():
        return ["the cell holds no gate to check"]
    reasons = ring_reasons(geometry, gates, device) if device else []
    return reasons + dummy_reasons(geometry, activ, poly)


def read_inputs(cell_name, build):
    """Return the netlist's subcircuits and the GDS layout of a cell."""
    text, spice = read_netlist(cell_name, build)
    subcircuits = parse_netlist(text, spice)
    if cell_name not in subcircuits:
        raise InputError(f"{spice} has no .subckt {cell_name}")
    return subcircuits, read_layout(cell_name, build)


def position(transformation, dbu):
    """Format a placement origin in um."""
    origin = transformation.disp
    return f"({origin.x * dbu:g}, {origin.y * dbu:g})"


def check(cell_name, subcircuits, layout):
    """Return a record of every expected or placed matched instance."""
    top = layout.cell(cell_name)
    expected = expected_instances(subcircuits, cell_name)
    marked = {name for name, subcircuit in subcircuits.items() if subcircuit.kind}
    placed = placements(layout, top, marked)
    geometry = Geometry(layout, top)
    records = []

    # Check each matched cell that the netlist expects or the GDS places
    for name in sorted({target for path, target in expected} | {target for target, step in placed}):
        kind = subcircuits[name].kind
        device, undecided = device_type(subcircuits, name)
        label_type = device or "type undecided"
        paths = [path for path, target in expected if target == name]
        steps = sorted((step for target, step in placed if target == name),
                       key=lambda step: (step.disp.y, step.disp.x))
        cell = layout.cell(name)
        for step in steps:
            label = paths[0] if len(paths) == len(steps) == 1 else f"{name} at {position(step, layout.dbu)}"
            reasons = [undecided] if undecided else []
            reasons += check_placement(geometry, cell, step, device)
            if not paths:
                reasons.insert(0, "instance not in the netlist")
            records.append(Record(label, kind, label_type, reasons))

        # Count instances that the netlist and the GDS disagree on
        count = f"the netlist has {len(paths)} ({', '.join(paths) or 'none'}), the GDS places {len(steps)}"
        for missing in range(len(paths) - len(steps)):
            records.append(Record(name, kind, label_type, [f"expected instance missing: {count}"]))
        if paths:
            for extra in range(len(steps) - len(paths)):
                records.append(Record(name, kind, label_type, [f"instance not in the netlist: {count}"]))
    return records


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m giesta.checks.matching",
                                     description="Check the dummies and closed guard rings of matched primitives.")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    options = parser.parse_args(arguments)
    start = time.perf_counter()

    # Read the netlist and the GDS
    try:
        subcircuits, layout = read_inputs(options.cell, Path(options.build))
        records = check(options.cell, subcircuits, layout)
    except InputError as error:
        print(f"matching: {options.cell}: {error}", file=sys.stderr)
        print(f"matching: {options.cell}: the check could not run ({time.perf_counter() - start:.3f} s)")
        return 2

    # Report each instance, then the summary
    for record in records:
        verdict = "miss: " + "; ".join(record.reasons) if record.reasons else "pass"
        print(f"matching: {record.label} ({record.kind}, {record.device}): {verdict}")
    if not records:
        print(f"matching: {options.cell}: miss: no mirror or pair instance found")
    missed = sum(1 for record in records if record.reasons) if records else 1
    print(f"matching: {options.cell}: {len(records)} instance(s), {missed} missed "
          f"in {time.perf_counter() - start:.3f} s")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
