"""SPICE writer"""


# Give no device m=, because ngspice can drop m= on a subcircuit silently.
# A repeated device is written as a repeated instance instead.

# Mark each matched primitive's subcircuit, so that the layout check knows
# which instances it must find in the GDS
MATCHED_KINDS = ("mirror", "pair")
MARKER = "* giesta primitive:"


def _value(key, value):
    if key in ("w", "l"):
        return f"{value / 1000:g}u"
    return str(value)


def subcircuit(primitive):
    lines = [f"{MARKER} {primitive.kind}"] if primitive.kind in MATCHED_KINDS else []
    lines.append(f".subckt {primitive.name} {' '.join(primitive.ports)}")
    for device in primitive.devices:
        params = " ".join(f"{key}={_value(key, value)}" for key, value in device.params.items())
        line = f"X{device.name} {' '.join(device.nodes)} {device.model}"
        lines.append(line + (f" {params}" if params else ""))
    lines.append(f".ends {primitive.name}")
    return "\n".join(lines)


def write_text(primitive):
    """Return the netlist text of a primitive with every subcell it uses."""
    blocks = [f"* {primitive.name}: written by giesta.export.netlist from the case file; do not edit"]
    for member in primitive.hierarchy():
        if member.devices or member is primitive:
            blocks.append(subcircuit(member))
    return "\n\n".join(blocks) + "\n"


def write(primitive, path):
    with open(path, "w") as handle:
        handle.write(write_text(primitive))
