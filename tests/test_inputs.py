import pytest

from inputs import Verdict, command, gds_folder, judge_cells, table_rows

HEADER = ("cell", "value")


class Refused(Exception):
    pass


def table(tmp_path, text):
    path = tmp_path / "table.tsv"
    path.write_text(text)
    return path


def parse(fields, where):
    if not fields[1].isdigit():
        raise Refused(f"{where}: '{fields[1]}' is not a count")
    return fields[0], int(fields[1])


def rows_of(path):
    return table_rows(path, HEADER, Refused, "count table", parse, lambda row: row[0], "no counts")


def test_rows_in_file_order(tmp_path):
    path = table(tmp_path, "# counts\ncell\tvalue\n\nb\t2\n# a comment\na\t1\n")
    assert rows_of(path) == [("b", 2), ("a", 1)]


BAD_TABLES = {
    "no header": ("b\t2\n", "line 1: expected the header 'cell value', tab-separated, got 'b\t2'"),
    "comments alone": ("# nothing\n", "no header line"),
    "header alone": ("cell\tvalue\n", "table.tsv: no counts"),
    "three fields": ("cell\tvalue\nb\t2\t3\n", "line 2: expected 2 tab-separated fields, got 3"),
    "spaces for tabs": ("cell\tvalue\nb 2\n", "line 2: expected 2 tab-separated fields, got 1"),
    "row twice": ("cell\tvalue\nb\t2\nb\t3\n", "line 3: b appears twice"),
    "row refused": ("cell\tvalue\nb\ttwo\n", "line 2: 'two' is not a count"),
}


@pytest.mark.parametrize("text, says", BAD_TABLES.values(), ids=BAD_TABLES.keys())
def test_bad_table_fails(tmp_path, text, says):
    with pytest.raises(Refused) as error:
        rows_of(table(tmp_path, text))
    assert says in str(error.value)


def test_unreadable_table_fails(tmp_path):
    with pytest.raises(Refused, match="cannot read the count table"):
        rows_of(tmp_path / "none.tsv")
    (tmp_path / "binary.tsv").write_bytes(bytes(range(128, 256)))
    with pytest.raises(Refused, match="cannot read the count table"):
        rows_of(tmp_path / "binary.tsv")


def test_gds_folder(tmp_path):
    assert gds_folder(str(tmp_path), Refused) == tmp_path
    with pytest.raises(Refused, match="none is not a folder"):
        gds_folder(tmp_path / "none", Refused)


def test_judge_cells_fails_every_row_of_a_cell_it_cannot_read():
    rows = [("a", 1), ("b", 5), ("a", 7), ("c", 2)]

    def read(cell):
        if cell == "b":
            raise Refused("cannot be opened")
        return 3

    def judge(limit, group):
        return [(f"{cell} {value}: over {limit}" if value > limit else None, value <= limit) for cell, value in group]

    lines, failed, cells = judge_cells(rows, lambda row: row[0], read, judge, Refused)
    assert lines == ["a 7: over 3", "b: cannot be opened"]
    assert (failed, cells) == (2, 3)


def check(*arguments):
    if "bad" in arguments:
        raise Refused("bad input")
    if "measure" in arguments:
        print("a table")
        return None
    passed = "fail" not in arguments
    return Verdict(passed, f"{len(arguments)} judged", [] if passed else ["one finding"])


CALLS = {
    "pass": (["a", "b"], 0, "demo: PASS: 2 judged\n", ""),
    "fail": (["a", "fail"], 1, "demo: one finding\ndemo: FAIL: 2 judged\n", ""),
    "unreadable input": (["a", "bad"], 1, "demo: FAIL: bad input\n", ""),
    "result of its own": (["a", "measure"], 0, "a table\n", ""),
    "too few": (["a"], 2, "", "usage: demo.py TABLE GDS_DIR\n"),
    "too many": (["a", "b", "c"], 2, "", "usage: demo.py TABLE GDS_DIR\n"),
}


@pytest.mark.parametrize("arguments, code, out, err", CALLS.values(), ids=CALLS.keys())
def test_command(capsys, arguments, code, out, err):
    assert command(["demo.py", *arguments], "demo.py TABLE GDS_DIR", Refused, check) == code
    assert capsys.readouterr() == (out, err)


@pytest.mark.parametrize("count, code", [(0, 2), (1, 2), (2, 0), (5, 0)])
def test_command_with_a_repeated_argument(capsys, count, code):
    arguments = [f"x{index}" for index in range(count)]
    assert command(["demo.py", *arguments], "demo.py README.md CELL.mag ...", Refused, check) == code
