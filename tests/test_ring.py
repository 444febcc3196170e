import random
from pathlib import Path

import klayout.db as db
import pytest

import ring

BOX = (0.5, 0.5, 2.36, 2.75)
CELL = "ring_under_test"
HEADER = "cell\tkind\tx1\ty1\tx2\ty2\n"
STEP = 0.005

# Offset of each layer's inner edge from the box (outward is positive) and its width, in um.
TAP = (0, 0.29)
IMPLANT = (-0.125, 0.54)
LI = (0.06, 0.17)
NWELL = (-0.18, 0.65)
DNWELL_GROWTH = 0.145


def nm(value):
    return round(value * 1000)


def grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def dbox(x1, y1, x2, y2):
    return db.Box(nm(x1), nm(y1), nm(x2), nm(y2))


class Drawing:
    """The shapes of one cell by layer name, in um, written to GDS at 1 nm as Magic writes it."""

    def __init__(self, name=CELL):
        self.name = name
        self.shapes = {layer: db.Region() for layer in ring.LAYERS}

    def rect(self, layer, *box):
        self.shapes[layer].insert(dbox(*box))

    def cut(self, layer, *box):
        self.shapes[layer] -= db.Region(dbox(*box))

    def ring(self, layer, inner, width, gap=None):
        """Four rectangles of the given width around the inner box, with a gap (side, length) in one side."""
        x1, y1, x2, y2 = inner
        self.rect(layer, x1 - width, y1 - width, x2 + width, y1)
        self.rect(layer, x1 - width, y2, x2 + width, y2 + width)
        self.rect(layer, x1 - width, y1, x1, y2)
        self.rect(layer, x2, y1, x2 + width, y2)
        if gap:
            side, length = gap
            xm, ym = (x1 + x2) / 2, (y1 + y2) / 2
            across = {
                "left": (x1 - width, ym, x1, ym + length),
                "right": (x2, ym, x2 + width, ym + length),
                "bottom": (xm, y1 - width, xm + length, y1),
                "top": (xm, y2, xm + length, y2 + width),
            }
            self.cut(layer, *across[side])

    def guard(self, kind, box=BOX, gaps=None, implant=None, well=True):
        """A ring whose tap's inner edge lies on the box, with the implant, li and wells its kind needs.

        The deep n-well fills the box and ends under the middle of the tap. gaps maps a layer to (side, length).
        """
        gaps = gaps or {}
        implant = implant or ring.IMPLANTS[kind]
        stack = {"tap": TAP, implant: IMPLANT, "li1": LI}
        if kind != "ptap" and well:
            stack["nwell"] = NWELL
        for layer, (offset, width) in stack.items():
            self.ring(layer, grow(box, offset), width, gaps.get(layer))
        if kind == "dnwell":
            self.rect("dnwell", *grow(box, DNWELL_GROWTH))

    def write(self, folder, placed=None):
        """Write FOLDER/NAME.gds. With a transformation, the shapes go into a subcell placed by it."""
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.name)
        holder = layout.create_cell(self.name + "_core") if placed else top
        for name, region in self.shapes.items():
            holder.shapes(layout.layer(*ring.LAYERS[name])).insert(region)
        if placed:
            top.insert(db.CellInstArray(holder.cell_index(), placed))
        path = Path(folder) / f"{self.name}.gds"
        layout.write(str(path))
        return path


def table(folder, rows):
    path = Path(folder) / "rings.tsv"
    lines = ["\t".join([cell, kind] + [f"{v:g}" for v in box]) for cell, kind, box in rows]
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def run(folder, capsys, rows, table_path=None):
    path = table_path or table(folder, rows)
    code = ring.main(["ring.py", str(path), str(folder)])
    return code, capsys.readouterr().out


def check(tmp_path, capsys, drawing, rows):
    drawing.write(tmp_path)
    return run(tmp_path, capsys, rows)


def label(kind, box=BOX, cell=CELL):
    return f"{cell} {kind} {' '.join(f'{v:g}' for v in box)}"


def loops(region, box):
    """The merged polygons of region NOT box with a hole that holds the box, as the check finds them."""
    return ring.around(ring.pieces(region - box), box, [])[0]


