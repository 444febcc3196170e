"""Compare the leaf pin tables in leaf/README.md with the labels and boxes in the .mag files."""
import re
import sys
from pathlib import Path

from inputs import GRID_UM, Verdict, command, grid_steps, parse_mag

METAL = "metal1"


class LeafError(Exception):
    pass


def parse_header(cells):
    """Ports from a pin table header | Cell | Box | PORT | PORT (metalN) | PORT (ring) | ..., as {port: (metal, ring)}."""
    ports = {}
    for column in cells[2:]:
        match = re.fullmatch(r"(\w+)(?: \(([\w ]+)\))?", column)
        words = match.group(2).split() if match and match.group(2) else []
        metals = [word for word in words if re.fullmatch(r"metal[1-5]", word)]
        ring = words.count("ring")
        if not match or match.group(1) in ports or len(metals) > 1 or ring > 1 or len(metals) + ring != len(words):
            raise LeafError(f"unreadable pin table column '{column}'")
        ports[match.group(1)] = (metals[0] if metals else METAL, ring == 1)
    return ports


def parse_table(text):
    """Rows of every pin table as {cell: {"Box": rect, port: (metal, rect, ring)}}, rects in grid steps.

    A header with no rows is left out, so a README cut down to some cells keeps the other tables' headers.
    """
    lines = [line.strip() for line in text.splitlines()]
    table = {}
    for index, line in enumerate(lines):
        cells = [c.strip() for c in line.strip("|").split("|")]
        if not line.startswith("|") or cells[:2] != ["Cell", "Box"] or len(cells) < 3:
            continue
        ports = parse_header(cells)
        columns = ["Box", *ports]
        for row_line in lines[index + 2:]:
            if not row_line.startswith("|"):
                break
            values = [c.strip() for c in row_line.strip("|").split("|")]
            match = re.fullmatch(r"`(\w+)`", values[0])
            if not match or len(values) != 1 + len(columns):
                raise LeafError(f"unreadable pin table row: {row_line}")
            cell = match.group(1)
            row = {}
            for column, value in zip(columns, values[1:]):
                rect = parse_rect(cell, column, value)
                row[column] = rect if column == "Box" else (ports[column][0], rect, ports[column][1])
            if cell in table:
                raise LeafError(f"{cell} appears twice in the pin tables")
            table[cell] = row
    if not table:
        raise LeafError("pin table not found (a header | Cell | Box | then one column per port, and rows)")
    return table


def parse_rect(cell, column, value):
    numbers = value.split()
    if len(numbers) != 4:
        raise LeafError(f"{cell} {column}: expected x1 y1 x2 y2, got '{value}'")
    try:
        steps = [grid_steps(n) for n in numbers]
    except ValueError:
        raise LeafError(f"{cell} {column}: not a number in '{value}'") from None
    if None in steps:
        raise LeafError(f"{cell} {column}: '{value}' is off the 0.005 um grid")
    return tuple(steps)


# Magic types that carry each metal: the metal, its resistor type and the contacts that reach it
CARRIERS = {
    "metal1": ("metal1", "rmetal1", "viali", "via1"),
    "metal2": ("metal2", "rmetal2", "via1", "via2"),
    "metal3": ("metal3", "rmetal3", "via2", "via3"),
    "metal4": ("metal4", "rmetal4", "via3", "via4", "mimcapcontact"),
    "metal5": ("metal5", "rmetal5", "via4"),
}
SIDES = ("left", "bottom", "right", "top")


def inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def touch(a, b):
    """True when two closed rectangles share a point, so an edge or a corner counts."""
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def shapes_under(label, rects):
    """The merged shapes, each a list of rectangles joined by touching, that touch the label."""
    groups = []
    for rect in rects:
        apart = [group for group in groups if not any(touch(rect, other) for other in group)]
        joined = [other for group in groups if group not in apart for other in group]
        groups = apart + [[rect] + joined]
    return [group for group in groups if any(touch(label, rect) for rect in group)]


