import re

import pytest

from scripts import tcl


def pattern(counts, rows):
    code, out, err = tcl(f"puts [midrib::pattern test {{{counts}}} {rows}]")
    assert code == 0, err
    return [[int(v) for v in row.split()] for row in re.findall(r"\{([^{}]*)\}", out)]


def devices(call):
    """Each device's cells as (row, column), from the instance names that the primitive returns."""
    code, out, err = tcl(f"set drawn [{call}]\ndict for {{d cells}} [dict get $drawn devices] {{ puts \"$d $cells\" }}")
    assert code == 0, err
    result = {}
    for line in out.splitlines():
        device, *cells = line.split()
        result[device] = [tuple(map(int, re.fullmatch(r"\w+_r(\d+)c(\d+)", c).groups())) for c in cells]
    return result


def centroid(cells):
    return (sum(r for r, _ in cells) / len(cells), sum(c for _, c in cells) / len(cells))


@pytest.mark.parametrize("counts, rows", [("4 4 2 2 2", 2), ("4 4 1", 3), ("2 2", 1), ("6 2 4 4", 4), ("8 1", 3)])
def test_pattern_keeps_counts_and_centroid(counts, rows):
    grid = pattern(counts, rows)
    assert len(grid) == rows and len({len(row) for row in grid}) == 1
    cells = {}
    for r, row in enumerate(grid):
        for c, device in enumerate(row):
            cells.setdefault(device, []).append((r, c))
    assert [len(cells[d]) for d in sorted(cells)] == [int(v) for v in counts.split()]
    centre = ((rows - 1) / 2, (len(grid[0]) - 1) / 2)
    for device, places in cells.items():
        assert centroid(places) == pytest.approx(centre), device


def test_pattern_spreads_a_device_over_both_halves():
    grid = pattern("4 4 2 2 2", 2)
    assert grid[1] == grid[0][::-1]
    assert grid[0].count(0) == 2 and grid[0].index(0) != grid[0][::-1].index(0)


def test_pair_is_abba_with_end_dummies():
    cells = devices("midrib::pair nfet_01v8_lvt_unit -units 4")
    assert [c for _, c in cells["A"]] == [1, 4, 5, 8]
    assert [c for _, c in cells["B"]] == [2, 3, 6, 7]


def test_series_pair_chains_neighbours():
    cells = devices("midrib::pair nfet_01v8_unit -units 2 -series 2")
    assert [c for _, c in cells["A"]] == [1, 2, 7, 8]
    assert [c for _, c in cells["B"]] == [3, 4, 5, 6]
    code, out, err = tcl("midrib::pair nfet_01v8_unit -units 2 -series 2\n"
                         "puts [llength [lsearch -all -index 0 $painted via1]]")
    # Each chain has one via1 at each end, and every unit one on its gate.
    assert code == 0, err
    assert int(out) == 4 * 2 + 8


def test_mirror_and_cascode_share_the_pattern():
    cells = devices("midrib::mirror pfet_01v8_unit -ratios {2 2 1 1 1} -units 2 -cascode 1")
    for number in range(1, 6):
        mirror = cells[str(number)]
        cascode = cells[f"C{number}"]
        assert [(r + 2, c) for r, c in mirror] == cascode
        assert centroid(mirror) == pytest.approx((1.5, 4))


def test_mirror_rows_are_evenly_spaced():
    """Rows of one band sit at one pitch, so the array stays symmetric in y."""
    code, out, err = tcl("midrib::mirror pfet_01v8_unit -ratios {4 4 1} -rows 3\n"
                         "foreach p $placed { puts [lindex $p 2] }")
    assert code == 0, err
    rows = sorted({round(float(y), 3) for y in out.split()})
    assert len(rows) == 5
    steps = [round(b - a, 3) for a, b in zip(rows[1:-1], rows[2:-1])]
    assert len(set(steps)) == 1


def test_ports_of_a_ringed_mirror():
    code, out, err = tcl("set m [midrib::mirror pfet_01v8_unit -ratios {2 2} -ring nwell]\n"
                         "dict for {p place} [dict get $m ports] { puts \"$p [lindex $place 0]\" }")
    assert code == 0, err
    ports = dict(line.split() for line in out.splitlines())
    assert ports == {"S": "metal3", "D1": "metal3", "D2": "metal3", "G": "metal3", "B": "metal1",
                     "VDD": "metal1", "VSS": "metal1"}


BAD = {
    "odd pair": ("midrib::pair nfet_01v8_unit -units 3", "is odd; ABBA needs an even count"),
    "no units": ("midrib::pair nfet_01v8_unit -units 0", "-units is a whole number of at least 2"),
    "no series": ("midrib::pair nfet_01v8_unit -series 0", "-series is a whole number of at least 1"),
    "unknown leaf": ("midrib::pair nokit_unit", "nokit_unit.mag is not on Magic's search path"),
    "unknown ring": ("midrib::pair nfet_01v8_unit -ring pwell", "-ring is ptap, nwell, dnwell or none"),
    "bad place": ("midrib::pair nfet_01v8_unit -at {0 0.001}", "off the 0.005 um grid"),
    "bad name": ("midrib::pair nfet_01v8_unit -name 1a", "is not a plain name"),
    "one device": ("midrib::mirror pfet_01v8_unit -ratios {2}", "needs two devices or more"),
    "zero ratio": ("midrib::mirror pfet_01v8_unit -ratios {2 0}", "-ratios is a whole number of at least 1"),
    "rows do not divide": ("midrib::mirror pfet_01v8_unit -ratios {2 2 1 1 1}", "7 units do not fill 2 rows"),
    "two odd devices": ("midrib::mirror pfet_01v8_unit -ratios {2 1 1} -rows 2", "have no common centroid"),
    "odd device in even array": ("midrib::mirror pfet_01v8_unit -ratios {3 1} -rows 2", "have no common centroid"),
    "three odd devices": ("midrib::mirror pfet_01v8_unit -ratios {3 3 3} -rows 3", "have no common centroid"),
    "cascode not boolean": ("midrib::mirror pfet_01v8_unit -ratios {2 2} -cascode 2", "-cascode is 0 or 1"),
}


@pytest.mark.parametrize("call, says", BAD.values(), ids=BAD.keys())
def test_bad_call_fails(call, says):
    code, out, err = tcl(f"if {{[catch {{{call}}} message]}} {{ puts $message; exit 3 }}\nputs drawn")
    assert code == 3, out + err
    assert says in out