def layers_of(path, cell=CELL):
    return ring.read_layers(Path(path), cell)[1]


# Closed rings


@pytest.mark.parametrize("kind", ["ptap", "nwell", "dnwell"])
def test_closed_ring_passes(tmp_path, capsys, kind):
    drawing = Drawing()
    drawing.guard(kind)
    code, out = check(tmp_path, capsys, drawing, [(CELL, kind, BOX)])
    assert code == 0
    assert out == "ring: PASS: 1 rings closed in 1 cells\n"


def test_ring_in_a_placed_subcell_passes(tmp_path, capsys):
    drawing = Drawing()
    drawing.guard("nwell")
    drawing.write(tmp_path, placed=db.Trans(db.Trans.R90, db.Vector(nm(10), 0)))
    placed = (10 - BOX[3], BOX[0], 10 - BOX[1], BOX[2])
    code, out = run(tmp_path, capsys, [(CELL, "nwell", placed)])
    assert code == 0, out
    code, out = run(tmp_path, capsys, [(CELL, "nwell", BOX)])
    assert code == 1
    assert f"{label('nwell')}: tap does not close around the box" in out


def test_comments_and_blank_lines_are_skipped(tmp_path, capsys):
    drawing = Drawing()
    drawing.guard("ptap")
    drawing.write(tmp_path)
    path = tmp_path / "rings.tsv"
    path.write_text(f"# rings\n\n{HEADER}# the p-tap ring\n{CELL}\tptap\t0.5\t0.5\t2.36\t2.75\n\n")
    code, out = run(tmp_path, capsys, None, table_path=path)
    assert code == 0
    assert "ring: PASS: 1 rings closed in 1 cells" in out


# Gaps, one layer at a time

GAPS = {
    "ptap tap": ("ptap", "tap", "tap does not close around the box"),
    "ptap li": ("ptap", "li1", "li over the tap does not close around the box"),
    "nwell tap": ("nwell", "tap", "tap does not close around the box"),
    "nwell li": ("nwell", "li1", "li over the tap does not close around the box"),
    "nwell band": ("nwell", "nwell", "n-well band does not close around the box"),
    "dnwell band": ("dnwell", "nwell", "n-well band does not close around the box"),
}


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("kind, layer, says", GAPS.values(), ids=GAPS.keys())
def test_one_grid_step_gap_fails(tmp_path, capsys, kind, layer, says, side):
    drawing = Drawing()
    drawing.guard(kind, gaps={layer: (side, STEP)})
    code, out = check(tmp_path, capsys, drawing, [(CELL, kind, BOX)])
    assert code == 1
    assert f"ring: {label(kind)}: {says}\n" in out
    assert "ring: FAIL: 1 of 1 rings not proved closed" in out


def test_wide_tap_gap_under_continuous_li_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.guard("ptap", gaps={"tap": ("right", 0.5)})
    assert loops(drawing.shapes["li1"], db.Region(dbox(*BOX)))
    code, out = check(tmp_path, capsys, drawing, [(CELL, "ptap", BOX)])
    assert code == 1
    assert f"ring: {label('ptap')}: tap does not close around the box" in out


def test_sides_meeting_only_at_a_corner_fail(tmp_path, capsys):
    drawing = Drawing()
    drawing.guard("ptap")
    x1, _, _, y2 = BOX
    drawing.cut("tap", x1 - TAP[1], y2, x1, y2 + TAP[1])
    code, out = check(tmp_path, capsys, drawing, [(CELL, "ptap", BOX)])
    assert code == 1
    assert f"{label('ptap')}: tap does not close around the box" in out


# Missing rings and the box limits


def test_missing_ring_fails(tmp_path, capsys):
    code, out = check(tmp_path, capsys, Drawing(), [(CELL, "ptap", BOX)])
    assert code == 1
    assert f"ring: {label('ptap')}: no tap under psdm" in out


def test_box_with_a_corner_outside_the_ring_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.guard("ptap")
    box = shift(BOX, 0.4, 0.4)
    code, out = check(tmp_path, capsys, drawing, [(CELL, "ptap", box)])
    assert code == 1
    assert f"{label('ptap', box)}: tap does not close around the box" in out


