import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))
import leafpins  # noqa: E402

README = ROOT / "leaf" / "README.md"
NFET = ROOT / "leaf" / "nfet_01v8_unit.mag"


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
    assert len(mags) == 4
    assert leafpins.main(["leafpins.py", str(README)] + mags) == 0


def test_nfet_alone_agrees(tmp_path, nfet_case):
    readme, mag = nfet_case
    assert run(tmp_path, readme, {"nfet_01v8_unit": mag}) == 0


def test_label_one_grid_step_off_fails(tmp_path, nfet_case, capsys):
    readme, mag = nfet_case
    moved = mag.replace("flabel metal1 s 292 156 338 356", "flabel metal1 s 293 156 338 356")
    assert moved != mag
    assert run(tmp_path, readme, {"nfet_01v8_unit": moved}) == 1
    assert "D is at 1.465" in capsys.readouterr().out


def test_table_one_grid_step_off_fails(tmp_path, nfet_case):
    readme, mag = nfet_case
    shifted = readme.replace("| 0.59 1.91 1.27 2.20 |", "| 0.59 1.91 1.27 2.205 |")
    assert shifted != readme
    assert run(tmp_path, shifted, {"nfet_01v8_unit": mag}) == 1


def test_table_off_grid_fails(tmp_path, nfet_case, capsys):
    readme, mag = nfet_case
    off = readme.replace("| 0.59 1.91 1.27 2.20 |", "| 0.59 1.91 1.27 2.2001 |")
    assert off != readme
    assert run(tmp_path, off, {"nfet_01v8_unit": mag}) == 1
    assert "off the 0.005 um grid" in capsys.readouterr().out


def test_box_one_grid_step_larger_fails(tmp_path, nfet_case):
    readme, mag = nfet_case
    wider = mag.replace("FIXED_BBOX 0 0 372 450", "FIXED_BBOX 0 0 373 450")
    assert wider != mag
    assert run(tmp_path, readme, {"nfet_01v8_unit": wider}) == 1


def test_label_off_its_metal_fails(tmp_path, nfet_case, capsys):
    readme, mag = nfet_case
    shrunk = mag.replace("rect 34 156 80 356\n", "rect 34 157 80 356\n", 1)
    assert shrunk != mag
    assert run(tmp_path, readme, {"nfet_01v8_unit": shrunk}) == 1
    assert "label S is not on one metal1 rectangle" in capsys.readouterr().out


def test_missing_label_fails(tmp_path, nfet_case):
    readme, mag = nfet_case
    lines = [line for line in mag.splitlines() if not line.endswith(" 0 G")]
    assert run(tmp_path, readme, {"nfet_01v8_unit": "\n".join(lines) + "\n"}) == 1


def test_label_on_li_fails(tmp_path, nfet_case):
    readme, mag = nfet_case
    moved = mag.replace("flabel metal1 s 0 36 372 94", "flabel locali s 0 36 372 94")
    assert run(tmp_path, readme, {"nfet_01v8_unit": moved}) == 1


def test_garbled_mag_fails(tmp_path, nfet_case):
    readme, mag = nfet_case
    garbled = mag.replace("rect 86 156 286 356", "rect 86 156 286")
    assert run(tmp_path, readme, {"nfet_01v8_unit": garbled}) == 1


def test_truncated_mag_fails(tmp_path, nfet_case):
    readme, mag = nfet_case
    assert run(tmp_path, readme, {"nfet_01v8_unit": mag.split("<< labels >>")[0]}) == 1


def test_cell_missing_from_table_fails(tmp_path, nfet_case):
    readme, mag = nfet_case
    assert run(tmp_path, readme, {"nfet_01v8_unit": mag, "pfet_01v8_unit": mag}) == 1


def test_table_row_without_layout_fails(tmp_path):
    mags = {p.stem: p.read_text() for p in (ROOT / "leaf").glob("*.mag") if p.stem != "pfet_01v8_unit"}
    assert run(tmp_path, README.read_text(), mags) == 1


def test_missing_table_fails(tmp_path, nfet_case):
    _, mag = nfet_case
    assert run(tmp_path, "# Leaf cells\n\nNo table here.\n", {"nfet_01v8_unit": mag}) == 1


def test_garbled_table_fails(tmp_path, nfet_case):
    readme, mag = nfet_case
    garbled = readme.replace("| 1.46 0.78 1.69 1.78 |", "| 1.46 0.78 1.69 |")
    assert run(tmp_path, garbled, {"nfet_01v8_unit": mag}) == 1


def test_missing_mag_file_fails(tmp_path):
    assert leafpins.main(["leafpins.py", str(README), str(tmp_path / "nfet_01v8_unit.mag")]) == 1
