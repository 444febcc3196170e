import math
import re

import pytest

from scripts import roots, tcl

LEAF = "cap_mim_m3_1_unit"
# The leaf's box and plates, as leaf/README.md gives them
BOX = 11.48
TOP_PLATE = (0.74, 0.74, 10.74, 10.74)
BOTTOM_PLATE = (0.60, 0.60, 10.88, 10.88)


def draw(options):
    """The array's dict pieces, each placed leaf by name, and every painted rectangle."""
    code, out, err = tcl(
        "set names {}\n"
        "proc identify {name} { lappend ::names $name }\n"
        f"set array [midrib::cap_array {LEAF} {options}]\n"
        "puts \"bbox [dict get $array bbox]\"\n"
        "puts \"rows [dict get $array rows]\"\n"
        "if {[dict exists $array offset]} { puts \"offset [dict get $array offset]\" }\n"
        "dict for {port place} [dict get $array ports] { puts \"port $port [join $place]\" }\n"
        "dict for {device cells} [dict get $array devices] { puts \"device $device $cells\" }\n"
        "foreach name $names cell $placed { puts \"leaf $name [lrange $cell 1 2]\" }\n"
        "foreach p $painted { puts \"paint $p\" }")
    assert code == 0, err
    drawn = {"ports": {}, "devices": {}, "leaves": {}, "paint": []}
    for line in out.splitlines():
        kind, *words = line.split()
        if kind == "bbox":
            drawn["bbox"] = tuple(map(float, words))
        elif kind in ("rows", "offset"):
            drawn[kind] = float(words[0])
        elif kind == "port":
            drawn["ports"][words[0]] = (words[1], tuple(map(float, words[2:])))
        elif kind == "device":
            drawn["devices"][words[0]] = words[1:]
        elif kind == "leaf":
            drawn["leaves"][words[0]] = (float(words[1]), float(words[2]))
        elif kind == "paint":
            drawn["paint"].append((words[0], tuple(map(float, words[1:]))))
    return drawn


def grid_place(name):
    return tuple(map(int, re.fullmatch(r"\w+_r(\d+)c(\d+)", name).groups()))


def shifted(rect, x, y):
    return (rect[0] + x, rect[1] + y, rect[2] + x, rect[3] + y)


def touch(a, b):
    """Shapes on one layer join when they overlap or share a stretch of edge."""
    dx = min(a[2], b[2]) - max(a[0], b[0])
    dy = min(a[3], b[3]) - max(a[1], b[1])
    return dx >= -1e-9 and dy >= -1e-9 and (dx > 1e-9 or dy > 1e-9)


VIAS = {"via3": {"metal3", "metal4"}, "via4": {"metal4", "metal5"}}


def nets(drawn):
    """Union of the leaves' plates and the painted shapes into nets; via3 joins metal3 and metal4, via4
    metal4 and metal5. Returns the shapes as (layer, rect, owner) and the net index of each."""
    shapes = []
    for name, (x, y) in drawn["leaves"].items():
        shapes.append(("metal3", shifted(BOTTOM_PLATE, x, y), ("bottom", name)))
        shapes.append(("metal4", shifted(TOP_PLATE, x, y), ("top", name)))
    for layer, rect in drawn["paint"]:
        shapes.append((layer, rect, ("paint",)))

    def joined(i, j):
        layer_a, a, _ = shapes[i]
        layer_b, b, _ = shapes[j]
        if layer_a in VIAS and layer_b in VIAS[layer_a] or layer_b in VIAS and layer_a in VIAS[layer_b]:
            return touch(a, b)
        return layer_a == layer_b and touch(a, b)

    return shapes, roots(len(shapes), joined)


def centre_of(drawn, names):
    xs = [drawn["leaves"][n][0] + BOX / 2 for n in names]
    ys = [drawn["leaves"][n][1] + BOX / 2 for n in names]
    return sum(xs) / len(xs), sum(ys) / len(ys)