def ring_on_the_box():
    """A ptap ring of tap, psdm and li alone, whose inner edge lies on the box."""
    drawing = Drawing()
    for layer in ("tap", "psdm", "li1"):
        drawing.ring(layer, BOX, TAP[1])
    return drawing


def test_inner_edge_on_the_box_edge_passes(tmp_path, capsys):
    code, out = check(tmp_path, capsys, ring_on_the_box(), [(CELL, "ptap", BOX)])
    assert code == 0, out


def test_inner_edge_one_grid_step_inside_the_box_fails(tmp_path, capsys):
    box = (BOX[0], BOX[1], BOX[2] + STEP, BOX[3])
    code, out = check(tmp_path, capsys, ring_on_the_box(), [(CELL, "ptap", box)])
    assert code == 1
    assert f"{label('ptap', box)}: tap reaches into the box" in out


def test_box_reaching_the_outer_edge_of_the_tap_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.guard("ptap")
    box = (BOX[0], BOX[1], BOX[2] + TAP[1], BOX[3])
    code, out = check(tmp_path, capsys, drawing, [(CELL, "ptap", box)])
    assert code == 1
    assert f"{label('ptap', box)}: tap does not close around the box" in out


def test_tap_under_the_wrong_implant_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.guard("ptap", implant="nsdm")
    code, out = check(tmp_path, capsys, drawing, [(CELL, "ptap", BOX)])
    assert code == 1
    assert f"{label('ptap')}: no tap under psdm" in out


# Rings around rings, and the choice among polygons

OUTER = 0.8


@pytest.mark.parametrize("gap, code", [(None, 0), (("right", STEP), 1)], ids=["closed", "inner li gap"])
def test_n_well_ring_inside_a_p_tap_ring(tmp_path, capsys, gap, code):
    drawing = Drawing()
    drawing.guard("nwell", gaps={"li1": gap} if gap else None)
    drawing.guard("ptap", grow(BOX, OUTER))
    rows = [(CELL, "nwell", BOX), (CELL, "ptap", BOX)]
    result, out = check(tmp_path, capsys, drawing, rows)
    assert result == code, out
    if code:
        assert f"{label('nwell')}: li over the tap does not close around the box" in out
        assert label("ptap") not in out
        assert "ring: FAIL: 1 of 2 rings not proved closed" in out


@pytest.mark.parametrize("closed", ["outer", "inner", "neither"])
def test_double_ring_needs_one_whole_tap_loop(tmp_path, capsys, closed):
    drawing = Drawing()
    gap = {"li1": ("top", STEP)}
    drawing.guard("ptap", gaps=None if closed == "inner" else gap)
    drawing.guard("ptap", grow(BOX, OUTER), gaps=None if closed == "outer" else gap)
    path = drawing.write(tmp_path)
    layers = layers_of(path)
    box = db.Region(dbox(*BOX))
    found = [loop.bbox() for loop in loops(layers["tap"] & layers["psdm"], box)]
    assert found == [dbox(*grow(BOX, TAP[1])), dbox(*grow(BOX, OUTER + TAP[1]))]
    code, out = run(tmp_path, capsys, [(CELL, "ptap", BOX)])
    if closed == "neither":
        assert code == 1
        assert f"{label('ptap')}: li over the tap does not close around the box" in out
    else:
        assert code == 0, out


def test_li_that_only_touches_the_tap_does_not_stand_in(tmp_path, capsys):
    drawing = Drawing()
    drawing.guard("ptap", gaps={"li1": ("right", STEP)})
    drawing.ring("li1", grow(BOX, TAP[1]), LI[1])
    code, out = check(tmp_path, capsys, drawing, [(CELL, "ptap", BOX)])
    assert code == 1
    assert f"{label('ptap')}: li over the tap does not close around the box" in out


