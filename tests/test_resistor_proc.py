import pytest

from scripts import roots, tcl

LEAF = "res_xhigh_po_unit"


def floats(text):
    return tuple(round(float(v), 3) for v in text.split())


def touch(a, b):
    """Two rectangles on one layer join when they overlap or share an edge of some length."""
    ax1, ay1, ax2, ay2 = a
    bx1, by1, bx2, by2 = b
    eps = 1e-6
    x = min(ax2, bx2) - max(ax1, bx1)
    y = min(ay2, by2) - max(ay1, by1)
    return x > -eps and y > -eps and (x > eps or y > eps)


class Array:
    """A drawn array: each leaf's metal1 pins where it was placed, and the metal1 nets they form."""

    def __init__(self, options):
        body = (f"set drawn [midrib::res_array {LEAF} {options}]\n"
                f"set view [midrib::leaf_view {LEAF}]\n"
                "puts \"box [dict get $view box]\"\n"
                "dict for {p place} [dict get $view pins] { puts \"pin $p [lindex $place 1]\" }\n"
                "foreach p $placed { puts \"placed [lrange $p 1 2]\" }\n"
                "foreach p $painted { puts \"paint $p\" }\n"
                "dict for {p place} [dict get $drawn ports] { puts \"port $p $place\" }\n"
                "puts \"bbox [dict get $drawn bbox]\"\n"
                "puts \"enclose [dict get $drawn enclose]\"\n"
                "puts \"devices [dict get $drawn devices R]\"")
        code, out, err = tcl(body)
        assert code == 0, err
        self.pins, self.places, self.paint, self.ports = {}, [], [], {}
        for line in out.splitlines():
            kind, rest = line.split(" ", 1)
            if kind == "box":
                self.box = floats(rest)
            elif kind == "pin":
                name, rect = rest.split(" ", 1)
                self.pins[name] = floats(rect)
            elif kind == "placed":
                self.places.append(floats(rest))
            elif kind == "paint":
                layer, rect = rest.split(" ", 1)
                self.paint.append((layer, floats(rect)))
            elif kind == "port":
                name, layer, rect = rest.split(" ", 2)
                self.ports[name] = (layer, floats(rect.strip("{}")))
            elif kind in ("bbox", "enclose"):
                setattr(self, kind, floats(rest))
            elif kind == "devices":
                self.devices = rest.split()
        self.nets()

    def head(self, column, pin):
        x, y = self.places[column]
        x1, y1, x2, y2 = self.pins[pin]
        return (round(x1 + x, 3), round(y1 + y, 3), round(x2 + x, 3), round(y2 + y, 3))

    def nets(self):
        shapes = [(column, pin, self.head(column, pin)) for column in range(len(self.places))
                  for pin in ("R1", "R2", "B")]
        shapes += [(None, None, rect) for layer, rect in self.paint if layer == "metal1"]
        self.root = roots(len(shapes), lambda i, j: touch(shapes[i][2], shapes[j][2]))
        self.net = {(column, pin): self.root[i] for i, (column, pin, _) in enumerate(shapes) if column is not None}
        self.shapes = shapes

    def joined(self, a, b):
        return self.net[a] == self.net[b]

    def net_of(self, rect):
        """The net of the metal1 shapes that touch rect."""
        found = {self.root[i] for i, (_, _, shape) in enumerate(self.shapes) if touch(shape, rect)}
        assert len(found) == 1, rect
        return found.pop()


def heads(units):
    return [(column, pin) for column in range(1, units + 1) for pin in ("R1", "R2")]


@pytest.mark.parametrize("units", [4, 3])
def test_series_chain_joins_heads_alternately(units):
    array = Array(f"-units {units} -connect series")
    expected = []
    for column in range(1, units):
        pin = "R2" if column % 2 else "R1"
        expected.append({(column, pin), (column + 1, pin)})
    expected.insert(0, {(1, "R1")})
    expected.append({(units, "R1" if units % 2 == 0 else "R2")})
    groups = {}
    for key in heads(units):
        groups.setdefault(array.net[key], set()).add(key)
    assert sorted(map(sorted, groups.values())) == sorted(map(sorted, expected))
    assert array.net[(1, "B")] not in groups


@pytest.mark.parametrize("units", [4, 3])
def test_series_ports_are_the_free_ends(units):
    array = Array(f"-units {units}")
    last = "R1" if units % 2 == 0 else "R2"
    assert array.ports["R1"] == ("metal2", array.head(1, "R1"))
    assert array.ports["R2"] == ("metal2", array.head(units, last))
    for name in ("R1", "R2"):
        rect = array.ports[name][1]
        vias = [r for layer, r in array.paint if layer == "via1" and touch(r, rect)]
        assert len(vias) == 1
        x1, y1, x2, y2 = vias[0]
        assert rect[0] < x1 < x2 < rect[2] and rect[1] < y1 < y2 < rect[3]


