"""Hold the diffusion and tap of each GDS to the kit's rules at the edge of its thick oxide (hvi)."""
import sys
from decimal import ROUND_FLOOR, Decimal
from pathlib import Path

import klayout.db as db

from inputs import GDS_LAYERS, Verdict, command, open_cell

# hvdifftap.22 and hvdifftap.23 of the kit's periphery rules, in um
ENCLOSURE = Decimal("0.18")
SPACE = Decimal("0.18")


class ThickOxideError(Exception):
    pass


def read_layers(path):
    """The layout's database unit in um and its hvi, diff and tap flattened and merged, as Regions."""
    path = Path(path)
    layout, top, _ = open_cell(path, path.stem, ThickOxideError)
    regions = {}
    for name in ("hvi", "diff", "tap"):
        regions[name] = db.Region()
        index = layout.find_layer(*GDS_LAYERS[name])
        if index is not None:
            shapes = top.begin_shapes_rec(index)
            # Label texts are left out, because a Region would count each as a small box.
            shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
            regions[name].insert(shapes)
        regions[name].merge()
    return Decimal(repr(layout.dbu)), regions


def microns(value, dbu, rounding=None):
    return f"{(Decimal(value) * dbu).quantize(Decimal('0.001'), rounding=rounding)}"


def place(edge_pair, dbu):
    """The centre of an edge pair in um, as the kit's reports give a marker."""
    centre = edge_pair.bbox().center()
    return f"({microns(centre.x, dbu)}, {microns(centre.y, dbu)})"


def findings(cell, dbu, regions):
    """A line for each rule that the cell breaks, with the count, the least figure and where."""
    hvi = regions["hvi"]
    # open_cell holds the database unit to a divisor of the 5 nm grid, so both limits are whole units.
    enclosure, space = int(ENCLOSURE / dbu), int(SPACE / dbu)
    lines = []
    for layer in ("diff", "tap"):
        pieces = regions[layer]
        straddling = pieces.overlapping(hvi).not_inside(hvi)
        if not straddling.is_empty():
            corners = sorted((box.left, box.bottom) for box in (piece.bbox() for piece in straddling.each()))
            where = ", ".join(f"({microns(x, dbu)}, {microns(y, dbu)})" for x, y in corners)
            lines.append(f"{cell}: hvdifftap.21: {len(corners)} {layer} shapes straddle hvi, lower left at {where}")
        checks = (
            ("hvdifftap.22", "{layer} enclosed by hvi by {least} um", ENCLOSURE,
             pieces.inside(hvi).enclosed_check(hvi, enclosure)),
            ("hvdifftap.23", "{layer} {least} um from hvi", SPACE,
             pieces.not_overlapping(hvi).separation_check(hvi, space)),
        )
        for rule, words, limit, found in checks:
            if found.is_empty():
                continue
            pairs = list(found.each())
            # Rounded down, so that a space across a corner never prints as the limit
            least = microns(min(pair.to_dtype(1.0).distance() for pair in pairs), dbu, ROUND_FLOOR)
            where = ", ".join(sorted(place(pair, dbu) for pair in pairs))
            said = words.format(layer=layer, least=least)
            lines.append(f"{cell}: {rule}: {said}, under {limit} um, {len(pairs)} edge pairs at {where}")
    return lines


def check(*paths):
    lines, failed, holding = [], 0, 0
    for path in paths:
        cell = Path(path).stem
        dbu, regions = read_layers(path)
        if regions["hvi"].is_empty():
            continue
        holding += 1
        found = findings(cell, dbu, regions)
        lines += found
        failed += bool(found)
    if failed:
        return Verdict(False, f"{failed} of {holding} cells with hvi break its rules, of {len(paths)} read", lines)
    return Verdict(True, f"{holding} cells with hvi keep its rules, of {len(paths)} read", lines)


def main(argv):
    return command(argv, "thick_oxide.py GDS ...", ThickOxideError, check)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
