import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

import overhang
from inputs import GDS_LAYERS

ROOT = Path(__file__).resolve().parents[1]
CELL = "unit_under_test"
HEADER = "cell\tlayer\n"
BOX = (0, 0, 1860, 2250)


def write_gds(path, shapes, name=CELL, texts=(), child=None):
    """A GDS at 1 nm with {layer name: [box in nm, ...]} in one cell, and optionally the same in a child cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*GDS_LAYERS[layer])
        for box in boxes:
            top.shapes(index).insert(db.Box(*box))
    for layer, x, y in texts:
        top.shapes(layout.layer(*GDS_LAYERS[layer])).insert(db.Text("X", x, y))
    if child:
        inner = layout.create_cell("child")
        for layer, boxes in child.items():
            for box in boxes:
                inner.shapes(layout.layer(*GDS_LAYERS[layer])).insert(db.Box(*box))
        top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    layout.write(str(path))


def measure(tmp_path, shapes, layers=("psdm",), **options):
    write_gds(tmp_path / f"{CELL}.gds", shapes, **options)
    table = tmp_path / "overhang.tsv"
    table.write_text(HEADER + "".join(f"{CELL}\t{layer}\n" for layer in layers))
    return overhang.main(["overhang.py", str(table), str(tmp_path)])


def lines(out):
    return [line for line in out.splitlines() if line.startswith(f"| `{CELL}`")]


def test_each_side_measured_apart(tmp_path, capsys):
    # Unequal reaches, so that a swapped side shows; the top is one grid step past, the bottom one inside.
    shapes = {"prBoundary": [BOX], "psdm": [(-125, 5, 1990, 2255)]}
    assert measure(tmp_path, shapes) == 0
    assert lines(capsys.readouterr().out) == [f"| `{CELL}` | psdm | 0.125 | -0.005 | 0.130 | 0.005 |"]


def test_layer_on_the_box_reads_zero(tmp_path, capsys):
    assert measure(tmp_path, {"prBoundary": [BOX], "nwell": [BOX]}, layers=["nwell"]) == 0
    assert lines(capsys.readouterr().out) == [f"| `{CELL}` | nwell | 0.000 | 0.000 | 0.000 | 0.000 |"]


def test_shapes_of_a_child_cell_count(tmp_path, capsys):
    shapes = {"prBoundary": [BOX], "psdm": [(0, 0, 10, 10)]}
    assert measure(tmp_path, shapes, child={"psdm": [(-530, 100, 200, 200)]}) == 0
    assert lines(capsys.readouterr().out)[0].startswith(f"| `{CELL}` | psdm | 0.530 |")


def test_label_text_does_not_count(tmp_path, capsys):
    shapes = {"prBoundary": [BOX], "psdm": [(0, 0, 1860, 2250)], "met1": [(10, 10, 20, 20)]}
    assert measure(tmp_path, shapes, layers=["any"], texts=[("met1", -5000, -5000)]) == 0
    assert lines(capsys.readouterr().out) == [f"| `{CELL}` | any | 0.000 (psdm) | 0.000 (psdm) | 0.000 (psdm) "
                                              "| 0.000 (psdm) |"]


@pytest.mark.parametrize("first, second", [("hvi", "psdm"), ("psdm", "hvi")])
def test_any_names_the_greatest_in_either_order(tmp_path, capsys, first, second):
    # The first layer reaches further left and less far right than the second; both lie inside at the top.
    shapes = {"prBoundary": [BOX], first: [(-530, -95, 1860, 2000)], second: [(-125, 55, 1985, 2100)]}
    assert measure(tmp_path, shapes, layers=["any"]) == 0
    assert lines(capsys.readouterr().out) == [
        f"| `{CELL}` | any | 0.530 ({first}) | 0.095 ({first}) | 0.125 ({second}) | -0.150 ({second}) |"]


@pytest.mark.parametrize("first, second", [("met3", "met4"), ("met4", "met3")])
def test_any_tie_goes_to_the_first_name(tmp_path, capsys, first, second):
    shapes = {"prBoundary": [BOX], first: [(600, 600, 1260, 1650)], second: [(600, 600, 1260, 1650)]}
    assert measure(tmp_path, shapes, layers=["any"]) == 0
    assert lines(capsys.readouterr().out) == [
        f"| `{CELL}` | any | -0.600 (met3) | -0.600 (met3) | -0.600 (met3) | -0.600 (met3) |"]


FAILS = {
    "missing layer": ({"prBoundary": [BOX], "nwell": [BOX]}, f"{CELL} has no psdm 94/20"),
    "no boundary": ({"psdm": [BOX]}, "expected one prBoundary rectangle (Magic's FIXED_BBOX), found 0"),
    "two boundaries": ({"prBoundary": [BOX, (3000, 0, 4000, 100)], "psdm": [BOX]},
                       "expected one prBoundary rectangle (Magic's FIXED_BBOX), found 2"),
}


@pytest.mark.parametrize("shapes, says", FAILS.values(), ids=FAILS.keys())
def test_bad_layout_fails(tmp_path, capsys, shapes, says):
    assert measure(tmp_path, shapes) == 1
    assert says in capsys.readouterr().out


def test_any_with_only_a_boundary_fails(tmp_path, capsys):
    assert measure(tmp_path, {"prBoundary": [BOX]}, layers=["any"]) == 1
    assert f"{CELL} has no layer but its boundary" in capsys.readouterr().out


def run_table(tmp_path, text, gds=True):
    if gds:
        write_gds(tmp_path / f"{CELL}.gds", {"prBoundary": [BOX], "psdm": [BOX]})
    table = tmp_path / "overhang.tsv"
    table.write_text(text)
    return overhang.main(["overhang.py", str(table), str(tmp_path)])


TABLE_FAILS = {
    "missing GDS": (HEADER + "nokit_unit\tpsdm\n", "nokit_unit.gds does not exist"),
    "unknown layer": (HEADER + f"{CELL}\tpsdn\n", "unknown layer 'psdn'"),
    "three fields": (HEADER + f"{CELL}\tpsdm\t1\n", "expected 2 tab-separated fields, got 3"),
    "row twice": (HEADER + f"{CELL}\tpsdm\n{CELL}\tpsdm\n", f"{CELL} psdm appears twice"),
    "no rows": (HEADER, "no rows"),
    "no header": (f"{CELL}\tpsdm\n", "expected the header 'cell layer'"),
}


@pytest.mark.parametrize("text, says", TABLE_FAILS.values(), ids=TABLE_FAILS.keys())
def test_bad_table_fails(tmp_path, capsys, text, says):
    assert run_table(tmp_path, text) == 1
    assert says in capsys.readouterr().out


def test_missing_table_fails(tmp_path, capsys):
    assert overhang.main(["overhang.py", str(tmp_path / "none.tsv"), str(tmp_path)]) == 1
    assert "cannot read the overhang table" in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path, capsys):
    (tmp_path / f"{CELL}.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    assert run_table(tmp_path, HEADER + f"{CELL}\tpsdm\n", gds=False) == 1
    assert "cannot be read" in capsys.readouterr().out


def test_wrong_cell_name_fails(tmp_path, capsys):
    write_gds(tmp_path / f"{CELL}.gds", {"prBoundary": [BOX], "psdm": [BOX]}, name="other")
    assert run_table(tmp_path, HEADER + f"{CELL}\tpsdm\n", gds=False) == 1
    assert f"has no cell {CELL}" in capsys.readouterr().out


def test_usage(capsys):
    assert overhang.main(["overhang.py", "only-one"]) == 2


def test_nfet_leaf_implant_against_the_rule(tmp_path, capsys):
    """The p-tap implant of the nfet leaf, from Magic's GDS, against the tap in the .mag and the kit's 0.125 um.

    Magic draws psdm 0.125 um around p-tap (the kit's psd.5b enclosure), and the leaf's tap spans its box in x
    from y 0.18 to 0.47 um. So psdm must reach 0.125 past the left and right sides, stop 0.055 above the bottom,
    and stop 2.25 - 0.595 = 1.655 below the top.
    """
    leaf = "nfet_01v8_unit"
    mag = (ROOT / "leaf" / f"{leaf}.mag").read_text()
    section = mag[mag.index("<< psubdiff >>"):]
    x1, y1, x2, y2 = (int(v) * 0.005 for v in section.splitlines()[1].split()[1:])
    box = [int(v) * 0.005 for v in mag[mag.index("FIXED_BBOX"):].split()[1:5]]
    enclosure = 0.125
    hand = [enclosure - (x1 - box[0]), enclosure - (y1 - box[1]), enclosure - (box[2] - x2),
            enclosure - (box[3] - y2)]
    magicrc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    environment = dict(os.environ, MIDRIB_CELL=leaf, MIDRIB_GDS=str(tmp_path / f"{leaf}.gds"),
                       MIDRIB_MAG_PATH=str(ROOT / "leaf"))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc),
                           str(ROOT / "layout" / "lib" / "write_gds.tcl")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr[-2000:]
    table = tmp_path / "overhang.tsv"
    table.write_text(HEADER + f"{leaf}\tpsdm\n")
    assert overhang.main(["overhang.py", str(table), str(tmp_path)]) == 0
    row = [line for line in capsys.readouterr().out.splitlines() if line.startswith(f"| `{leaf}`")][0]
    measured = [float(v) for v in row.strip("|").split("|")[2:]]
    assert measured == pytest.approx(hand, abs=1e-9)
    assert hand == pytest.approx([0.125, -0.055, 0.125, -1.655])