def active_centre(drawn):
    """The centre of the grid of capacitor and filling units: every leaf but the dummy ring."""
    places = {grid_place(n): xy for n, xy in drawn["leaves"].items()}
    last_row = max(r for r, _ in places)
    last_column = max(c for _, c in places)
    inner = [xy for (r, c), xy in places.items() if 0 < r < last_row and 0 < c < last_column]
    xs = [x for x, _ in inner]
    ys = [y for _, y in inner]
    return (min(xs) + max(xs) + BOX) / 2, (min(ys) + max(ys) + BOX) / 2


def offsets(drawn):
    cx, cy = active_centre(drawn)
    result = {}
    for device, names in drawn["devices"].items():
        x, y = centre_of(drawn, names)
        result[device] = ((x - cx) ** 2 + (y - cy) ** 2) ** 0.5
    return result


EXACT = [("{2 2}", "auto"), ("{4 4}", 2), ("{6 2}", 2), ("{2 2}", 1), ("{8 4}", 3), ("{4 2 1}", 3), ("{1 4 4}", 3),
         ("{3 2}", 1), ("{1 8}", "auto"), ("{2 4 6}", 2)]


@pytest.mark.parametrize("counts, rows", EXACT)
def test_each_capacitor_centres_on_the_grid(counts, rows):
    drawn = draw(f"-counts {counts} -rows {rows}")
    wanted = [int(v) for v in counts.strip("{}").split()]
    assert [len(drawn["devices"][str(k + 1)]) for k in range(len(wanted))] == wanted
    for device, offset in offsets(drawn).items():
        assert offset == pytest.approx(0, abs=1e-6), device
    assert drawn["offset"] == 0


@pytest.mark.parametrize("counts, rows", [("{3 3}", 2), ("{1 5 2}", 2), ("{5 1 2}", 2), ("{1 1 1}", 1), ("{9 1}", 2)])
def test_worst_offset_is_the_drawn_one(counts, rows):
    drawn = draw(f"-counts {counts} -rows {rows}")
    found = offsets(drawn)
    assert max(found.values()) > 0.1
    assert drawn["offset"] == pytest.approx(max(found.values()), abs=0.001)


def test_two_by_two_is_cross_coupled():
    drawn = draw("-counts {2 2} -rows 2")
    assert sorted(map(grid_place, drawn["devices"]["1"])) == [(1, 1), (2, 2)]
    assert sorted(map(grid_place, drawn["devices"]["2"])) == [(1, 2), (2, 1)]


@pytest.mark.parametrize("counts, rows", EXACT + [("{3 3}", 2), ("{2 2 3}", 2)])
def test_dummy_ring_is_complete(counts, rows):
    drawn = draw(f"-counts {counts} -rows {rows}")
    active = {n for names in drawn["devices"].values() for n in names}
    places = {grid_place(n): n for n in drawn["leaves"]}
    last_row = max(r for r, _ in places)
    last_column = max(c for _, c in places)
    assert last_row == drawn["rows"] + 1
    assert len(places) == len(drawn["leaves"]) == (last_row + 1) * (last_column + 1)
    for (r, c), name in places.items():
        if r in (0, last_row) or c in (0, last_column):
            assert name not in active, (r, c)


def test_bbox_holds_the_band_gaps_and_leaves():
    drawn = draw("-counts {2 2} -at {10 20}")
    # Two nets: a side gap of 2.70 for their bottom spines, a band of 2.44 below for their top spines,
    # and one gap of 2.98 between the two rows, which share it.
    assert drawn["bbox"] == pytest.approx((10, 20, 10 + 4 * BOX + 2.70, 20 + 2.44 + 4 * BOX + 2.98))
    xs = sorted({x for x, _ in drawn["leaves"].values()})
    ys = sorted({y for _, y in drawn["leaves"].values()})
    assert xs[0] == pytest.approx(10) and xs[1] == pytest.approx(10 + BOX + 2.70)
    assert xs[-1] + BOX == pytest.approx(drawn["bbox"][2])
    assert [y - 20 for y in ys] == pytest.approx([2.44, 2.44 + BOX, 2.44 + 2 * BOX + 2.98, 2.44 + 3 * BOX + 2.98])


@pytest.mark.parametrize("counts, rows", [("{2 2}", 2), ("{8 4}", 3), ("{3 2}", 1), ("{4 2 1}", 3), ("{3 3}", 2),
                                          ("{1 4 4}", 3)])
