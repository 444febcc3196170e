from pathlib import Path

import pytest

import leafpins

ROOT = Path(__file__).resolve().parents[1]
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
    assert len(mags) == 9
    assert leafpins.main(["leafpins.py", str(README)] + mags) == 0


def test_nfet_alone_agrees(tmp_path, nfet_case):
    readme, mag = nfet_case
    assert run(tmp_path, readme, {"nfet_01v8_unit": mag}) == 0


LAYOUT_EDITS = {
    "label one grid step off": ("flabel metal1 s 292 156 338 356", "flabel metal1 s 293 156 338 356",
                                "D is at 1.465"),
    "box one grid step larger": ("FIXED_BBOX 0 0 372 450", "FIXED_BBOX 0 0 373 450", "box is 0.000 0.000 1.865"),
    "label off its metal": ("rect 34 156 80 356\n", "rect 34 157 80 356\n",
                            "port S: the metal1 shape differs from the label, 0.005 um short of it at the bottom"),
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



PFET = ROOT / "leaf" / "pfet_01v8_unit.mag"
PNP = ROOT / "leaf" / "pnp_05v5_unit.mag"


def edit_section(mag, edits):
    """Apply (section, old, new) edits, each to its own << section >> of a .mag file only."""
    for section, old, new in edits:
        head = f"<< {section} >>\n"
        start = mag.index(head) + len(head)
        end = mag.index("<< ", start)
        body = mag[start:end]
        assert old in body, f"{old!r} not in section {section}"
        mag = mag[:start] + body.replace(old, new, 1) + mag[end:]
    return mag


# Port S of the pfet leaf is metal1 "rect 42 156 88 556", with its mcon (viali) 48 168 82 544 inside.
S_METAL = "rect 42 156 88 556\n"
S_MCON = "rect 48 168 82 544\n"
PFET_SHAPE_EDITS = {
    "grown on the left": ([("metal1", S_METAL, "rect 41 156 88 556\n")], "0.005 um past it on the left"),
    "grown at the bottom": ([("metal1", S_METAL, "rect 42 155 88 556\n")], "0.005 um past it at the bottom"),
    "grown on the right": ([("metal1", S_METAL, "rect 42 156 89 556\n")], "0.005 um past it on the right"),
    "grown at the top": ([("metal1", S_METAL, "rect 42 156 88 557\n")], "0.005 um past it at the top"),
    "grown on every side": ([("metal1", S_METAL, "rect 41 155 89 557\n")],
                            "0.005 um past it on the left, 0.005 um past it at the bottom, "
                            "0.005 um past it on the right, 0.005 um past it at the top"),
    "shrunk at the bottom": ([("metal1", S_METAL, "rect 42 157 88 556\n")], "0.005 um short of it at the bottom"),
    "touched from outside": ([("metal1", S_METAL, S_METAL + "rect 88 300 100 320\n")],
                             "0.060 um past it on the right"),
    "mcon past the metal": ([("viali", S_MCON, "rect 48 168 82 557\n")], "0.005 um past it at the top"),
    "notched inside the label": ([("metal1", S_METAL, "rect 42 156 88 356\nrect 42 356 82 556\n")],
                                 "the metal1 does not fill its label"),
    "label on no metal": ([("metal1", S_METAL, ""), ("viali", S_MCON, "")], "the label is on no metal1"),
    "label across two shapes": ([("metal1", S_METAL, "rect 42 156 88 300\nrect 42 301 88 556\n"),
                                 ("viali", S_MCON, "rect 48 168 82 290\nrect 48 311 82 544\n")],
                                "the label lies across 2 metal1 shapes"),
}


def test_pfet_alone_agrees(tmp_path):
    assert run(tmp_path, only(README.read_text(), "pfet_01v8_unit"), {"pfet_01v8_unit": PFET.read_text()}) == 0


@pytest.mark.parametrize("edits, says", PFET_SHAPE_EDITS.values(), ids=PFET_SHAPE_EDITS.keys())
def test_pfet_port_shape_edit_fails(tmp_path, capsys, edits, says):
    edited = edit_section(PFET.read_text(), edits)
    assert run(tmp_path, only(README.read_text(), "pfet_01v8_unit"), {"pfet_01v8_unit": edited}) == 1
    out = capsys.readouterr().out
    assert "pfet_01v8_unit: port S: " in out
    assert says in out

# The collector ring C of the PNP leaf is metal1 0 0 1232 74 (its label), 0 1158 1232 1232, 0 74 74 1158 and
# 1158 74 1232 1158. The base ring B is 164 164 1068 222 (its label), 164 1010 1068 1068, 164 222 222 1010 and
# 1010 222 1068 1010, with an mcon 188 176 1044 210 along its lower side.
C_LOWER = "rect 0 0 1232 74\n"
C_RIGHT = "rect 1158 74 1232 1158\n"
B_SIDES = "rect 164 164 1068 222\nrect 164 1010 1068 1068\nrect 164 222 222 1010\nrect 1010 222 1068 1010\n"
PNP_RING_EDITS = {
    "lower side grown into the hole": ([("metal1", C_LOWER, "rect 0 0 1232 75\n")],
                                       "port C: the metal1 ring's lower side differs from the label, "
                                       "0.005 um past it at the top"),
    "lower side grown outwards": ([("metal1", C_LOWER, "rect 0 -1 1232 74\n")],
                                  "port C: the metal1 ring's lower side differs from the label, "
                                  "0.005 um past it at the bottom"),
    "ring grown on every side": ([("metal1", B_SIDES, "rect 163 163 1069 222\nrect 163 1010 1069 1069\n"
                                   "rect 163 222 222 1010\nrect 1010 222 1069 1010\n")],
                                 "port B: the metal1 ring's lower side differs from the label, 0.005 um past it "
                                 "on the left, 0.005 um past it at the bottom, 0.005 um past it on the right"),
    "one side grown outwards": ([("metal1", C_RIGHT, "rect 1158 74 1233 1158\n")],
                                "port C: the metal1 is not a closed ring around one rectangular hole"),
    "ring open by one grid step": ([("metal1", C_RIGHT, "rect 1158 74 1232 1157\n")],
                                   "port C: the metal1 is not a closed ring around one rectangular hole"),
    "ring cut across its lower side": ([("metal1", "rect 164 164 1068 222\n",
                                         "rect 164 164 600 222\nrect 601 164 1068 222\n"),
                                        ("viali", "rect 188 176 1044 210\n",
                                         "rect 188 176 590 210\nrect 611 176 1044 210\n")],
                                       "port B: the metal1 is not a closed ring around one rectangular hole"),
}


@pytest.mark.parametrize("edits, says", PNP_RING_EDITS.values(), ids=PNP_RING_EDITS.keys())
def test_pnp_ring_edit_fails(tmp_path, capsys, edits, says):
    edited = edit_section(PNP.read_text(), edits)
    assert run(tmp_path, only(README.read_text(), "pnp_05v5_unit"), {"pnp_05v5_unit": edited}) == 1
    assert f"pnp_05v5_unit: {says}" in capsys.readouterr().out


PNP_TABLE_EDITS = {
    "ring port not marked": ("| C (ring) |", "| C |", "port C: the metal1 shape differs from the label, "
                             "5.790 um past it at the top"),
    "plain port marked ring": ("| E |", "| E (ring) |",
                               "port E: the metal1 is not a closed ring around one rectangular hole"),
    "marker twice": ("| C (ring) |", "| C (ring ring) |", "unreadable pin table column 'C (ring ring)'"),
    "two metals": ("| C (ring) |", "| C (metal1 metal2) |", "unreadable pin table column 'C (metal1 metal2)'"),
    "unknown word": ("| C (ring) |", "| C (rings) |", "unreadable pin table column 'C (rings)'"),
}


def test_pnp_ring_marker_with_metal_agrees(tmp_path):
    readme = only(README.read_text(), "pnp_05v5_unit").replace("| C (ring) |", "| C (metal1 ring) |")
    assert run(tmp_path, readme, {"pnp_05v5_unit": PNP.read_text()}) == 0


@pytest.mark.parametrize("old, new, says", PNP_TABLE_EDITS.values(), ids=PNP_TABLE_EDITS.keys())
def test_pnp_table_edit_fails(tmp_path, capsys, old, new, says):
    readme = only(README.read_text(), "pnp_05v5_unit")
    edited = readme.replace(old, new, 1)
    assert edited != readme
    assert run(tmp_path, edited, {"pnp_05v5_unit": PNP.read_text()}) == 1
    assert says in capsys.readouterr().out


# The MiM top plate C1 is metal4 148 148 2148 2148, and the via3 array under it (mimcapcontact) 164 164 2132 2132.
MIM_SHAPE_EDITS = {
    "top plate grown on the left": ([("metal4", "rect 148 148 2148 2148\n", "rect 147 148 2148 2148\n")],
                                    "port C1: the metal4 shape differs from the label, 0.005 um past it on the left"),
    "contact past the top plate": ([("mimcapcontact", "rect 164 164 2132 2132\n", "rect 164 164 2150 2132\n")],
                                   "port C1: the metal4 shape differs from the label, 0.010 um past it on the right"),
    "bottom plate shrunk at the top": ([("metal3", "rect 120 120 2176 2176\n", "rect 120 120 2176 2175\n")],
                                       "port C2: the metal3 shape differs from the label, "
                                       "0.005 um short of it at the top"),
}


@pytest.mark.parametrize("edits, says", MIM_SHAPE_EDITS.values(), ids=MIM_SHAPE_EDITS.keys())
def test_mim_plate_shape_edit_fails(tmp_path, capsys, edits, says):
    edited = edit_section(MIM.read_text(), edits)
    assert run(tmp_path, only(README.read_text(), "cap_mim_m3_1_unit"), {"cap_mim_m3_1_unit": edited}) == 1
    assert f"cap_mim_m3_1_unit: {says}" in capsys.readouterr().out
