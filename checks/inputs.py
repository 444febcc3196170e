"""The tables that our layout checks read, and the command line that every check shares."""
import dataclasses
import sys
from pathlib import Path

from layout_files import GDS_LAYERS, GRID_UM, grid_steps, open_cell, parse_mag  # noqa: F401


@dataclasses.dataclass
class Verdict:
    """What a check found: a line for each finding, whether it passes, and its summary."""
    passed: bool
    summary: str
    lines: list = dataclasses.field(default_factory=list)


def command(argv, usage, error, check):
    """Run a check from its command line, print its verdict and return its exit code.

    usage names the script and its arguments, as in "ring.py RINGS_TSV GDS_DIR", and a last word "..." lets the
    argument before it repeat. check takes the arguments and returns a Verdict, or None when it has printed a
    result of its own. An input that it cannot read raises error, which fails the check.
    """
    words = usage.split()
    name = Path(words[0]).stem
    given = len(argv) - 1
    wanted = len(words) - 1
    if given < wanted - 1 or (words[-1] != "..." and given != wanted):
        print(f"usage: {usage}", file=sys.stderr)
        return 2
    try:
        verdict = check(*argv[1:])
    except error as reason:
        print(f"{name}: FAIL: {reason}")
        return 1
    if verdict is None:
        return 0
    for line in verdict.lines:
        print(f"{name}: {line}")
    print(f"{name}: {'PASS' if verdict.passed else 'FAIL'}: {verdict.summary}")
    return 0 if verdict.passed else 1


def gds_folder(path, error):
    folder = Path(path)
    if not folder.is_dir():
        raise error(f"{folder} is not a folder")
    return folder


def judge_cells(rows, cell_of, read, judge, error):
    """Lines on the rows that need one, the number of rows that fail, and the number of cells.

    Each cell is read once, by read(cell), and an error there fails all its rows. judge(opened, group) takes what
    read returned and the cell's rows in table order, and gives (line or None, passed) for each row.
    """
    cells = {}
    for row in rows:
        cells.setdefault(cell_of(row), []).append(row)
    lines, failed = [], 0
    for cell, group in cells.items():
        try:
            opened = read(cell)
        except error as reason:
            lines.append(f"{cell}: {reason}")
            failed += len(group)
            continue
        for line, passed in judge(opened, group):
            if line:
                lines.append(line)
            failed += not passed
    return lines, failed, len(cells)


def table_rows(path, header, error, name, parse, key, empty):
    """The rows of a tab-separated table after its header line, each as parse(fields, where) gives it, in file order.

    Blank lines and lines that begin with # are skipped. Each row must have a field for each column of the header,
    and no two rows may have the same key(row), the text that names the row. A table without rows fails with the
    message empty.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"cannot read the {name}: {reason}") from None
    rows, keys = None, set()
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        where = f"{path} line {number}"
        fields = [field.strip() for field in line.split("\t")]
        if rows is None:
            if tuple(fields) != header:
                raise error(f"{where}: expected the header '{' '.join(header)}', tab-separated, got '{line}'")
            rows = []
            continue
        if len(fields) != len(header):
            raise error(f"{where}: expected {len(header)} tab-separated fields, got {len(fields)}")
        row = parse(fields, where)
        if key(row) in keys:
            raise error(f"{where}: {key(row)} appears twice")
        keys.add(key(row))
        rows.append(row)
    if rows is None:
        raise error(f"{path}: no header line")
    if not rows:
        raise error(f"{path}: {empty}")
    return rows