def test_plates_join_on_their_nets(counts, rows):
    drawn = draw(f"-counts {counts} -rows {rows}")
    assert {layer for layer, _ in drawn["paint"]} <= {"metal3", "metal4", "via3", "metal5", "via4"}
    shapes, net = nets(drawn)
    active = {n: device for device, names in drawn["devices"].items() for n in names}
    plate_nets = {}
    for i, (layer, rect, owner) in enumerate(shapes):
        if owner[0] == "paint":
            continue
        plate, name = owner
        key = ("VSS",) if name not in active else (plate.upper(), active[name])
        plate_nets.setdefault(key, set()).add(net[i])
    assert all(len(found) == 1 for found in plate_nets.values()), plate_nets
    found = {key: next(iter(value)) for key, value in plate_nets.items()}
    assert len(set(found.values())) == 2 * len(drawn["devices"]) + 1
    # Top plates never reach metal3, and bottom plates never reach metal5
    for key, index in found.items():
        layers = {shapes[i][0] for i in range(len(shapes)) if net[i] == index}
        if key[0] == "TOP":
            assert "metal3" not in layers, key
        elif key[0] == "BOTTOM":
            assert "metal5" not in layers, key
    # Nothing painted floats
    assert {net[i] for i in range(len(shapes))} == set(found.values())
    # Each port lies on its own net and metal
    for port, (layer, rect) in drawn["ports"].items():
        key = ("VSS",) if port == "VSS" else (port.rstrip("0123456789"), port.lstrip("TOPBOTM"))
        matches = [i for i, (l, r, _) in enumerate(shapes) if l == layer and touch(r, rect)]
        assert matches and all(net[i] == found[key] for i in matches), port


def test_ports():
    drawn = draw("-counts {2 2 2}")
    assert {port: layer for port, (layer, _) in drawn["ports"].items()} == {
        "TOP1": "metal4", "BOTTOM1": "metal3", "TOP2": "metal4", "BOTTOM2": "metal3", "TOP3": "metal4",
        "BOTTOM3": "metal3", "VSS": "metal4"}


# Plain banks
@pytest.mark.parametrize("count, rows, shape", [(7, 2, (4, 2)), (4, "auto", (2, 2)), (7, "auto", (4, 2)),
                                                (2, "auto", (2, 1)), (9, "auto", (3, 3)), (5, 5, (1, 5))])
def test_bank_abuts_its_units(count, rows, shape):
    drawn = draw(f"-counts {count} -dummies 0 -rows {rows} -at {{5 10}}")
    columns, lines = shape
    assert len(drawn["devices"]["1"]) == len(drawn["leaves"]) == count
    assert drawn["bbox"] == pytest.approx((5, 10, 5 + columns * BOX, 10 + lines * BOX))
    for name, (x, y) in drawn["leaves"].items():
        r, c = grid_place(name)
        assert (x, y) == pytest.approx((5 + c * BOX, 10 + r * BOX))
    shapes, net = nets(drawn)
    tops = {net[i] for i, (_, _, owner) in enumerate(shapes) if owner[0] == "top"}
    bottoms = {net[i] for i, (_, _, owner) in enumerate(shapes) if owner[0] == "bottom"}
    assert len(tops) == len(bottoms) == 1 and tops != bottoms
    assert set(net) == tops | bottoms
    layers = {layer for layer, _ in drawn["paint"]}
    assert layers == {"metal3", "metal4"}
    assert {port: layer for port, (layer, _) in drawn["ports"].items()} == {"TOP1": "metal4", "BOTTOM1": "metal3"}