def stub(drawing, side):
    """A tap spur off the bottom or top of an n-well ring, with its own li patch and n-well patch.

    Both patches overlap the tap loop but neither touches the ring's li or band. Below the ring they come
    first in the merged order, above it last.
    """
    x = 1.0
    if side == "below":
        near, far = BOX[1] - TAP[1], BOX[1] - TAP[1] - 1.0
    else:
        near, far = BOX[3] + TAP[1], BOX[3] + TAP[1] + 1.0
    low, high = sorted((near, far))
    drawing.rect("tap", x, low, x + TAP[1], high)
    drawing.rect("nsdm", x - 0.125, low - 0.125, x + TAP[1] + 0.125, high + 0.125)
    tip = sorted((far, far + (0.6 if side == "below" else -0.6)))
    drawing.rect("li1", x + 0.06, tip[0], x + 0.23, tip[1])
    drawing.rect("nwell", x - 0.18, tip[0] - 0.18, x + TAP[1] + 0.18, tip[1])


@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("gap, says", [
    (None, None),
    ("li1", "li over the tap does not close around the box"),
    ("nwell", "n-well band does not close around the box"),
], ids=["closed", "li gap", "band gap"])
def test_patches_on_the_tap_do_not_stand_in(tmp_path, capsys, side, gap, says):
    drawing = Drawing()
    drawing.guard("nwell", gaps={gap: ("left", STEP)} if gap else None)
    stub(drawing, side)
    path = drawing.write(tmp_path)
    layers = layers_of(path)
    box = db.Region(dbox(*BOX))
    (loop,) = loops(layers["tap"] & layers["nsdm"], box)
    for layer in ("li1", "nwell"):
        over = [p for p in ring.pieces(layers[layer] - box) if ring.overlaps(p, db.Region(loop))]
        assert len(over) == 2
        ring_piece = 1 if side == "below" else 0
        assert over[ring_piece].bbox().width() > over[1 - ring_piece].bbox().width()
    code, out = run(tmp_path, capsys, [(CELL, "nwell", BOX)])
    if says:
        assert code == 1
        assert f"{label('nwell')}: {says}" in out
    else:
        assert code == 0, out


# Deep n-well


def test_dnwell_edge_leaving_the_band_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.guard("dnwell")
    drawing.rect("dnwell", BOX[2], BOX[1], BOX[2] + 0.6, BOX[3])
    code, out = check(tmp_path, capsys, drawing, [(CELL, "dnwell", BOX)])
    assert code == 1
    assert f"{label('dnwell')}: dnwell edge leaves the n-well band" in out


@pytest.mark.parametrize("reach, code", [(-STEP, 0), (0, 1)], ids=["one step inside", "on the outer edge"])
def test_dnwell_edge_at_the_outer_edge_of_the_band(tmp_path, capsys, reach, code):
    drawing = Drawing()
    drawing.guard("dnwell")
    outer = BOX[2] + NWELL[0] + NWELL[1]
    drawing.rect("dnwell", BOX[2], BOX[1], outer + reach, BOX[3])
    result, out = check(tmp_path, capsys, drawing, [(CELL, "dnwell", BOX)])
    assert result == code, out


def test_dnwell_missing_a_corner_of_the_box_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.guard("dnwell")
    drawing.cut("dnwell", BOX[2] - 0.3, BOX[3] - 0.3, BOX[2] + 1, BOX[3] + 1)
    code, out = check(tmp_path, capsys, drawing, [(CELL, "dnwell", BOX)])
    assert code == 1
    assert f"{label('dnwell')}: dnwell does not cover the box" in out


def test_dnwell_ring_without_dnwell_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.guard("nwell")
    code, out = check(tmp_path, capsys, drawing, [(CELL, "dnwell", BOX)])
    assert code == 1
    assert f"{label('dnwell')}: no dnwell" in out


# Content that touches the ring

@pytest.mark.parametrize("kind", ["nwell", "dnwell"])
def test_n_well_filled_up_to_its_band_passes(tmp_path, capsys, kind):
    drawing = Drawing()
    drawing.guard(kind, well=False)
    drawing.rect("nwell", *grow(BOX, NWELL[0] + NWELL[1]))
    code, out = check(tmp_path, capsys, drawing, [(CELL, kind, BOX)])
    assert code == 0, out


