"""midrib::pnp_array under the Magic stand-ins: units, emitter and base routing, rings and options."""
import re

import pytest

from scripts import roots, tcl

LEAF = "pnp_05v5_unit"
# Emitter and base pins of the leaf, from leaf/README.md
EMITTER = (1.40, 1.40, 4.76, 4.76)
BASE_BAND = (0.82, 0.82, 5.34, 1.11)
PITCH = 6.16

REPORT = """
set drawn [midrib::pnp_array {leaf} {options}]
foreach key {{bbox enclose ring}} {{ puts "$key [dict get $drawn $key]" }}
dict for {{port place}} [dict get $drawn ports] {{ puts "port $port $place" }}
dict for {{device cells}} [dict get $drawn devices] {{ puts "device $device $cells" }}
foreach item $placed {{ puts "placed $item" }}
foreach item $painted {{ puts "painted $item" }}
"""


def draw(options=""):
    code, out, err = tcl(REPORT.format(leaf=LEAF, options=options))
    assert code == 0, err
    result = {"ports": {}, "devices": {}, "placed": [], "painted": []}
    for line in out.splitlines():
        key, _, rest = line.partition(" ")
        if key in ("bbox", "enclose"):
            result[key] = tuple(float(v) for v in rest.split())
        elif key == "ring":
            result[key] = rest
        elif key == "port":
            name, layer, box = re.fullmatch(r"(\S+) (\S+) \{?([^{}]*)\}?", rest).groups()
            result["ports"][name] = (layer, tuple(float(v) for v in box.split()))
        elif key == "device":
            name, *cells = rest.split()
            result["devices"][name] = cells
        elif key == "placed":
            name, x, y = rest.split()
            result["placed"].append((name, float(x), float(y)))
        elif key == "painted":
            layer, *box = rest.split()
            result["painted"].append((layer, tuple(float(v) for v in box)))
    return result


def rects(drawn, layer):
    return [box for name, box in drawn["painted"] if name == layer]


def inside(inner, outer, slack=1e-6):
    return (inner[0] >= outer[0] - slack and inner[1] >= outer[1] - slack
            and inner[2] <= outer[2] + slack and inner[3] <= outer[3] + slack)


def touch(a, b, slack=1e-6):
    return a[0] <= b[2] + slack and b[0] <= a[2] + slack and a[1] <= b[3] + slack and b[1] <= a[3] + slack


def groups(boxes):
    """Boxes of one layer joined where they touch, as lists of indices."""
    found = {}
    for index, root in enumerate(roots(len(boxes), lambda i, j: touch(boxes[i], boxes[j]))):
        found.setdefault(root, []).append(index)
    return list(found.values())


def net_of(drawn, box):
    """The port whose metal2 joins the metal2 under box, or None."""
    metal2 = rects(drawn, "metal2")
    ports = {name: rect for name, (layer, rect) in drawn["ports"].items() if layer == "metal2"}
    for group in groups(metal2):
        members = [metal2[i] for i in group]
        if any(inside(box, member) for member in members):
            named = [name for name, rect in ports.items() if any(inside(rect, member) for member in members)]
            return named[0] if len(named) == 1 else tuple(named)
    return None


