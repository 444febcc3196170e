"""How far the layers of each leaf's GDS reach past the leaf's box, as a table for leaf/README.md."""
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from inputs import GDS_LAYERS, command, open_cell, table_rows

HEADER = ("cell", "layer")
SIDES = ("left", "bottom", "right", "top")
NAMES = {number: name for name, number in GDS_LAYERS.items()}
# Magic writes the FIXED_BBOX of a cell as its prBoundary.
BOUNDARY = GDS_LAYERS["prBoundary"]


class OverhangError(Exception):
    pass


def read_table(path):
    """(cell, layer) rows, with layer a name of GDS_LAYERS or 'any'."""
    return table_rows(path, HEADER, OverhangError, "overhang table", parse_row, " ".join, "no rows")


def parse_row(fields, where):
    cell, layer = fields
    if layer != "any" and layer not in GDS_LAYERS:
        raise OverhangError(f"{where}: unknown layer '{layer}'")
    return cell, layer


def layer_bounds(layout, top):
    """{(layer, datatype): bounding box} of every layer that holds a shape in the cell or below it."""
    found = {}
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        # Label texts are left out, because a Region would count each as a small box.
        shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        region = db.Region(shapes)
        if not region.is_empty():
            info = layout.get_info(index)
            found[(info.layer, info.datatype)] = region.bbox()
    return found


def leaf_box(cell, layout, top):
    boxes = db.Region(top.begin_shapes_rec(layout.layer(*BOUNDARY)))
    if boxes.count() != 1 or not boxes.is_box():
        raise OverhangError(f"{cell}: expected one prBoundary rectangle (Magic's FIXED_BBOX), found {boxes.count()}")
    return boxes.bbox()


def reach(box, bounds):
    """How far the bounds reach past each side of the box, in database units; negative when inside."""
    return (box.left - bounds.left, box.bottom - bounds.bottom, bounds.right - box.right, bounds.top - box.top)


def greatest(cell, box, found):
    """For each side, the greatest reach of any layer but the boundary, with the layer; ties go to the first name."""
    reaches = [(reach(box, bounds), layer_name(number)) for number, bounds in found.items() if number != BOUNDARY]
    if not reaches:
        raise OverhangError(f"{cell} has no layer but its boundary")
    best = []
    for side in range(len(SIDES)):
        value = max(sides[side] for sides, _ in reaches)
        best.append((value, min(name for sides, name in reaches if sides[side] == value)))
    return best


def layer_name(number):
    return NAMES.get(number, f"{number[0]}/{number[1]}")


def measure(rows, folder):
    """One (cell, layer, [(reach in um, layer or None)] * 4) per table row."""
    results = []
    opened = {}
    for cell, layer in rows:
        if cell not in opened:
            layout, top, _ = open_cell(Path(folder) / f"{cell}.gds", cell, OverhangError)
            found = layer_bounds(layout, top)
            opened[cell] = (leaf_box(cell, layout, top), found, layout.dbu)
        box, found, dbu = opened[cell]
        if layer == "any":
            sides = greatest(cell, box, found)
        elif GDS_LAYERS[layer] in found:
            sides = [(value, None) for value in reach(box, found[GDS_LAYERS[layer]])]
        else:
            raise OverhangError(f"{cell} has no {layer} {GDS_LAYERS[layer][0]}/{GDS_LAYERS[layer][1]}")
        per_unit = Decimal(repr(dbu))
        results.append((cell, layer, [(Decimal(value) * per_unit, name) for value, name in sides]))
    return results


def fmt(value, name):
    return f"{value:.3f} ({name})" if name else f"{value:.3f}"


def check(table, folder):
    results = measure(read_table(table), folder)
    print("| Cell | Layer | Left | Bottom | Right | Top |")
    print("|---|---|---|---|---|---|")
    for cell, layer, sides in results:
        print(f"| `{cell}` | {layer} | " + " | ".join(fmt(value, name) for value, name in sides) + " |")


def main(argv):
    return command(argv, "overhang.py TABLE GDSDIR", OverhangError, check)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