def bounds(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def open_cells(rects, box):
    """The pieces of the box that no rectangle covers, on the grid of all their edges."""
    xs = sorted({box[0], box[2]} | {v for r in rects for v in (r[0], r[2]) if box[0] < v < box[2]})
    ys = sorted({box[1], box[3]} | {v for r in rects for v in (r[1], r[3]) if box[1] < v < box[3]})
    return [(x1, y1, x2, y2) for x1, x2 in zip(xs, xs[1:]) for y1, y2 in zip(ys, ys[1:])
            if not any(inside((x1, y1, x2, y2), r) for r in rects)]


def area(rect):
    return (rect[2] - rect[0]) * (rect[3] - rect[1])


def sides_apart(shape, label):
    """How the shape's edges lie against the label's, as 'D um past it on the left' for each side that differs."""
    apart = []
    for index, side in enumerate(SIDES):
        reach = label[index] - shape[index] if index < 2 else shape[index] - label[index]
        if reach:
            where = "at the" if side in ("bottom", "top") else "on the"
            apart.append(f"{abs(reach) * GRID_UM:.3f} um {'past' if reach > 0 else 'short of'} it {where} {side}")
    return ", ".join(apart)


def port_shape(metal, label, ring, shapes):
    """What is wrong with the metal under one port label, or None.

    The rectangles of the metal that touch the label, merged, must be the label itself. A ring port's shape must
    be a closed ring around one rectangular hole, and its label the ring's lower side.
    """
    groups = shapes_under(label, [r for layer in CARRIERS[metal] for r in shapes.get(layer, [])])
    if not groups:
        return f"the label is on no {metal}"
    if len(groups) > 1:
        return f"the label lies across {len(groups)} {metal} shapes"
    rects = groups[0]
    outline = bounds(rects)
    if ring:
        holes = open_cells(rects, outline)
        hole = bounds(holes) if holes else None
        if hole is None or sum(map(area, holes)) != area(hole) or not (
                outline[0] < hole[0] and outline[1] < hole[1] and hole[2] < outline[2] and hole[3] < outline[3]):
            return f"the {metal} is not a closed ring around one rectangular hole"
        outline = (outline[0], outline[1], outline[2], hole[1])
    apart = sides_apart(outline, label)
    if apart:
        part = "ring's lower side" if ring else "shape"
        return f"the {metal} {part} differs from the label, {apart}"
    if not ring and open_cells(rects, outline):
        return f"the {metal} does not fill its label"
    return None


def compare(cell, row, mag_text):
    """Differences between one table row and one .mag file, as messages."""
    box, shapes, labels = parse_mag(mag_text, LeafError)
    problems = []
    if box != row["Box"]:
        problems.append(f"{cell}: box is {fmt(box)}, table says {fmt(row['Box'])}")
    ports = [column for column in row if column != "Box"]
    for port in ports:
        metal, rect, ring = row[port]
        if port not in labels:
            problems.append(f"{cell}: no label {port}")
            continue
        layer, label = labels[port]
        if layer != metal:
            problems.append(f"{cell}: label {port} is on {layer}, not {metal}")
        if label != rect:
            problems.append(f"{cell}: {port} is at {fmt(label)}, table says {fmt(rect)}")
        if layer in CARRIERS:
            shape = port_shape(layer, label, ring, shapes)
            if shape:
                problems.append(f"{cell}: port {port}: {shape}")
        if not inside(label, box):
            problems.append(f"{cell}: label {port} lies outside the box")
    extra = sorted(set(labels) - set(ports))
    if extra:
        problems.append(f"{cell}: labels not in the table: {' '.join(extra)}")
    return problems


def fmt(rect):
    return " ".join(f"{v * GRID_UM:.3f}" for v in rect)


def check(readme, *mags):
    table = parse_table(Path(readme).read_text())
    problems = []
    seen = set()
    for path in map(Path, mags):
        cell = path.stem
        if cell not in table:
            problems.append(f"{cell}: not in the pin table")
            continue
        seen.add(cell)
        problems += compare(cell, table[cell], path.read_text())
    problems += [f"{cell}: in the pin table but no .mag was given" for cell in sorted(set(table) - seen)]
    if problems:
        return Verdict(False, f"{len(problems)} differences", problems)
    return Verdict(True, f"{len(seen)} leaves agree with the pin table")


def main(argv):
    # A file that cannot be read or decoded fails the check like a garbled one.
    return command(argv, "leafpins.py README.md CELL.mag ...", (LeafError, OSError, UnicodeDecodeError), check)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