def shift(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def test_centre_unit_against_the_eight():
    drawn = draw()
    assert drawn["devices"]["E1"] == ["q_r1c1"]
    assert sorted(drawn["devices"]["E8"]) == sorted(f"q_r{r}c{c}" for r in range(3) for c in range(3)
                                                    if (r, c) != (1, 1))
    assert len(drawn["placed"]) == 9 and {name for name, _, _ in drawn["placed"]} == {LEAF}


def test_units_abut_at_the_leaf_pitch_inside_the_rings():
    drawn = draw()
    x0, y0 = drawn["enclose"][:2]
    places = sorted((round(x, 3), round(y, 3)) for _, x, y in drawn["placed"])
    assert places == sorted((round(x0 + c * PITCH, 3), round(y0 + r * PITCH, 3)) for r in range(3) for c in range(3))
    assert drawn["enclose"][2] - x0 == pytest.approx(3 * PITCH)
    assert drawn["bbox"][:2] == (0.0, 0.0)


def test_each_emitter_lands_on_its_own_net():
    drawn = draw()
    x0, y0 = drawn["enclose"][:2]
    vias = rects(drawn, "via1")
    for device, cells in drawn["devices"].items():
        for cell in cells:
            row, column = map(int, re.fullmatch(r"q_r(\d)c(\d)", cell).groups())
            emitter = shift(EMITTER, x0 + column * PITCH, y0 + row * PITCH)
            landed = [via for via in vias if inside(via, emitter)]
            assert landed, cell
            assert {net_of(drawn, via) for via in landed} == {device}, cell


def test_emitter_nets_stay_apart():
    drawn = draw()
    metal2 = rects(drawn, "metal2")
    ports = drawn["ports"]
    for group in groups(metal2):
        members = [metal2[i] for i in group]
        named = {name for name in ("E1", "E8") if any(inside(ports[name][1], member) for member in members)}
        assert len(named) <= 1


def test_every_base_joins_the_ring_ntap():
    drawn = draw()
    x0, y0 = drawn["enclose"][:2]
    ntap = drawn["ports"]["B"]
    assert ntap[0] == "metal1"
    rail = (ntap[1][0], drawn["bbox"][1], ntap[1][0] + (ntap[1][3] - ntap[1][1]), drawn["bbox"][3])
    vias = rects(drawn, "via1")
    metal2 = rects(drawn, "metal2")
    for row in range(3):
        for column in range(3):
            band = shift(BASE_BAND, x0 + column * PITCH, y0 + row * PITCH)
            landed = [via for via in vias if inside(via, band)]
            assert landed, (row, column)
            track = [box for box in metal2 if any(inside(via, box) for via in landed)]
            assert len(track) == 1
            assert any(inside(via, rail) and inside(via, track[0]) for via in vias), (row, column)


def test_vias_keep_their_enclosure():
    drawn = draw()
    for via in rects(drawn, "via1"):
        assert via[2] - via[0] >= 0.26 - 1e-6 and via[3] - via[1] >= 0.26 - 1e-6, via


def test_rings_are_the_nwell_kind():
    drawn = draw()
    assert drawn["ring"] == "nwell"
    assert drawn["ports"]["C"][0] == "metal1" and drawn["ports"]["C"][1][:2] == (0.0, 0.0)
    assert rects(drawn, "nwell") and rects(drawn, "nsubdiff")


# Without a ring a metal2 spine 0.50 wide and 0.28 left of the array joins the base tracks.
BASE_SPINE = 0.50 + 0.28


def test_no_ring_keeps_the_leaves_and_paints_the_collector_port():
    with_ring = draw()
    bare = draw(f"-ring none -at {{{2.55 - BASE_SPINE:.2f} 2.55}}")
    assert bare["placed"] == with_ring["placed"]
    assert bare["enclose"] == with_ring["enclose"]
    assert bare["bbox"] == pytest.approx((with_ring["enclose"][0] - BASE_SPINE, *with_ring["enclose"][1:]))
    assert not rects(bare, "nwell") and not rects(bare, "nsubdiff")
    layer, collector = bare["ports"]["C"]
    assert layer == "metal1" and collector in rects(bare, "metal1")


def test_no_ring_joins_every_base_on_the_spine():
    bare = draw("-ring none")
    layer, spine = bare["ports"]["B"]
    assert layer == "metal2"
    assert spine[0] == bare["bbox"][0] and spine[2] - spine[0] == pytest.approx(0.50)
    x0, y0 = bare["enclose"][:2]
    vias = rects(bare, "via1")
    metal2 = rects(bare, "metal2")
    for row in range(3):
        for column in range(3):
            band = shift(BASE_BAND, x0 + column * PITCH, y0 + row * PITCH)
            landed = [via for via in vias if inside(via, band)]
            assert landed, (row, column)
            (track,) = [box for box in metal2 if any(inside(via, box) for via in landed)]
            assert track[0] == spine[0] and spine[1] <= track[1] and track[3] <= spine[3], (row, column)
    groups_with_spine = [g for g in groups(metal2) if any(metal2[i] == spine for i in g)]
    emitters = [bare["ports"][net][1] for net in ("E1", "E8")]
    assert not any(inside(e, metal2[i]) for g in groups_with_spine for i in g for e in emitters)


def test_at_moves_everything():
    home = draw()
    moved = draw("-at {10 20}")
    assert moved["bbox"] == shift(home["bbox"], 10, 20)
    assert [(layer, tuple(round(v, 3) for v in box)) for layer, box in moved["painted"]] == \
        [(layer, tuple(round(v, 3) for v in shift(box, 10, 20))) for layer, box in home["painted"]]


@pytest.mark.parametrize("options, message", [
    ("-ring ptap", "-ring is nwell or none"),
    ("-ring dnwell", "-ring is nwell or none"),
    ("-name 9q", "is not a plain name"),
    ("-at {1}", "-at is {x y}"),
    ("-at {0.001 0}", "off the 0.005 um grid"),
    ("-at {x 0}", "is not a number"),
    ("-units 8", "unknown option"),
    ("-ring", "options come in -name value pairs"),
])
def test_bad_options_fail(options, message):
    code, out, err = tcl(f"if {{[catch {{midrib::pnp_array {LEAF} {options}}} message]}} {{ puts $message; exit 3 }}")
    assert code == 3
    assert message in out


def test_missing_leaf_fails():
    code, out, err = tcl("if {[catch {midrib::pnp_array nokit_pnp} message]} { puts $message; exit 3 }")
    assert code == 3
    assert "not on Magic's search path" in out
