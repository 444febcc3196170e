"""Compare the leaf pin table in leaf/README.md with the labels and boxes in the .mag files."""
import re
import sys
from pathlib import Path

GRID_UM = 0.005
PORTS = ("D", "G", "S", "B")
COLUMNS = ("Box",) + PORTS


class LeafError(Exception):
    pass


def parse_table(text):
    """Rows of the pin table as {cell: {column: (x1, y1, x2, y2) in grid steps}}."""
    lines = [line.strip() for line in text.splitlines()]
    header = None
    for index, line in enumerate(lines):
        cells = [c.strip() for c in line.strip("|").split("|")]
        if line.startswith("|") and cells[0] == "Cell" and tuple(cells[1:]) == COLUMNS:
            header = index
            break
    if header is None:
        raise LeafError("pin table not found (header | Cell | Box | D | G | S | B |)")
    table = {}
    for line in lines[header + 2:]:
        if not line.startswith("|"):
            break
        cells = [c.strip() for c in line.strip("|").split("|")]
        match = re.fullmatch(r"`(\w+)`", cells[0])
        if not match or len(cells) != 1 + len(COLUMNS):
            raise LeafError(f"unreadable pin table row: {line}")
        row = {}
        for column, value in zip(COLUMNS, cells[1:]):
            numbers = value.split()
            if len(numbers) != 4:
                raise LeafError(f"{match.group(1)} {column}: expected x1 y1 x2 y2, got '{value}'")
            try:
                steps = [float(n) / GRID_UM for n in numbers]
            except ValueError:
                raise LeafError(f"{match.group(1)} {column}: not a number in '{value}'") from None
            if any(abs(s - round(s)) > 1e-6 for s in steps):
                raise LeafError(f"{match.group(1)} {column}: '{value}' is off the 0.005 um grid")
            row[column] = tuple(round(s) for s in steps)
        if match.group(1) in table:
            raise LeafError(f"{match.group(1)} appears twice in the pin table")
        table[match.group(1)] = row
    if not table:
        raise LeafError("pin table has no rows")
    return table


def parse_mag(text):
    """The FIXED_BBOX, metal1 rectangles and metal1 labels of a flat .mag file, in grid steps."""
    layer = None
    box = None
    metal1 = []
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
            if layer == "metal1":
                metal1.append(tuple(int(w) for w in words[1:]))
        elif key == "flabel" and len(words) >= 13:
            if words[1] != "metal1":
                raise LeafError(f"line {number}: label {words[-1]} is on {words[1]}, not metal1")
            if words[-1] in labels:
                raise LeafError(f"line {number}: label {words[-1]} appears twice")
            labels[words[-1]] = tuple(int(w) for w in words[3:7])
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
    return box, metal1, labels


def inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def compare(cell, row, mag_text):
    """Differences between one table row and one .mag file, as messages."""
    box, metal1, labels = parse_mag(mag_text)
    problems = []
    if box != row["Box"]:
        problems.append(f"{cell}: box is {fmt(box)}, table says {fmt(row['Box'])}")
    for port in PORTS:
        if port not in labels:
            problems.append(f"{cell}: no label {port}")
            continue
        if labels[port] != row[port]:
            problems.append(f"{cell}: {port} is at {fmt(labels[port])}, table says {fmt(row[port])}")
        if not any(inside(labels[port], rect) for rect in metal1):
            problems.append(f"{cell}: label {port} is not on one metal1 rectangle")
        if not inside(labels[port], box):
            problems.append(f"{cell}: label {port} lies outside the box")
    extra = sorted(set(labels) - set(PORTS))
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
