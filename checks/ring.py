"""Prove each guard ring of the rings table closed in its GDS, with tap, li and wells taken one at a time."""
import re
import sys

import klayout.db as db

from inputs import GDS_LAYERS, GRID_UM, Verdict, command, gds_folder, grid_steps, judge_cells, open_cell, table_rows

HEADER = ("cell", "kind", "x1", "y1", "x2", "y2")
LAYERS = {name: GDS_LAYERS[name] for name in ("tap", "nsdm", "psdm", "li1", "nwell", "dnwell")}
IMPLANTS = {"ptap": "psdm", "nwell": "nsdm", "dnwell": "nsdm"}


class RingError(Exception):
    pass


def parse_table(path):
    """Rows of the rings table as (cell, kind, (x1, y1, x2, y2) in grid steps), in file order."""
    return table_rows(path, HEADER, RingError, "rings table", parse_row, lambda row: f"{row[0]} {row[1]} {fmt(row[2])}",
                      "no rings after the header")


def parse_row(fields, where):
    """One row of the rings table, checked field by field."""
    cell, kind = fields[:2]
    if not re.fullmatch(r"\w+", cell):
        raise RingError(f"{where}: cell name '{cell}' is not a plain name")
    if kind not in IMPLANTS:
        raise RingError(f"{where}: {cell}: unknown kind '{kind}', expected ptap, nwell or dnwell")
    box = tuple(steps(value, f"{where}: {cell} {name}") for name, value in zip(HEADER[2:], fields[2:]))
    if box[0] >= box[2]:
        raise RingError(f"{where}: {cell}: x1 must be less than x2")
    if box[1] >= box[3]:
        raise RingError(f"{where}: {cell}: y1 must be less than y2")
    return cell, kind, box


def steps(value, where):
    """A coordinate in um as a whole number of grid steps."""
    try:
        found = grid_steps(value)
    except ValueError:
        raise RingError(f"{where}: '{value}' is not a number") from None
    if found is None:
        raise RingError(f"{where}: {value} is off the 0.005 um grid")
    return found


def read_layers(path, cell):
    """Database units per grid step, and the ring layers of cell CELL flattened, as Regions."""
    layout, top, per_step = open_cell(path, cell, RingError)
    # A Region made straight from a shape iterator reads the layout lazily and goes empty once the layout
    # is freed, so we copy the flattened shapes into plain Regions.
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        regions[name] = db.Region()
        index = layout.find_layer(layer, datatype)
        if index is not None:
            regions[name].insert(top.begin_shapes_rec(index))
    return per_step, regions


def pieces(region):
    """The merged polygons of a region. Two polygons that meet only at a corner stay apart."""
    return list(region.merged(True, 0).each())


def region_of(polygons):
    region = db.Region()
    for polygon in polygons:
        region.insert(polygon)
    return region


def overlaps(polygon, region):
    return not (db.Region(polygon) & region).is_empty()


def holding(polygon, box, others):
    """For the hole of the polygon that holds the whole box, the names of the other boxes that it holds too.

    None if no hole holds the box. others is a list of (name, Region).
    """
    for index in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
        if (box - hole).is_empty():
            return [name for name, other in others if (other - hole).is_empty()]
    return None


def around(polygons, box, others):
    """The polygons with a hole that holds the box and no other box, and the names of others held beside it.

    A hole that holds the box of another ring as well is the merged hole of two rings cut apart, or the loop of
    an outer ring, so it does not close the ring around this box.
    """
    alone, shared = [], set()
    for polygon in polygons:
        held = holding(polygon, box, others)
        if held == []:
            alone.append(polygon)
        elif held:
            shared.update(held)
    return alone, sorted(shared)


def not_closed(layer, shared):
    if shared:
        return f"{layer} closes around the box only with {shared[0]}"
    return f"{layer} does not close around the box"