def test_dnwell_ending_on_the_box_under_filled_n_well_passes(tmp_path, capsys):
    drawing = Drawing()
    drawing.guard("nwell", well=False)
    drawing.rect("nwell", *grow(BOX, NWELL[0] + NWELL[1]))
    drawing.rect("dnwell", *BOX)
    code, out = check(tmp_path, capsys, drawing, [(CELL, "dnwell", BOX)])
    assert code == 0, out


def draw_strap(drawing, layers):
    for layer in layers:
        drawing.rect(layer, 1.2, BOX[1] - LI[0], 1.4, 1.5)
        drawing.rect(layer, 1.0, 1.5, 1.8, 2.0)


def test_li_strap_from_the_content_to_the_ring_passes(tmp_path, capsys):
    drawing = Drawing()
    drawing.guard("ptap")
    draw_strap(drawing, ("li1",))
    code, out = check(tmp_path, capsys, drawing, [(CELL, "ptap", BOX)])
    assert code == 0, out


def test_tap_strap_into_the_box_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.guard("ptap")
    draw_strap(drawing, ("tap", "psdm", "li1"))
    code, out = check(tmp_path, capsys, drawing, [(CELL, "ptap", BOX)])
    assert code == 1
    assert f"{label('ptap', BOX)}: tap reaches into the box" in out


# Abutted rings

SECOND = shift(BOX, BOX[2] - BOX[0] + TAP[1], 0)


@pytest.mark.parametrize("gap, named", [(None, None), ("second", SECOND), ("first", BOX)],
                         ids=["closed", "far side of the second", "far side of the first"])
def test_abutted_rings_share_one_rail(tmp_path, capsys, gap, named):
    drawing = Drawing()
    drawing.guard("ptap", BOX, gaps={"tap": ("left", STEP)} if gap == "first" else None)
    drawing.guard("ptap", SECOND, gaps={"tap": ("right", STEP)} if gap == "second" else None)
    path = drawing.write(tmp_path)
    layers = layers_of(path)
    (tap,) = ring.pieces(layers["tap"])
    (li,) = ring.pieces(layers["li1"])
    assert (tap.holes(), li.holes()) == (1 if gap else 2, 2)
    code, out = run(tmp_path, capsys, [(CELL, "ptap", BOX), (CELL, "ptap", SECOND)])
    if named is None:
        assert code == 0
        assert "ring: PASS: 2 rings closed in 1 cells" in out
    else:
        other = SECOND if named == BOX else BOX
        assert code == 1
        assert f"ring: {label('ptap', named)}: tap does not close around the box" in out
        assert label("ptap", other) not in out


def test_every_open_ring_is_reported(tmp_path, capsys):
    open_ptap, open_nwell, closed = Drawing("open_ptap"), Drawing("open_nwell"), Drawing("closed")
    open_ptap.guard("ptap", gaps={"li1": ("top", STEP)})
    open_nwell.guard("nwell", gaps={"nwell": ("bottom", STEP)})
    closed.guard("ptap")
    for drawing in (open_ptap, open_nwell, closed):
        drawing.write(tmp_path)
    rows = [("open_ptap", "ptap", BOX), ("open_nwell", "nwell", BOX), ("closed", "ptap", BOX)]
    code, out = run(tmp_path, capsys, rows)
    assert code == 1
    assert out.splitlines() == [
        f"ring: {label('ptap', cell='open_ptap')}: li over the tap does not close around the box",
        f"ring: {label('nwell', cell='open_nwell')}: n-well band does not close around the box",
        "ring: FAIL: 2 of 3 rings not proved closed",
    ]


# Files that cannot be read


def closed_gds(folder, name=CELL):
    drawing = Drawing(name)
    drawing.guard("ptap")
    return drawing.write(folder)


def test_missing_gds_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, [(CELL, "ptap", BOX)])
    assert code == 1
    assert f"ring: {CELL}: {tmp_path / (CELL + '.gds')} does not exist" in out
    assert "ring: FAIL: 1 of 1 rings not proved closed" in out


def garble_random(path):
    path.write_bytes(random.Random(1).randbytes(4096))


def garble_body(path):
    path.write_bytes(path.read_bytes()[:4] + random.Random(1).randbytes(4096))


