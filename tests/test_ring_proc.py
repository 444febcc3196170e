import pytest

from scripts import tcl


def draw(call):
    """The ring's returned dict and every painted rectangle, as Python values."""
    code, out, err = tcl(
        f"set ring [{call}]\n"
        "puts [dict get $ring bbox]\n"
        "foreach p $painted { puts $p }\n")
    assert code == 0, err
    lines = out.splitlines()
    bbox = [float(v) for v in lines[0].split()]
    shapes = [(words[0], *map(float, words[1:])) for words in map(str.split, lines[1:])]
    return bbox, shapes


def covers(shapes, layer, point):
    x, y = point
    return any(s[0] == layer and s[1] <= x <= s[3] and s[2] <= y <= s[4] for s in shapes)


@pytest.mark.parametrize("kind, margin", [("ptap", 0.91), ("nwell", 2.05), ("dnwell", 6.03)])
def test_margin_and_bbox(kind, margin):
    bbox, _ = draw(f"midrib::ring {kind} -enclose {{1 2 3 5}}")
    assert bbox == pytest.approx([1 - margin, 2 - margin, 3 + margin, 5 + margin])


@pytest.mark.parametrize("kind", ["ptap", "nwell", "dnwell"])
def test_outer_rail_is_ptap_at_the_bbox(kind):
    bbox, shapes = draw(f"midrib::ring {kind} -enclose {{0 0 2 2}}")
    x1, y1, x2, y2 = bbox
    for layer in ("psubdiff", "locali", "metal1"):
        for point in ((x1, y1), (x2, y2), ((x1 + x2) / 2, y1 + 0.2), (x1 + 0.2, (y1 + y2) / 2)):
            assert covers(shapes, layer, point), (layer, point)


def test_dnwell_keeps_free_zone():
    bbox, shapes = draw("midrib::ring dnwell -enclose {0 0 2 2}")
    wells = [s for s in shapes if s[0] in ("nwell", "dnwell")]
    assert min(s[1] for s in wells) == pytest.approx(bbox[0] + 4.1)
    dnwell = [s for s in shapes if s[0] == "dnwell"]
    assert min(s[1] for s in dnwell) == pytest.approx(bbox[0] + 4.5)


def test_nwell_fill_covers_the_inside():
    _, shapes = draw("midrib::ring nwell -enclose {0 0 2 2} -fill 1")
    assert covers(shapes, "nwell", (1, 1))
    _, shapes = draw("midrib::ring nwell -enclose {0 0 2 2}")
    assert not covers(shapes, "nwell", (1, 1))


BAD = {
    "unknown kind": ("midrib::ring nokind -enclose {0 0 1 1}", "kind must be ptap, nwell or dnwell"),
    "unknown option": ("midrib::ring ptap -enclose {0 0 1 1} -width 2", "unknown option '-width'"),
    "odd options": ("midrib::ring ptap -enclose", "options come in -name value pairs"),
    "no box": ("midrib::ring ptap", "a box is {x1 y1 x2 y2}"),
    "box off grid": ("midrib::ring ptap -enclose {0 0 1.0025 1}", "off the 0.005 um grid"),
    "box without area": ("midrib::ring ptap -enclose {1 0 1 1}", "has no area"),
    "box not numbers": ("midrib::ring ptap -enclose {0 0 one 1}", "'one' is not a number"),
    "space off grid": ("midrib::ring ptap -enclose {0 0 1 1} -space 0.501", "off the 0.005 um grid"),
    "space negative": ("midrib::ring ptap -enclose {0 0 1 1} -space -0.5", "-space -0.5 is below the least of 0.27 um"),
    "fill on ptap": ("midrib::ring ptap -enclose {0 0 1 1} -fill 1", "only an nwell ring can be filled"),
    "fill not boolean": ("midrib::ring nwell -enclose {0 0 1 1} -fill yes", "-fill is 0 or 1"),
}


@pytest.mark.parametrize("call, says", BAD.values(), ids=BAD.keys())
def test_bad_call_fails(call, says):
    code, out, err = tcl(f"if {{[catch {{{call}}} message]}} {{ puts $message; exit 3 }}\nputs drawn")
    assert code == 3, out + err
    assert says in out