def open_layer(regions, kind, box, others=()):
    """Why one ring does not close around the box, or None if it closes.

    others holds (name, box) of the cell's other declared rings, those inside this box and those of the same box
    left out. A loop whose hole holds one of them does not count.
    """
    # Tap, li and wells are never merged, because a tap gap under continuous li is DRC and LVS clean.
    box = db.Region(box)
    others = [(name, db.Region(other)) for name, other in others]
    # The box is taken out first, so that content that touches the ring, such as filled n-well or a strap, still
    # counts. The other boxes are taken out too, but for those around this one, so that an n-well band reaching
    # into a neighbour's box leaves that whole box in the hole, where a cut across a shared band shows.
    cut = box.dup()
    for _, other in others:
        if not (box - other).is_empty():
            cut += other
    implant = IMPLANTS[kind]
    taps = regions["tap"] & regions[implant]
    if taps.is_empty():
        return f"no tap under {implant}"
    tap_loops, shared = around(pieces(taps - cut), box, others)
    if not tap_loops:
        return not_closed("tap", shared)
    # The box is taken out before the loop is sought, so a tap that runs into the box would still close.
    # The tap of a ring lies wholly outside the box it encloses, while its li and wells may reach in.
    whole = pieces(taps)
    tap_loops = [loop for loop in tap_loops
                 if (box & region_of(piece for piece in whole if overlaps(piece, db.Region(loop)))).is_empty()]
    if not tap_loops:
        return "tap reaches into the box"
    # A cell may hold several tap loops around one box. Any one that closes on every layer proves the ring,
    # and otherwise we report the one that got furthest, so the message does not depend on polygon order.
    reasons = [open_over(regions, kind, box, cut, loop, others) for loop in tap_loops]
    if None in reasons:
        return None
    return max(reasons)[1]


def open_over(regions, kind, box, cut, loop, others):
    """Why the li, n-well band or deep n-well of one tap loop is open, as (stage, message), or None."""
    loop = db.Region(loop)
    stages = [("li1", "no li over the tap", "li over the tap")]
    if kind != "ptap":
        stages.append(("nwell", "no n-well under the tap", "n-well band"))
    for stage, (layer, missing, name) in enumerate(stages, start=1):
        over = [polygon for polygon in pieces(regions[layer] - cut) if overlaps(polygon, loop)]
        if not over:
            return stage, missing
        closing, shared = around(over, box, others)
        if not closing:
            return stage, not_closed(name, shared)
        if layer == "nwell":
            bands = closing
    if kind != "dnwell":
        return None
    deep = regions["dnwell"]
    if deep.is_empty():
        return 3, "no dnwell"
    if not (box - deep).is_empty():
        return 3, "dnwell does not cover the box"
    # The band is taken whole here, box and all, so that a dnwell edge on the box under filled n-well counts
    # as inside. An edge on the n-well's border counts as outside.
    edges = region_of(polygon for polygon in pieces(deep) if overlaps(polygon, box)).edges()
    whole = pieces(regions["nwell"])
    for band in bands:
        well = region_of(polygon for polygon in whole if overlaps(polygon, db.Region(band)))
        if edges.outside_part(well).is_empty():
            return None
    return 3, "dnwell edge leaves the n-well band"


def others_of(rings, box):
    """(name, box) of the other declared boxes of a cell that a ring around box must not enclose.

    Boxes inside this one, this one among them, belong to the ring or to rings nested in it.
    """
    found = {}
    for kind, other in rings:
        inside = box[0] <= other[0] and box[1] <= other[1] and other[2] <= box[2] and other[3] <= box[3]
        if not inside and other not in found:
            found[other] = f"the box of {kind} {fmt(other)}"
    return [(name, other) for other, name in found.items()]


def fmt(box):
    return " ".join(format((step * GRID_UM).normalize(), "f") for step in box)


def check(table, folder):
    rows = parse_table(table)
    folder = gds_folder(folder, RingError)

    def judge(opened, group):
        per_step, regions = opened
        rings = [(kind, box) for _, kind, box in group]
        for cell, kind, box in group:
            others = [(name, db.Box(*(step * per_step for step in other))) for name, other in others_of(rings, box)]
            reason = open_layer(regions, kind, db.Box(*(step * per_step for step in box)), others)
            yield (f"{cell} {kind} {fmt(box)}: {reason}" if reason else None), not reason

    lines, failed, cells = judge_cells(rows, lambda row: row[0], lambda cell: read_layers(folder / f"{cell}.gds", cell),
                                       judge, RingError)
    if failed:
        return Verdict(False, f"{failed} of {len(rows)} rings not proved closed", lines)
    return Verdict(True, f"{len(rows)} rings closed in {cells} cells")


def main(argv):
    return command(argv, "ring.py RINGS_TSV GDS_DIR", RingError, check)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