def cut_short(path):
    path.write_bytes(path.read_bytes()[:200])


GARBLED = {
    "random bytes": (garble_random, "is not a GDS file"),
    "random bytes after a GDS header": (garble_body, "cannot be read"),
    "cut short": (cut_short, "cannot be read"),
}


@pytest.mark.parametrize("garble, says", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_gds_fails(tmp_path, capsys, garble, says):
    garble(closed_gds(tmp_path))
    code, out = run(tmp_path, capsys, [(CELL, "ptap", BOX)])
    assert code == 1
    assert f"ring: {CELL}: " in out and says in out
    assert "ring: FAIL: 1 of 1 rings not proved closed" in out


def test_gds_without_the_named_cell_fails(tmp_path, capsys):
    closed_gds(tmp_path, "other").rename(tmp_path / f"{CELL}.gds")
    code, out = run(tmp_path, capsys, [(CELL, "ptap", BOX)])
    assert code == 1
    assert f"has no cell {CELL}" in out


def test_missing_gds_folder_fails(tmp_path, capsys):
    path = table(tmp_path, [(CELL, "ptap", BOX)])
    code = ring.main(["ring.py", str(path), str(tmp_path / "gds")])
    assert code == 1
    assert "is not a folder" in capsys.readouterr().out


def test_missing_table_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, None, table_path=tmp_path / "rings.tsv")
    assert code == 1
    assert out.startswith("ring: FAIL: cannot read the rings table")


TABLE_TEXTS = {
    "no header": (f"{CELL}\tptap\t0.5\t0.5\t2.36\t2.75\n", "line 1: expected the header"),
    "header with spaces": (HEADER.replace("\t", " ") + f"{CELL}\tptap\t0.5\t0.5\t2.36\t2.75\n",
                           "line 1: expected the header"),
    "empty file": ("", "no header line"),
    "header alone": (HEADER + "# no rings yet\n", "no rings after the header"),
}


@pytest.mark.parametrize("text, says", TABLE_TEXTS.values(), ids=TABLE_TEXTS.keys())
def test_unreadable_table_fails(tmp_path, capsys, text, says):
    closed_gds(tmp_path)
    path = tmp_path / "rings.tsv"
    path.write_text(text)
    code, out = run(tmp_path, capsys, None, table_path=path)
    assert code == 1
    assert out.startswith("ring: FAIL: ") and says in out


ROWS = {
    "five fields": ("ptap\t0.5\t0.5\t2.36", "line 2: expected 6 tab-separated fields, got 5"),
    "seven fields": ("ptap\t0.5\t0.5\t2.36\t2.75\t3", "line 2: expected 6 tab-separated fields, got 7"),
    "spaces for tabs": ("ptap 0.5 0.5 2.36 2.75", "line 2: expected 6 tab-separated fields, got 2"),
    "unknown kind": ("pwell\t0.5\t0.5\t2.36\t2.75", f"line 2: {CELL}: unknown kind 'pwell'"),
    "not a number": ("ptap\t0.5\t0.5o\t2.36\t2.75", f"line 2: {CELL} y1: '0.5o' is not a number"),
    "nan": ("ptap\tnan\t0.5\t2.36\t2.75", f"line 2: {CELL} x1: 'nan' is not a number"),
    "empty field": ("ptap\t0.5\t0.5\t\t2.75", f"line 2: {CELL} x2: '' is not a number"),
    "x1 equals x2": ("ptap\t2.36\t0.5\t2.36\t2.75", f"line 2: {CELL}: x1 must be less than x2"),
    "x1 above x2": ("ptap\t2.5\t0.5\t2.36\t2.75", f"line 2: {CELL}: x1 must be less than x2"),
    "y1 above y2": ("ptap\t0.5\t2.8\t2.36\t2.75", f"line 2: {CELL}: y1 must be less than y2"),
    "off the grid": ("ptap\t0.5\t0.5\t2.362\t2.75", f"line 2: {CELL} x2: 2.362 is off the 0.005 um grid"),
    "duplicate": ("ptap\t0.5\t0.5\t2.36\t2.75\n" + CELL + "\tptap\t0.50\t0.5\t2.36\t2.75",
                  f"line 3: {CELL} ptap 0.5 0.5 2.36 2.75 appears twice"),
}