BAD = {
    "zero count": ("-counts {2 0}", "-counts is a whole number of at least 1"),
    "negative count": ("-counts {-2 2}", "-counts is a whole number of at least 1"),
    "count not a number": ("-counts {2 two}", "-counts is a whole number of at least 1"),
    "fractional count": ("-counts {2 1.5}", "-counts is a whole number of at least 1"),
    "no counts": ("", "-counts needs at least one capacitor"),
    "a row left empty": ("-counts {1 1} -rows 3", "2 units in 3 rows leave a row empty"),
    "four nets in a column": ("-counts {1 1 1 1} -rows 4", "column 1 of 1 would hold 4 nets, and a column carries 3"),
    "no rows": ("-counts {2 2} -rows 0", "-rows is a whole number of at least 1"),
    "rows not a number": ("-counts {2 2} -rows some", "-rows is a whole number of at least 1"),
    "dummies not a flag": ("-counts {2 2} -dummies 2", "-dummies is 1 or 0, got '2'"),
    "bank of two capacitors": ("-counts {2 2} -dummies 0", "a bank without dummies holds one capacitor of at least 2 units"),
    "bank of one unit": ("-counts 1 -dummies 0", "a bank without dummies holds one capacitor of at least 2 units"),
    "bank leaves a row empty": ("-counts 4 -dummies 0 -rows 3", "4 units in 3 rows leave a row empty"),
    "off-grid place": ("-counts {2 2} -at {0 0.001}", "off the 0.005 um grid"),
    "place not a number": ("-counts {2 2} -at {0 x}", "'x' is not a number"),
    "place not a pair": ("-counts {2 2} -at {0}", "-at is {x y}"),
    "bad name": ("-counts {2 2} -name 1a", "is not a plain name"),
    "unknown option": ("-counts {2 2} -ring ptap", "unknown option '-ring'"),
    "odd options": ("-counts", "options come in -name value pairs"),
}


@pytest.mark.parametrize("options, says", BAD.values(), ids=BAD.keys())
def test_bad_call_fails(options, says):
    call = f"midrib::cap_array {LEAF} {options}"
    code, out, err = tcl(f"if {{[catch {{{call}}} message]}} {{ puts $message; exit 3 }}\nputs drawn")
    assert code == 3, out + err
    assert says in out


@pytest.mark.parametrize("leaf, says", [("nokit_unit", "nokit_unit.mag is not on Magic's search path"),
                                        ("nfet_01v8_unit", "leaf nfet_01v8_unit has no pin C1 on metal4, which a MiM leaf needs (C1 C2)")])
def test_bad_leaf_fails(leaf, says):
    call = f"midrib::cap_array {leaf} -counts {{2 2}}"
    code, out, err = tcl(f"if {{[catch {{{call}}} message]}} {{ puts $message; exit 3 }}\nputs drawn")
    assert code == 3, out + err
    assert says in out


# The pattern alone: every count from 1 to 9 for one, two and three capacitors, at the rows that the
# array chooses for them
def every_deal():
    code, out, err = tcl(
        "set cases {}\n"
        "for {set a 1} {$a <= 9} {incr a} { lappend cases [list $a]\n"
        "  for {set b 1} {$b <= 9} {incr b} { lappend cases [list $a $b]\n"
        "    for {set c 1} {$c <= 9} {incr c} { lappend cases [list $a $b $c] } } }\n"
        "foreach counts $cases {\n"
        "  set rows [midrib::capacitor::choose_rows test $counts]\n"
        "  lassign [midrib::capacitor::deal test $counts $rows] grid offsets\n"
        "  puts \"[join $counts ,];[join [lmap r $grid {join $r ,}] /];[join [lmap o $offsets {join $o ,}] /];"
        "[midrib::capacitor::check_grid test $grid $offsets]\"\n"
        "}")
    assert code == 0, err
    deals = {}
    for line in out.splitlines():
        counts, grid, found, worst = line.split(";")
        deals[tuple(map(int, counts.split(",")))] = (
            [list(map(int, row.split(","))) for row in grid.split("/")],
            [tuple(map(float, o.split(","))) for o in found.split("/")], float(worst))
    return deals


@pytest.fixture(scope="module")
def deals():
    return every_deal()


def test_every_count_is_dealt(deals):
    assert len(deals) == 9 + 81 + 729
    for counts, (grid, found, worst) in deals.items():
        cells = [net for row in grid for net in row]
        assert len({len(row) for row in grid}) == 1, counts
        assert [cells.count(k + 1) for k in range(len(counts))] == list(counts), counts
        assert set(cells) <= set(range(len(counts) + 1))
        # Filling dummies never take a whole row
        assert cells.count(0) < len(grid[0]), counts