@pytest.mark.parametrize("units", [2, 3])
def test_parallel_joins_all_tops_and_all_bottoms(units):
    array = Array(f"-units {units} -connect parallel")
    tops = {array.net[(column, "R1")] for column in range(1, units + 1)}
    bottoms = {array.net[(column, "R2")] for column in range(1, units + 1)}
    assert len(tops) == 1 and len(bottoms) == 1 and tops != bottoms
    assert array.net[(1, "B")] not in tops | bottoms
    assert array.ports["R1"] == ("metal2", array.head(1, "R1"))
    assert array.ports["R2"] == ("metal2", array.head(units, "R2"))


@pytest.mark.parametrize("connect", ["series", "parallel"])
def test_dummies_are_shorted_to_the_body(connect):
    array = Array(f"-units 2 -connect {connect}")
    body = array.net[(0, "B")]
    for column in (0, 3):
        assert array.net[(column, "R1")] == body
        assert array.net[(column, "R2")] == body
    assert all(array.net[(column, "B")] == body for column in range(4))
    assert all(array.net[key] != body for key in heads(2))


def test_units_sit_plain_at_the_leaf_pitch():
    array = Array("-units 4 -at {10 5}")
    width = array.box[2] - array.box[0]
    margin = 0.91
    assert len(array.places) == 6
    assert {y for _, y in array.places} == {5 + margin}
    assert [round(x - array.places[0][0], 3) for x, _ in array.places] == [round(i * width, 3) for i in range(6)]
    assert array.places[0][0] == pytest.approx(10 + margin)
    assert array.devices == [f"r_r0c{column}" for column in range(1, 5)]


def test_ring_encloses_the_row_and_ties_the_body():
    array = Array("-units 4")
    assert array.bbox == (0, 0, 17.72, 16.345)
    assert array.enclose == (0.91, 0.91, 16.81, 15.435)
    assert array.ports["VSS"] == ("metal1", (0, 0, 17.72, 0.41))
    assert array.net_of(array.ports["VSS"][1]) == array.net[(0, "B")]


def test_bare_row_has_the_body_rail_as_vss():
    array = Array("-units 2 -ring none")
    assert array.bbox == array.enclose == (0, 0, round(4 * array.box[2], 3), array.box[3])
    x1, y1, x2, y2 = array.pins["B"]
    assert array.ports["VSS"] == ("metal1", (0, y1, array.bbox[2], y2))
    assert not [rect for layer, rect in array.paint if layer == "psubdiff"]


def test_space_moves_the_ring():
    array = Array("-units 1 -space 0.505")
    assert array.enclose[:2] == (0.915, 0.915)
    assert array.ports.keys() == {"R1", "R2", "VSS"}


BAD = {
    "no units": (f"midrib::res_array {LEAF} -units 0", "-units is a whole number of at least 1"),
    "negative units": (f"midrib::res_array {LEAF} -units -2", "-units is a whole number of at least 1"),
    "units not a number": (f"midrib::res_array {LEAF} -units four", "-units is a whole number of at least 1"),
    "fractional units": (f"midrib::res_array {LEAF} -units 2.5", "-units is a whole number of at least 1"),
    "unknown connect": (f"midrib::res_array {LEAF} -connect star", "-connect is series or parallel"),
    "unknown ring": (f"midrib::res_array {LEAF} -ring pwell", "-ring is ptap or none"),
    "nwell ring": (f"midrib::res_array {LEAF} -ring nwell", "-ring is ptap or none"),
    "off-grid space": (f"midrib::res_array {LEAF} -space 0.501", "off the 0.005 um grid"),
    "space not a number": (f"midrib::res_array {LEAF} -space wide", "is not a number"),
    "negative space": (f"midrib::res_array {LEAF} -space -0.5", "-space -0.5 is below the least of 0.27 um"),
    "bad place": (f"midrib::res_array {LEAF} -at {{0 0.001}}", "off the 0.005 um grid"),
    "bad name": (f"midrib::res_array {LEAF} -name 1a", "is not a plain name"),
    "unknown option": (f"midrib::res_array {LEAF} -rows 2", "unknown option '-rows'"),
    "odd options": (f"midrib::res_array {LEAF} -units", "options come in -name value pairs"),
    "unknown leaf": ("midrib::res_array nokit_unit", "nokit_unit.mag is not on Magic's search path"),
}


@pytest.mark.parametrize("call, says", BAD.values(), ids=BAD.keys())
def test_bad_call_fails(call, says):
    code, out, err = tcl(f"if {{[catch {{{call}}} message]}} {{ puts $message; exit 3 }}\nputs drawn")
    assert code == 3, out + err
    assert says in out


def test_bad_call_draws_nothing():
    code, out, err = tcl(f"catch {{midrib::res_array {LEAF} -connect star}}\nputs [llength $placed]")
    assert code == 0, err
    assert out.strip() == "0"
