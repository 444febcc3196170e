"""Compare the leaf pin tables in leaf/README.md with the labels and boxes in the .mag files."""
import re
import sys
from pathlib import Path

GRID_UM = 0.005
METAL = "metal1"


class LeafError(Exception):
    pass


def parse_header(cells):
    """Ports and their metals from a pin table header | Cell | Box | PORT | PORT (metalN) | ..."""
    ports = {}
    for column in cells[2:]:
        match = re.fullmatch(r"(\w+)(?: \((metal[1-5])\))?", column)
        if not match or match.group(1) in ports:
            raise LeafError(f"unreadable pin table column '{column}'")
        ports[match.group(1)] = match.group(2) or METAL
    return ports


def parse_table(text):
    """Rows of every pin table as {cell: {"Box": rect, port: (metal, rect)}}, rects in grid steps.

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
                row[column] = rect if column == "Box" else (ports[column], rect)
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
        steps = [float(n) / GRID_UM for n in numbers]
    except ValueError:
        raise LeafError(f"{cell} {column}: not a number in '{value}'") from None
    if any(abs(s - round(s)) > 1e-6 for s in steps):
        raise LeafError(f"{cell} {column}: '{value}' is off the 0.005 um grid")
    return tuple(round(s) for s in steps)


def parse_mag(text):
    """The FIXED_BBOX, rectangles by layer and labels as {name: (layer, rect)} of a flat .mag file, in grid steps."""
    layer = None
    box = None
    shapes = {}
    labels = {}
    lines = text.splitlines()
    if not lines or lines[0] != "magic":
        raise LeafError("not a .mag file (first line is not 'magic')")
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        key = words[0]
        if key == "tech":
            if words[1:] != ["sky130A"]:
                raise LeafError(f"line {number}: technology is not sky130A")
        elif key == "magscale":
            if words[1:] != ["1", "2"]:
                raise LeafError(f"line {number}: magscale must be 1 2 (one unit = 0.005 um)")
        elif key == "timestamp" or key == "port":
            pass
        elif key == "<<" and len(words) == 3 and words[2] == ">>":
            layer = words[1]
        elif key == "rect" and len(words) == 5:
            shapes.setdefault(layer, []).append(tuple(int(w) for w in words[1:]))
        elif key == "flabel" and len(words) >= 13:
            if words[-1] in labels:
                raise LeafError(f"line {number}: label {words[-1]} appears twice")
            labels[words[-1]] = (words[1], tuple(int(w) for w in words[3:7]))
        elif key == "string" and len(words) == 6 and words[1] == "FIXED_BBOX":
            box = tuple(int(w) for w in words[2:])
        elif key == "string":
            pass
        else:
            raise LeafError(f"line {number}: unexpected '{line.strip()}'")
    if layer != "end":
        raise LeafError("file ends without '<< end >>'")
    if box is None:
        raise LeafError("no FIXED_BBOX property")
    return box, shapes, labels


def inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def compare(cell, row, mag_text):
    """Differences between one table row and one .mag file, as messages."""
    box, shapes, labels = parse_mag(mag_text)
    problems = []
    if box != row["Box"]:
        problems.append(f"{cell}: box is {fmt(box)}, table says {fmt(row['Box'])}")
    ports = [column for column in row if column != "Box"]
    for port in ports:
        metal, rect = row[port]
        if port not in labels:
            problems.append(f"{cell}: no label {port}")
            continue
        layer, label = labels[port]
        if layer != metal:
            problems.append(f"{cell}: label {port} is on {layer}, not {metal}")
        if label != rect:
            problems.append(f"{cell}: {port} is at {fmt(label)}, table says {fmt(rect)}")
        if not any(inside(label, shape) for shape in shapes.get(metal, [])):
            problems.append(f"{cell}: label {port} is not on one {metal} rectangle")
        if not inside(label, box):
            problems.append(f"{cell}: label {port} lies outside the box")
    extra = sorted(set(labels) - set(ports))
    if extra:
        problems.append(f"{cell}: labels not in the table: {' '.join(extra)}")
    return problems


def fmt(rect):
    return " ".join(f"{v * GRID_UM:.3f}" for v in rect)


def main(argv):
    if len(argv) < 3:
        print("usage: leafpins.py README.md CELL.mag ...", file=sys.stderr)
        return 2
    try:
        table = parse_table(Path(argv[1]).read_text())
        problems = []
        seen = set()
        for path in map(Path, argv[2:]):
            cell = path.stem
            if cell not in table:
                problems.append(f"{cell}: not in the pin table")
                continue
            seen.add(cell)
            problems += compare(cell, table[cell], path.read_text())
        problems += [f"{cell}: in the pin table but no .mag was given" for cell in sorted(set(table) - seen)]
    except (OSError, LeafError, ValueError) as error:
        print(f"leafpins: FAIL: {error}")
        return 1
    for problem in problems:
        print(f"leafpins: {problem}")
    if problems:
        print(f"leafpins: FAIL: {len(problems)} differences")
        return 1
    print(f"leafpins: PASS: {len(seen)} leaves agree with the pin table")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
