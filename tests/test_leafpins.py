import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))
import leafpins  # noqa: E402

README = ROOT / "leaf" / "README.md"
NFET = ROOT / "leaf" / "nfet_01v8_unit.mag"
MIM = ROOT / "leaf" / "cap_mim_m3_1_unit.mag"


def run(tmp_path, readme_text, mags):
    readme = tmp_path / "README.md"
    readme.write_text(readme_text)
    paths = []
    for name, text in mags.items():
        path = tmp_path / f"{name}.mag"
        path.write_text(text)
        paths.append(str(path))
    return leafpins.main(["leafpins.py", str(readme)] + paths)


def nfet_only(readme_text):
    """The README with the nfet_01v8_unit row alone in the pin table."""
    keep = []
    for line in readme_text.splitlines():
        if line.startswith("| `") and "| 0 0 " in line and "`nfet_01v8_unit`" not in line:
            continue
        keep.append(line)
    return "\n".join(keep) + "\n"


@pytest.fixture
def nfet_case():
    return nfet_only(README.read_text()), NFET.read_text()


def test_all_leaves_agree():
    mags = sorted(str(p) for p in (ROOT / "leaf").glob("*.mag"))
    assert len(mags) == 7
    assert leafpins.main(["leafpins.py", str(README)] + mags) == 0


def test_nfet_alone_agrees(tmp_path, nfet_case):
    readme, mag = nfet_case
    assert run(tmp_path, readme, {"nfet_01v8_unit": mag}) == 0


LAYOUT_EDITS = {
    "label one grid step off": ("flabel metal1 s 292 156 338 356", "flabel metal1 s 293 156 338 356",
                                "D is at 1.465"),
    "box one grid step larger": ("FIXED_BBOX 0 0 372 450", "FIXED_BBOX 0 0 373 450", "box is 0.000 0.000 1.865"),
    "label off its metal": ("rect 34 156 80 356\n", "rect 34 157 80 356\n", "label S is not on one metal1 rectangle"),
    "label on li": ("flabel metal1 s 0 36 372 94", "flabel locali s 0 36 372 94", "label B is on locali"),
    "missing label": ("flabel metal1 s 118 382 254 440 0 FreeSans 160 0 0 0 G\n", "", "no label G"),
    "garbled rectangle": ("rect 86 156 286 356", "rect 86 156 286", "unexpected 'rect 86 156 286'"),
    "truncated file": ("<< end >>\n", "", "file ends without"),
}

TABLE_EDITS = {
    "one grid step off": ("| 0.59 1.91 1.27 2.20 |", "| 0.59 1.91 1.27 2.205 |", "G is at 0.590 1.910 1.270 2.200"),
    "off the grid": ("| 0.59 1.91 1.27 2.20 |", "| 0.59 1.91 1.27 2.2001 |", "off the 0.005 um grid"),
    "three numbers": ("| 1.46 0.78 1.69 1.78 |", "| 1.46 0.78 1.69 |", "expected x1 y1 x2 y2"),
    "no table": ("| Cell | Box | D | G | S | B |", "| Cell | Size |", "pin table not found"),
}


@pytest.mark.parametrize("old, new, says", LAYOUT_EDITS.values(), ids=LAYOUT_EDITS.keys())
def test_layout_edit_fails(tmp_path, nfet_case, capsys, old, new, says):
    readme, mag = nfet_case
    edited = mag.replace(old, new, 1)
    assert edited != mag
    assert run(tmp_path, readme, {"nfet_01v8_unit": edited}) == 1
    assert says in capsys.readouterr().out


@pytest.mark.parametrize("old, new, says", TABLE_EDITS.values(), ids=TABLE_EDITS.keys())
def test_table_edit_fails(tmp_path, nfet_case, capsys, old, new, says):
    readme, mag = nfet_case
    edited = readme.replace(old, new)
    assert edited != readme
    assert run(tmp_path, edited, {"nfet_01v8_unit": mag}) == 1
    assert says in capsys.readouterr().out


def only(readme_text, cell):
    """The README with one cell's row alone in the pin tables."""
    keep = [line for line in readme_text.splitlines()
            if not (line.startswith("| `") and "| 0 0 " in line and f"`{cell}`" not in line)]
    return "\n".join(keep) + "\n"


def test_mim_alone_agrees(tmp_path):
    assert run(tmp_path, only(README.read_text(), "cap_mim_m3_1_unit"), {"cap_mim_m3_1_unit": MIM.read_text()}) == 0


MIM_EDITS = {
    "label one grid step off": ("flabel metal4 s 148 148 2148 2148", "flabel metal4 s 149 148 2148 2148",
                                "C1 is at 0.745 0.740 10.740 10.740"),
    "label on the wrong metal": ("flabel metal4 s 148 148 2148 2148", "flabel metal3 s 148 148 2148 2148",
                                 "label C1 is on metal3, not metal4"),
    "missing label": ("flabel metal3 s 120 120 2176 2176 0 FreeSans 160 0 0 0 C2\n", "", "no label C2"),
}


@pytest.mark.parametrize("old, new, says", MIM_EDITS.values(), ids=MIM_EDITS.keys())
def test_mim_edit_fails(tmp_path, capsys, old, new, says):
    mag = MIM.read_text()
    edited = mag.replace(old, new, 1)
    assert edited != mag
    assert run(tmp_path, only(README.read_text(), "cap_mim_m3_1_unit"), {"cap_mim_m3_1_unit": edited}) == 1
    assert says in capsys.readouterr().out


def test_cell_missing_from_table_fails(tmp_path, nfet_case, capsys):
    readme, mag = nfet_case
    assert run(tmp_path, readme, {"nfet_01v8_unit": mag, "pfet_01v8_unit": mag}) == 1
    assert "pfet_01v8_unit: not in the pin table" in capsys.readouterr().out


def test_table_row_without_layout_fails(tmp_path, capsys):
    mags = {p.stem: p.read_text() for p in (ROOT / "leaf").glob("*.mag") if p.stem != "pfet_01v8_unit"}
    assert run(tmp_path, README.read_text(), mags) == 1
    assert "pfet_01v8_unit: in the pin table but no .mag was given" in capsys.readouterr().out


def test_missing_mag_file_fails(tmp_path):
    assert leafpins.main(["leafpins.py", str(README), str(tmp_path / "nfet_01v8_unit.mag")]) == 1
