import re
import subprocess
import sys
from pathlib import Path

import pytest

import layout_files
from layout_files import LayoutError, grid_steps, parse_mag, read_mag

ROOT = Path(__file__).resolve().parents[1]
RESISTOR = ROOT / "leaf" / "res_xhigh_po_unit.mag"
NFET = ROOT / "leaf" / "nfet_01v8_unit.mag"


def scaled(text, numerator, denominator, factor):
    """The .mag text at another magscale, every coordinate multiplied by factor."""

    def numbers(match):
        return " ".join(str(int(word) * factor) for word in match.group(0).split())

    text = text.replace("magscale 1 2", f"magscale {numerator} {denominator}")
    text = re.sub(r"(?<=^rect )-?\d+ -?\d+ -?\d+ -?\d+", numbers, text, flags=re.M)
    text = re.sub(r"(?<=^flabel metal1 s )-?\d+ -?\d+ -?\d+ -?\d+", numbers, text, flags=re.M)
    return re.sub(r"(?<=^string FIXED_BBOX )-?\d+ -?\d+ -?\d+ -?\d+", numbers, text, flags=re.M)


@pytest.mark.parametrize("text, steps", [("1.46", 292), ("0", 0), ("-0.005", -1), ("2.250", 450), (".5", 100),
                                         ("0.0025", None), ("2.2001", None)])
def test_grid_steps(text, steps):
    assert grid_steps(text) == steps


@pytest.mark.parametrize("text", ["", "abc", "1e-3", "1,5", "nan", "1.2.3"])
def test_grid_steps_refuses_what_is_not_a_number(text):
    with pytest.raises(ValueError):
        grid_steps(text)


def test_resistor_leaf_in_grid_steps():
    box, shapes, labels = parse_mag(RESISTOR.read_text())
    assert box == (0, 0, 530, 2905)
    assert shapes["xpolyres"] == [(124, 622, 406, 2413)]
    assert labels["R1"] == ("metal1", (124, 2413, 406, 2845))


@pytest.mark.parametrize("numerator, denominator, factor", [(1, 1, 1), (2, 1, 1), (1, 4, 4), (1, 2, 1)])
def test_magscale_gives_the_same_leaf(numerator, denominator, factor):
    # At magscale 1 1 a unit is 0.01 um, so the same coordinates describe a leaf twice the size.
    text = NFET.read_text()
    size = 2 * numerator / denominator * factor
    box, shapes, labels = parse_mag(scaled(text, numerator, denominator, factor))
    plain_box, plain_shapes, plain_labels = parse_mag(text)
    assert box == tuple(int(value * size) for value in plain_box)
    assert labels["D"][1] == tuple(int(value * size) for value in plain_labels["D"][1])
    assert len(shapes["metal1"]) == len(plain_shapes["metal1"])


def test_magscale_off_the_grid_fails():
    text = RESISTOR.read_text().replace("magscale 1 2", "magscale 1 4")
    with pytest.raises(LayoutError, match="'124 622 406 2413' at magscale 1 4 lies off the 0.005 um grid"):
        parse_mag(text)


GARBLED = {
    "not magic": (lambda text: text.replace("magic\n", "magik\n", 1), "not a .mag file"),
    "other technology": (lambda text: text.replace("tech sky130A", "tech nokit"), "technology is not sky130A"),
    "magscale of one number": (lambda text: text.replace("magscale 1 2", "magscale 2"), "unexpected 'magscale 2'"),
    "magscale of zero": (lambda text: text.replace("magscale 1 2", "magscale 1 0"), "unexpected 'magscale 1 0'"),
    "word in a rectangle": (lambda text: text.replace("rect 124 622 406 2413", "rect 124 622 406 x"),
                            "line 6: unexpected 'rect 124 622 406 x'"),
    "word in the box": (lambda text: text.replace("FIXED_BBOX 0 0 530", "FIXED_BBOX 0 0 five"), "unexpected"),
    "label twice": (lambda text: text.replace(" R2\n", " R1\n"), "label R1 appears twice"),
    "no box": (lambda text: text.replace("string FIXED_BBOX 0 0 530 2905\n", ""), "no FIXED_BBOX property"),
    "no end": (lambda text: text.replace("<< end >>\n", ""), "file ends without '<< end >>'"),
    "empty": (lambda text: "", "not a .mag file"),
}


@pytest.mark.parametrize("edit, says", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_mag_fails(edit, says):
    text = RESISTOR.read_text()
    assert edit(text) != text
    with pytest.raises(LayoutError, match=re.escape(says)):
        parse_mag(edit(text))


class Refused(Exception):
    pass


def test_read_mag_names_the_file(tmp_path):
    path = tmp_path / "cut.mag"
    path.write_text(RESISTOR.read_text().replace("<< end >>\n", ""))
    with pytest.raises(Refused, match=f"{path}: file ends without"):
        read_mag(path, Refused)
    with pytest.raises(LayoutError, match="cannot read .*none.mag: No such file or directory"):
        read_mag(tmp_path / "none.mag")
    (tmp_path / "binary.mag").write_bytes(bytes(range(128, 256)))
    with pytest.raises(LayoutError, match="not a text file"):
        read_mag(tmp_path / "binary.mag")


def test_layer_names_follow_the_kit_table():
    assert layout_files.GDS_LAYERS["li1"] == (67, 20) and layout_files.GDS_LAYERS["met1.label"] == (68, 5)
    numbers = list(layout_files.GDS_LAYERS.values())
    assert len(numbers) == len(set(numbers))


def test_tile_of_a_leaf_at_another_magscale_is_the_same(tmp_path):
    leaf = tmp_path / "scaled" / NFET.name
    leaf.parent.mkdir()
    leaf.write_text(scaled(NFET.read_text(), 1, 4, 2))
    tiles = []
    for source in (NFET, leaf):
        out = tmp_path / f"tile_{len(tiles)}.mag"
        done = subprocess.run([sys.executable, str(ROOT / "layout" / "lib" / "leaf_tile.py"), str(source), str(out)],
                              capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stderr
        tiles.append(out.read_text())
    assert tiles[0] == tiles[1]
