"""Cell file reader"""
import klayout.db as db


class InputError(Exception):
    """A file that a check or writer cannot read or parse"""


def read_netlist(cell, build):
    """Return the text and path of a cell's netlist in the build folder."""
    spice = build / "spice" / f"{cell}.spice"
    try:
        return spice.read_text(), spice
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read the netlist {spice}: {error}") from None


def read_layout(cell, build):
    """Return the layout of a cell's GDS in the build folder, which must hold the cell."""
    gds = build / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise InputError(f"cannot read the GDS {gds}: there is no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise InputError(f"cannot read the GDS {gds}: {error}") from None
    if not layout.has_cell(cell):
        raise InputError(f"{gds} has no cell {cell}")
    return layout