def test_every_offset_is_the_grid_centroid(deals):
    for counts, (grid, found, worst) in deals.items():
        rows, columns = len(grid), len(grid[0])
        expected = []
        for k in range(len(counts)):
            places = [(c, r) for r in range(rows) for c in range(columns) if grid[r][c] == k + 1]
            expected.append((sum(c for c, _ in places) / len(places) - (columns - 1) / 2,
                             sum(r for _, r in places) / len(places) - (rows - 1) / 2))
        assert found == pytest.approx(expected, abs=1e-9), counts
        assert worst == pytest.approx(max(math.hypot(*o) for o in expected), abs=1e-9), counts


def test_centroid_is_exact_with_at_most_one_odd_count(deals):
    for counts, (_, _, worst) in deals.items():
        odd = sum(count % 2 for count in counts)
        if odd <= 1:
            assert worst == pytest.approx(0, abs=1e-9), counts
        else:
            assert 0 < worst <= 1.0 + 1e-9, counts


@pytest.mark.parametrize("counts, rows, worst", [((3, 3), 2, 1 / 6), ((1, 1), 1, 0.5), ((1, 1, 3), 1, 1.0),
                                                 ((1, 1, 1), 2, 0.5 ** 0.5), ((9, 9, 9), 2, 0.5 ** 0.5 / 9)])
def test_worst_offsets_by_hand(deals, counts, rows, worst):
    # {3 3}: the two odd units share the image pair half a column from the centre, each a third of it.
    # {1 1 3}: capacitor 1 takes the centre cell and capacitor 2 the cell beside it.
    grid, _, found = deals[counts]
    assert len(grid) == rows
    assert found == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("offsets", ["{0 0.5} {0.3 0}", "{0.3 0} {0 0.5}"], ids=["worst last", "worst first"])
def test_worst_offset_in_either_order(offsets):
    code, out, err = tcl(f"puts [midrib::capacitor::check_grid test {{{{1 2}}}} {{{offsets}}}]")
    assert code == 0, err
    assert float(out) == pytest.approx(0.5)


@pytest.mark.parametrize("a, b, sign", [("{1 20 2}", "{1 16 3}", 1), ("{1 16 3}", "{1 20 2}", -1),
                                        ("{0.5 9 9}", "{0.4 99 99}", 1), ("{2 5 1}", "{2 5 1}", 0)])
def test_rows_compare_in_order(a, b, sign):
    code, out, err = tcl(f"puts [midrib::capacitor::compare {a} {b}]")
    assert code == 0, err
    assert int(out) == sign


def every_deal_rows(counts):
    code, out, err = tcl(f"puts [midrib::capacitor::choose_rows test {{{counts}}}]")
    assert code == 0, err
    return range(int(out))


def test_auto_rows_prefer_the_smaller_array():
    # {3 3} is as near a centroid in two rows as in three; two rows of three and three rows of two take
    # the same 20 units with the ring, so the fewer rows win.
    assert len(every_deal_rows("3 3")) == 2
    # {1 50}: five rows of eleven, two filling dummies, against three rows of 17 with none
    assert len(every_deal_rows("1 50")) == 5


# The sizes in the Areas table of midrib/README.md
@pytest.mark.parametrize("options, size", [
    ("-counts 4 -dummies 0", (22.96, 22.96)),
    ("-counts 7 -dummies 0 -rows 2", (45.92, 22.96)),
    ("-counts 7 -dummies 0 -rows 1", (80.36, 11.48)),
    ("-counts {2 2}", (48.62, 51.34)),
    ("-counts {4 4}", (71.58, 51.34)),
    ("-counts {4 2 1} -rows 3", (61.90, 72.36)),
    ("-counts {1 50}", (152.84, 96.20)),
])
def test_sizes_of_the_areas_table(options, size):
    x1, y1, x2, y2 = draw(options)["bbox"]
    assert (x2 - x1, y2 - y1) == pytest.approx(size, abs=1e-6)


def test_offset_of_three_and_three():
    # A sixth of the row pitch, which is a leaf and the shared gap of 2.98
    assert draw("-counts {3 3} -rows 2")["offset"] == pytest.approx((BOX + 2.98) / 6, abs=0.001)
