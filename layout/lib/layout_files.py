"""The layout files that our scripts and checks read: Magic's .mag and the GDS, on the kit's grid."""
import re
from decimal import Decimal
from pathlib import Path

GRID_UM = Decimal("0.005")
# Magic's unit in a file without a magscale line, the kit's lambda
MAGIC_UNIT_UM = Decimal("0.01")
NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)")
# The HEADER record that every GDS file opens with
GDS_START = b"\x00\x06\x00\x02"

# GDS layers by the names of the kit's KLayout layer table (sky130A.lyp), drawing datatypes under the bare name
GDS_LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44), "hvi": (75, 20),
    "hvntm": (125, 20), "areaid.lvNative": (81, 60), "pnp": (82, 44), "poly.res": (66, 13), "urpm": (79, 20),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "capm": (89, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "prBoundary": (235, 4), "li1.pin": (67, 16), "met1.pin": (68, 16), "met2.pin": (69, 16), "met3.pin": (70, 16),
    "met4.pin": (71, 16), "met5.pin": (72, 16), "diff.label": (65, 6), "tap.label": (65, 5), "poly.label": (66, 5),
    "li1.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5), "met4.label": (71, 5),
    "met5.label": (72, 5),
}


class LayoutError(Exception):
    pass


def grid_steps(text):
    """A length in um, written as a plain decimal number, in whole grid steps; None if it lies off the grid.

    Raises ValueError for text that is not a plain decimal number.
    """
    if not NUMBER.fullmatch(text):
        raise ValueError(f"'{text}' is not a number")
    steps = Decimal(text) / GRID_UM
    if steps != steps.to_integral_value():
        return None
    return int(steps)


def parse_mag(text, error=LayoutError):
    """The FIXED_BBOX, rectangles by layer and labels as {name: (layer, rect)} of a flat .mag file, in grid steps.

    The file's magscale sets its unit, 0.01 um without one. Any line that the reader does not know raises error.
    """
    layer = None
    box = None
    scale = (1, 1)
    shapes = {}
    labels = {}
    lines = text.splitlines()
    if not lines or lines[0] != "magic":
        raise error("not a .mag file (first line is not 'magic')")
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        key = words[0]
        try:
            if key == "tech":
                if words[1:] != ["sky130A"]:
                    raise error(f"line {number}: technology is not sky130A")
            elif key == "magscale" and len(words) == 3:
                scale = (int(words[1]), int(words[2]))
                if min(scale) < 1:
                    raise ValueError
            elif key == "timestamp" or key == "port":
                pass
            elif key == "<<" and len(words) == 3 and words[2] == ">>":
                layer = words[1]
            elif key == "rect" and len(words) == 5:
                shapes.setdefault(layer, []).append(tuple(int(w) for w in words[1:]))
            elif key == "flabel" and len(words) >= 13:
                if words[-1] in labels:
                    raise error(f"line {number}: label {words[-1]} appears twice")
                labels[words[-1]] = (words[1], tuple(int(w) for w in words[3:7]))
            elif key == "string" and len(words) == 6 and words[1] == "FIXED_BBOX":
                box = tuple(int(w) for w in words[2:])
            elif key == "string":
                pass
            else:
                raise ValueError
        except ValueError:
            raise error(f"line {number}: unexpected '{line.strip()}'") from None
    if layer != "end":
        raise error("file ends without '<< end >>'")
    if box is None:
        raise error("no FIXED_BBOX property")
    # One file unit is numerator / denominator of Magic's 0.01 um.
    per_unit = MAGIC_UNIT_UM * scale[0] / scale[1] / GRID_UM

    def steps(values):
        scaled = [value * per_unit for value in values]
        if any(value != value.to_integral_value() for value in scaled):
            raise error(f"'{' '.join(map(str, values))}' at magscale {scale[0]} {scale[1]} lies off the "
                        f"{GRID_UM} um grid")
        return tuple(int(value) for value in scaled)

    shapes = {name: [steps(rect) for rect in rects] for name, rects in shapes.items()}
    labels = {name: (metal, steps(rect)) for name, (metal, rect) in labels.items()}
    return steps(box), shapes, labels


def read_mag(path, error=LayoutError):
    """parse_mag of a file, with the file named in any error."""
    try:
        text = Path(path).read_text()
    except OSError as reason:
        raise error(f"cannot read {path}: {reason.strerror}") from None
    except UnicodeDecodeError:
        raise error(f"cannot read {path}: not a text file") from None
    try:
        return parse_mag(text, error)
    except error as reason:
        raise error(f"{path}: {reason}") from None


def open_cell(path, cell, error=LayoutError):
    """The layout of a GDS file, its cell CELL, and the database units in one grid step."""
    # KLayout is imported here, so that the .mag readers run on the machine's python3 alone.
    import klayout.db as db

    path = Path(path)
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
