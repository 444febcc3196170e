import klayout.db as db
import pytest

import thick_oxide
from inputs import GDS_LAYERS

# A thick-oxide tap as the native leaf draws it, with its hvi 0.18 um round it, in nm
TAP = (0, 0, 1820, 290)
HVI = (-180, -180, 2000, 470)


def write_gds(path, shapes, child=None, dbu=0.001):
    """A GDS of the cell named as its file, with {layer: [box in nm, ...]}, and the same in a child cell."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(path.stem)
    scale = 0.001 / dbu
    for cell, drawn in ((top, shapes), (layout.create_cell("child") if child else None, child)):
        if cell is None:
            continue
        for layer, boxes in drawn.items():
            for box in boxes:
                cell.shapes(layout.layer(*GDS_LAYERS[layer])).insert(db.Box(*(round(value * scale) for value in box)))
    if child:
        top.insert(db.CellInstArray(layout.cell("child").cell_index(), db.Trans()))
    layout.write(str(path))
    return path


def run(capsys, *paths):
    code = thick_oxide.main(["thick_oxide.py", *map(str, paths)])
    return code, capsys.readouterr().out.splitlines()


def cell(tmp_path, name="native", **extra):
    shapes = {"hvi": [HVI], "tap": [TAP]}
    for layer, boxes in extra.items():
        shapes.setdefault(layer, []).extend(boxes)
    return write_gds(tmp_path / f"{name}.gds", shapes)


def left_of_hvi(space, layer_width=410):
    """A box of thin-oxide tap or diffusion whose right edge lies SPACE nm left of the hvi."""
    return (HVI[0] - space - layer_width, 0, HVI[0] - space, 290)


def test_a_ring_at_the_rule_passes(tmp_path, capsys):
    code, out = run(capsys, cell(tmp_path, tap=[left_of_hvi(180)], diff=[(2180, 0, 2600, 290)]))
    assert code == 0
    assert out == ["thick_oxide: PASS: 1 cells with hvi keep its rules, of 1 read"]


@pytest.mark.parametrize("layer", ["tap", "diff"])
def test_one_grid_step_closer_fails(tmp_path, capsys, layer):
    code, out = run(capsys, cell(tmp_path, **{layer: [left_of_hvi(175)]}))
    assert code == 1
    assert out[0].startswith(f"thick_oxide: native: hvdifftap.23: {layer} 0.175 um from hvi, under 0.18 um, "
                             "1 edge pairs at (")
    assert out[-1] == "thick_oxide: FAIL: 1 of 1 cells with hvi break its rules, of 1 read"


def test_a_tap_abutting_the_hvi_fails_at_zero(tmp_path, capsys):
    code, out = run(capsys, cell(tmp_path, tap=[left_of_hvi(0)]))
    assert code == 1
    assert out[0] == ("thick_oxide: native: hvdifftap.23: tap 0.000 um from hvi, under 0.18 um, "
                      "1 edge pairs at (-0.180, 0.145)")


def test_space_is_measured_round_a_corner(tmp_path, capsys):
    # 0.127 um in x and y is 0.1796 um across the corner.
    corner = (HVI[0] - 127 - 300, HVI[1] - 127 - 300, HVI[0] - 127, HVI[1] - 127)
    code, out = run(capsys, cell(tmp_path, tap=[corner]))
    assert code == 1
    assert "hvdifftap.23: tap 0.179 um from hvi" in out[0]
    corner = (HVI[0] - 128 - 300, HVI[1] - 128 - 300, HVI[0] - 128, HVI[1] - 128)
    assert run(capsys, cell(tmp_path, tap=[corner]))[0] == 0


@pytest.mark.parametrize("order", [1, -1], ids=["nearer first", "nearer last"])
def test_the_least_space_is_reported(tmp_path, capsys, order):
    right = (HVI[2] + 150, 0, HVI[2] + 560, 290)
    code, out = run(capsys, cell(tmp_path, tap=[left_of_hvi(100), right][::order]))
    assert code == 1
    assert out[0] == ("thick_oxide: native: hvdifftap.23: tap 0.100 um from hvi, under 0.18 um, "
                      "2 edge pairs at (-0.230, 0.145), (2.075, 0.145)")


@pytest.mark.parametrize("inset, passes", [(175, False), (180, True)])
def test_enclosure_of_the_thick_oxide_tap(tmp_path, capsys, inset, passes):
    shapes = {"hvi": [(TAP[0] - inset, -180, 2000, 470)], "tap": [TAP]}
    code, out = run(capsys, write_gds(tmp_path / "native.gds", shapes))
    assert code == (0 if passes else 1)
    if not passes:
        assert out[0] == ("thick_oxide: native: hvdifftap.22: tap enclosed by hvi by 0.175 um, under 0.18 um, "
                          "1 edge pairs at (-0.088, 0.145)")


def test_a_tap_across_the_hvi_edge_fails(tmp_path, capsys):
    code, out = run(capsys, cell(tmp_path, name="across", tap=[(HVI[0] - 300, 0, HVI[0] + 50, 290)]))
    assert code == 1
    assert out[0] == "thick_oxide: across: hvdifftap.21: 1 tap shapes straddle hvi, lower left at (-0.480, 0.000)"


def test_shapes_of_a_child_cell_count(tmp_path, capsys):
    path = write_gds(tmp_path / "parent.gds", {"tap": [left_of_hvi(175)]}, child={"hvi": [HVI], "tap": [TAP]})
    code, out = run(capsys, path)
    assert code == 1
    assert "parent: hvdifftap.23: tap 0.175 um" in out[0]


@pytest.mark.parametrize("order", [1, -1], ids=["failing first", "failing last"])
def test_each_cell_is_judged_apart(tmp_path, capsys, order):
    failing = cell(tmp_path, name="close", tap=[left_of_hvi(175)])
    passing = cell(tmp_path, name="apart", tap=[left_of_hvi(180)])
    thin = write_gds(tmp_path / "thin.gds", {"tap": [TAP]})
    code, out = run(capsys, *[failing, passing, thin][::order])
    assert code == 1
    assert [line for line in out if "hvdifftap" in line][0].startswith("thick_oxide: close: hvdifftap.23")
    assert out[-1] == "thick_oxide: FAIL: 1 of 2 cells with hvi break its rules, of 3 read"


def test_a_cell_without_hvi_is_read_and_passes(tmp_path, capsys):
    code, out = run(capsys, write_gds(tmp_path / "thin.gds", {"tap": [TAP], "diff": [(0, 600, 420, 1000)]}))
    assert code == 0
    assert out == ["thick_oxide: PASS: 0 cells with hvi keep its rules, of 1 read"]


def test_a_finer_database_unit_gives_the_same_figure(tmp_path, capsys):
    shapes = {"hvi": [HVI], "tap": [TAP, left_of_hvi(175)]}
    code, out = run(capsys, write_gds(tmp_path / "native.gds", shapes, dbu=0.0005))
    assert code == 1
    assert "tap 0.175 um from hvi" in out[0]


def test_unreadable_inputs_fail(tmp_path, capsys):
    good = cell(tmp_path, tap=[left_of_hvi(180)])
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    named = write_gds(tmp_path / "other.gds", {"hvi": [HVI]})
    named.rename(tmp_path / "renamed.gds")
    cases = {
        tmp_path / "missing.gds": "does not exist",
        text: "is not a GDS file",
        tmp_path / "renamed.gds": "has no cell renamed",
    }
    for path, says in cases.items():
        code, out = run(capsys, good, path)
        assert code == 1, path
        assert out[-1].startswith("thick_oxide: FAIL: ") and says in out[-1], out


def test_no_layout_is_a_usage_error(capsys):
    assert thick_oxide.main(["thick_oxide.py"]) == 2