@pytest.mark.parametrize("row, says", ROWS.values(), ids=ROWS.keys())
def test_malformed_row_fails(tmp_path, capsys, row, says):
    closed_gds(tmp_path)
    path = tmp_path / "rings.tsv"
    path.write_text(f"{HEADER}{CELL}\t{row}\n")
    code, out = run(tmp_path, capsys, None, table_path=path)
    assert code == 1
    assert out.startswith("ring: FAIL: ") and says in out


def test_bad_cell_name_fails(tmp_path, capsys):
    path = tmp_path / "rings.tsv"
    path.write_text(f"{HEADER}../{CELL}\tptap\t0.5\t0.5\t2.36\t2.75\n")
    code, out = run(tmp_path, capsys, None, table_path=path)
    assert code == 1
    assert f"cell name '../{CELL}' is not a plain name" in out


@pytest.mark.parametrize("argv", [["ring.py"], ["ring.py", "rings.tsv"], ["ring.py", "a", "b", "c"]])
def test_usage_error_exits_2(argv):
    assert ring.main(argv) == 2


# Shared rails and nested rings: a hole that holds the box must hold no other declared box (R24)

RAIL = 0.8  # inner edge of the outer p-tap rail of an n-well or deep n-well ring, from its box
PAIRS = {
    "ptap against ptap": ("ptap", "ptap"),
    "nwell against nwell": ("nwell", "nwell"),
    "ptap against dnwell": ("ptap", "dnwell"),
}


def rail_of(kind):
    return 0 if kind == "ptap" else RAIL


def library_ring(drawing, kind, box, gaps=None):
    """A ring as midrib draws it: an n-well or deep n-well ring carries an outer p-tap rail on the same box."""
    drawing.guard(kind, box, gaps=gaps if kind == "ptap" else None)
    rows = [(CELL, kind, box)]
    if kind != "ptap":
        drawing.guard("ptap", grow(box, RAIL), gaps=gaps)
        rows.append((CELL, "ptap", box))
    return rows


def abutted(first, second, direction):
    """The second box, placed so that the outer p-tap rails of the two rings coincide, and the shared rail."""
    reach = rail_of(first) + rail_of(second) + TAP[1]
    if direction == "x":
        box = shift(BOX, BOX[2] - BOX[0] + reach, 0)
        edge = BOX[2] + rail_of(first)
        return box, (edge, BOX[1], edge + TAP[1], BOX[3])
    box = shift(BOX, 0, BOX[3] - BOX[1] + reach)
    edge = BOX[3] + rail_of(first)
    return box, (BOX[0], edge, BOX[2], edge + TAP[1])


def slot(rail, width, direction):
    """A cut of the given width across the whole shared rail, at its middle."""
    x1, y1, x2, y2 = rail
    if direction == "x":
        middle = (y1 + y2) / 2
        return (x1 - STEP, middle, x2 + STEP, middle + width)
    middle = (x1 + x2) / 2
    return (middle, y1 - STEP, middle + width, y2 + STEP)


@pytest.mark.parametrize("direction", ["x", "y"])
@pytest.mark.parametrize("first, second", PAIRS.values(), ids=PAIRS.keys())
def test_abutted_rings_left_whole_pass(tmp_path, capsys, first, second, direction):
    drawing = Drawing()
    box, _ = abutted(first, second, direction)
    rows = library_ring(drawing, first, BOX) + library_ring(drawing, second, box)
    code, out = check(tmp_path, capsys, drawing, rows)
    assert code == 0, out
    assert f"ring: PASS: {len(rows)} rings closed in 1 cells" in out


CUTS = {"tap": ("tap",), "li": ("li1",), "tap and li": ("tap", "li1")}


