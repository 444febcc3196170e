"""The tables and GDS files that our layout checks read."""
from decimal import Decimal
from pathlib import Path

import klayout.db as db

GRID_UM = Decimal("0.005")
# The HEADER record that every GDS file opens with
GDS_START = b"\x00\x06\x00\x02"


def table_rows(path, header, error, name):
    """(where, fields) of each row after the header line of a tab-separated table, blank and # lines skipped."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"cannot read the {name}: {reason}") from None
    rows = None
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        where = f"{path} line {number}"
        fields = [field.strip() for field in line.split("\t")]
        if rows is not None:
            rows.append((where, fields))
        elif tuple(fields) == header:
            rows = []
        else:
            raise error(f"{where}: expected the header '{' '.join(header)}', tab-separated, got '{line}'")
    if rows is None:
        raise error(f"{path}: no header line")
    return rows


def open_cell(path, cell, error):
    """The layout of a GDS file, its cell CELL, and the database units in one grid step."""
    if not path.is_file():
        raise error(f"{path} does not exist")
    with open(path, "rb") as stream:
        if stream.read(len(GDS_START)) != GDS_START:
            raise error(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"{path} cannot be read: {reason}") from None
    top = layout.cell(cell)
    if top is None:
        raise error(f"{path} has no cell {cell}")
    per_step = GRID_UM / Decimal(repr(layout.dbu))
    if per_step != per_step.to_integral_value():
        raise error(f"{path} has a database unit of {layout.dbu} um, which does not divide the grid")
    return layout, top, int(per_step)


# GDS layers by the names of the kit's KLayout layer table (sky130A.lyp), drawing datatypes
GDS_LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44), "hvi": (75, 20),
    "hvntm": (125, 20), "areaid.lvNative": (81, 60), "pnp": (82, 44), "poly.res": (66, 13), "urpm": (79, 20),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "capm": (89, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "prBoundary": (235, 4), "li1.pin": (67, 16), "met1.pin": (68, 16), "met2.pin": (69, 16), "met3.pin": (70, 16),
    "met4.pin": (71, 16), "met5.pin": (72, 16),
}
