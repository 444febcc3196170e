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


def nets(drawn):
    """Union of the leaves' plates and the painted shapes into nets; via3 joins metal3 and metal4.
    Returns the shapes as (layer, rect, owner) and the net index of each."""
    shapes = []
    for name, (x, y) in drawn["leaves"].items():
        shapes.append(("metal3", shifted(BOTTOM_PLATE, x, y), ("bottom", name)))
        shapes.append(("metal4", shifted(TOP_PLATE, x, y), ("top", name)))
    for layer, rect in drawn["paint"]:
        shapes.append((layer, rect, ("paint",)))
    def joined(i, j):
        layer_a, a, _ = shapes[i]
        layer_b, b, _ = shapes[j]
        if "via3" in (layer_a, layer_b) and {layer_a, layer_b} <= {"via3", "metal3", "metal4"}:
            return touch(a, b)
        return layer_a == layer_b and touch(a, b)

    return shapes, roots(len(shapes), joined)


def centre_of(drawn, names):
    xs = [drawn["leaves"][n][0] + BOX / 2 for n in names]
    ys = [drawn["leaves"][n][1] + BOX / 2 for n in names]
    return sum(xs) / len(xs), sum(ys) / len(ys)


COUNT_SETS = [("{2 2}", 2), ("{4 4}", 2), ("{6 2}", 2), ("{2 2}", 1), ("{8 4}", 3), ("{5 4}", 3), ("{3 2}", 1)]


@pytest.mark.parametrize("counts, rows", COUNT_SETS)
def test_each_capacitor_centres_on_the_array(counts, rows):
    drawn = draw(f"-counts {counts} -rows {rows}")
    wanted = [int(v) for v in counts.strip("{}").split()]
    assert [len(drawn["devices"][str(k + 1)]) for k in range(2)] == wanted
    x1, y1, x2, y2 = drawn["bbox"]
    for device, names in drawn["devices"].items():
        x, y = centre_of(drawn, names)
        assert x == pytest.approx((x1 + x2) / 2, abs=1e-6), device
        assert y == pytest.approx((y1 + y2) / 2, abs=1e-6), device


def test_two_by_two_is_cross_coupled():
    drawn = draw("-counts {2 2} -rows 2")
    assert sorted(map(grid_place, drawn["devices"]["1"])) == [(1, 1), (2, 2)]
    assert sorted(map(grid_place, drawn["devices"]["2"])) == [(1, 2), (2, 1)]


@pytest.mark.parametrize("counts, rows", COUNT_SETS)
def test_dummy_ring_is_complete(counts, rows):
    drawn = draw(f"-counts {counts} -rows {rows}")
    active = {n for names in drawn["devices"].values() for n in names}
    places = {grid_place(n): n for n in drawn["leaves"]}
    last_row = max(r for r, _ in places)
    last_column = max(c for _, c in places)
    assert last_row == rows + 1
    assert len(places) == len(drawn["leaves"]) == (last_row + 1) * (last_column + 1)
    for (r, c), name in places.items():
        outer = r in (0, last_row) or c in (0, last_column)
        assert outer == (name not in active), (r, c)


def test_bbox_holds_the_leaves_and_gaps():
    drawn = draw("-counts {2 2} -at {10 20}")
    # Four boxes a side, with the routing gap of 1.7 beside each dummy column
    # and between every two rows.
    assert drawn["bbox"] == pytest.approx((10, 20, 10 + 4 * BOX + 2 * 1.7, 20 + 4 * BOX + 3 * 1.7))
    xs = sorted({x for x, _ in drawn["leaves"].values()})
    assert xs[0] == pytest.approx(10) and xs[-1] + BOX == pytest.approx(drawn["bbox"][2])


@pytest.mark.parametrize("counts, rows", [("{2 2}", 2), ("{4 4}", 2), ("{8 4}", 3), ("{3 2}", 1)])
def test_plates_join_on_their_own_metal(counts, rows):
    drawn = draw(f"-counts {counts} -rows {rows}")
    assert {layer for layer, _ in drawn["paint"]} <= {"metal3", "metal4", "via3"}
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
    assert len(set(found.values())) == 5
    # Each capacitor's net holds one metal only; only the dummies' net has via3
    for key, index in found.items():
        layers = {shapes[i][0] for i in range(len(shapes)) if net[i] == index}
        if key == ("VSS",):
            assert layers == {"metal3", "metal4", "via3"}
        else:
            assert layers == {"metal4" if key[0] == "TOP" else "metal3"}, key
    # Nothing painted floats
    assert {net[i] for i in range(len(shapes))} == set(found.values())
    # Each port lies on its own net and metal
    for port, (layer, rect) in drawn["ports"].items():
        key = ("VSS",) if port == "VSS" else (port.rstrip("12"), port[-1])
        matches = [i for i, (l, r, _) in enumerate(shapes) if l == layer and touch(r, rect)]
        assert matches and all(net[i] == found[key] for i in matches), port


def test_ports():
    drawn = draw("-counts {2 2}")
    assert {port: layer for port, (layer, _) in drawn["ports"].items()} == {
        "TOP1": "metal4", "BOTTOM1": "metal3", "TOP2": "metal4", "BOTTOM2": "metal3", "VSS": "metal3"}


BAD = {
    "zero count": ("-counts {2 0}", "-counts is a whole number of at least 1"),
    "negative count": ("-counts {-2 2}", "-counts is a whole number of at least 1"),
    "count not a number": ("-counts {2 two}", "-counts is a whole number of at least 1"),
    "fractional count": ("-counts {2 1.5}", "-counts is a whole number of at least 1"),
    "one capacitor": ("-counts {4}", "-counts takes two capacitors"),
    "three capacitors": ("-counts {2 2 2}", "-counts takes two capacitors"),
    "no counts": ("", "-counts takes two capacitors"),
    "two odd counts": ("-counts {1 1} -rows 1", "have no common centroid"),
    "odd count in an even array": ("-counts {3 1} -rows 2", "have no common centroid"),
    "odd count in an even row": ("-counts {3 3} -rows 3", "have no common centroid"),
    "rows do not divide": ("-counts {2 2} -rows 3", "4 units do not fill 3 rows"),
    "no rows": ("-counts {2 2} -rows 0", "-rows is a whole number of at least 1"),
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