@pytest.mark.parametrize("width", [STEP, 0.5], ids=["one grid step", "0.5 um"])
@pytest.mark.parametrize("direction", ["x", "y"])
@pytest.mark.parametrize("layers", CUTS.values(), ids=CUTS.keys())
@pytest.mark.parametrize("first, second", PAIRS.values(), ids=PAIRS.keys())
def test_cut_across_a_shared_rail_fails(tmp_path, capsys, first, second, layers, direction, width):
    drawing = Drawing()
    box, rail = abutted(first, second, direction)
    rows = library_ring(drawing, first, BOX) + library_ring(drawing, second, box)
    for layer in layers:
        drawing.cut(layer, *slot(rail, width, direction))
    code, out = check(tmp_path, capsys, drawing, rows)
    assert code == 1
    layer = "tap" if "tap" in layers else "li over the tap"
    for own, other, kind in [(BOX, box, second), (box, BOX, first)]:
        assert f"ring: {label('ptap', own)}: {layer} closes around the box only with the box of {kind} " \
               f"{' '.join(f'{v:g}' for v in other)}\n" in out
    # The n-tap and band of an n-well or deep n-well ring are its own, so only the p-tap rows fail.
    assert "ring: FAIL: 2 of " in out


@pytest.mark.parametrize("direction", ["x", "y"])
def test_cut_across_a_shared_n_well_band_fails(tmp_path, capsys, direction):
    # Two n-well rings on one n-tap rail share its band too; the band reaches 0.18 um into each box.
    drawing = Drawing()
    box, rail = abutted("ptap", "ptap", direction)
    drawing.guard("nwell", BOX)
    drawing.guard("nwell", box)
    band = grow(rail, -NWELL[0])
    drawing.cut("nwell", *slot(band, STEP, direction))
    code, out = check(tmp_path, capsys, drawing, [(CELL, "nwell", BOX), (CELL, "nwell", box)])
    assert code == 1
    assert f"ring: {label('nwell')}: n-well band closes around the box only with the box of nwell" in out
    assert f"ring: {label('nwell', box)}: n-well band closes around the box only with the box of nwell" in out


NEST = 1.0  # the outer ring's box, from the inner box
INNER = {
    "whole": (None, None),
    "deleted": ("deleted", "tap closes around the box only with the box of {outer}"),
    "tap open by one grid step": ("tap", "tap closes around the box only with the box of {outer}"),
    "li open by one grid step": ("li1", "li over the tap does not close around the box"),
}


@pytest.mark.parametrize("outer", ["ptap", "dnwell"])
@pytest.mark.parametrize("state, says", INNER.values(), ids=INNER.keys())
def test_ring_inside_a_declared_outer_ring(tmp_path, capsys, outer, state, says):
    drawing = Drawing()
    outer_box = grow(BOX, NEST)
    rows = library_ring(drawing, outer, outer_box)
    if state != "deleted":
        drawing.guard("ptap", BOX, gaps={state: ("right", STEP)} if state else None)
    rows.append((CELL, "ptap", BOX))
    code, out = check(tmp_path, capsys, drawing, rows)
    if says is None:
        assert code == 0, out
        return
    named = f"{outer} {' '.join(f'{v:g}' for v in outer_box)}"
    assert code == 1
    assert out.splitlines() == [f"ring: {label('ptap')}: {says.format(outer=named)}",
                                f"ring: FAIL: 1 of {len(rows)} rings not proved closed"]


NESTED_N_WELL = {
    "deleted": ("deleted", "tap closes around the box only with the box of dnwell"),
    "band open by one grid step": ("nwell", "n-well band does not close around the box"),
}


@pytest.mark.parametrize("state, says", NESTED_N_WELL.values(), ids=NESTED_N_WELL.keys())
def test_n_well_ring_inside_a_deep_n_well_ring(tmp_path, capsys, state, says):
    # The outer ring's n-tap loop and band hold the inner box as well as its own.
    drawing = Drawing()
    outer_box = grow(BOX, NEST + RAIL)
    rows = library_ring(drawing, "dnwell", outer_box)
    if state != "deleted":
        drawing.guard("nwell", BOX, gaps={state: ("left", STEP)})
    rows.append((CELL, "nwell", BOX))
    code, out = check(tmp_path, capsys, drawing, rows)
    assert code == 1
    assert f"ring: {label('nwell')}: {says}" in out
    assert f"ring: FAIL: 1 of {len(rows)} rings not proved closed" in out
