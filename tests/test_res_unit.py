import os
import re
import shutil
from pathlib import Path

import pytest

import res_unit
import scripts
from scripts import fake_ngspice, figures, library_copy

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "res_unit.py"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"
HAND_FILES = ("continuous/models_resistors.spice", "continuous/models_global.spice",
              "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
              "continuous/parameters_cap_nom.spice", "rescap/sky130_fd_pr__model__res.model.spice")
TARGET_KOHM = 53.8


def run(folder, *args):
    return scripts.run(SCRIPT, folder, *args)


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    done = run(tmp_path_factory.mktemp("res_unit"))
    assert done.returncode == 0, done.stdout + done.stderr
    return figures(done.stdout)


def test_card_law_differs_from_ngspice_by_the_body_tc_alone(result):
    # The body's card tc1 at the nominal 2000 ohm/sq, tc2, and tnom 25 C, taken at 27 C
    factor = 1 + (-1.47e-3 - 5e-7 * 2000) * 2 + 2.7e-6 * 2 ** 2
    body = result["body_kohm"]
    assert result["hand_one_kohm"] - result["ngspice_one_kohm"] == pytest.approx(body * (1 - 1 / factor), rel=1e-3)


def test_hand_without_body_tc_is_what_ngspice_simulates(result):
    assert result["hand_no_body_tc_kohm"] == pytest.approx(result["ngspice_one_kohm"], rel=1e-5)


def test_four_units_give_the_target(result):
    assert result["hand_four_kohm"] == pytest.approx(TARGET_KOHM, rel=0.005)
    assert result["ngspice_four_kohm"] == pytest.approx(TARGET_KOHM, rel=0.005)
    assert result["ngspice_four_kohm"] == pytest.approx(4 * result["ngspice_one_kohm"], rel=1e-4)


def test_length_is_on_the_grid(result):
    steps = result["drawn_um"] / 0.005
    assert steps == pytest.approx(round(steps), abs=1e-6)
    assert result["l_um"] == pytest.approx(result["drawn_um"] + 0.16, abs=1e-9)


def hand_library(tmp_path, name=None, edit=None):
    """A copy of the files the hand calculation reads, one of them edited."""
    return library_copy(tmp_path, LIBRARY, HAND_FILES, name, edit)


def test_intact_copy_stops_only_at_the_simulation(tmp_path):
    done = run(tmp_path / "run", "--library", str(hand_library(tmp_path)))
    assert done.returncode == 1
    assert "model files missing" in done.stdout


def test_missing_library_fails(tmp_path):
    done = run(tmp_path / "run", "--library", str(tmp_path / "empty"))
    assert done.returncode == 1
    assert "res_unit: FAIL: cannot read" in done.stdout


def test_missing_model_file_fails(tmp_path):
    library = hand_library(tmp_path)
    (library / "continuous" / "models_resistors.spice").unlink()
    done = run(tmp_path / "run", "--library", str(library))
    assert done.returncode == 1
    assert "models_resistors.spice: No such file" in done.stdout


RESISTORS = "continuous/models_resistors.spice"
GARBLED = {
    "empty": (RESISTORS, lambda text: b"", "expected one subcircuit"),
    "truncated": (RESISTORS, lambda text: text[:text.index(b"rbody t1 t2")], "has no .ends"),
    "broken expression": (RESISTORS, lambda text: text.replace(b"{188.2/(weff", b"{188.2/((weff"),
                          "cannot read the expression"),
    "head term deleted": (RESISTORS, lambda text: re.sub(rb"\+ rhead0 = [^\n]*\n", b"", text),
                          "rhead0 is not defined"),
    "head value changed": (RESISTORS, lambda text: text.replace(b"{188.2/(weff", b"{1882/(weff"), "the leaf has l"),
    "not text": (RESISTORS, lambda text: bytes(range(128, 256)) * 4, "not a text file"),
    "sheet resistance missing": ("continuous/parameters_res_nom.spice",
                                 lambda text: re.sub(rb"\.param sw_sky130_fd_pr__res_xhigh_po_rs[^\n]*\n", b"", text),
                                 "sw_sky130_fd_pr__res_xhigh_po_rs is not defined"),
}


@pytest.mark.parametrize("name, edit, says", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_model_fails(tmp_path, name, edit, says):
    library = hand_library(tmp_path, name, edit)
    done = run(tmp_path / "run", "--library", str(library))
    assert done.returncode == 1, done.stdout
    assert "res_unit: FAIL" in done.stdout and says in done.stdout
    assert " = " not in done.stdout


FAKE_NGSPICE = {
    "prints nothing": ("exit 0", "printed 0 values of r_one_ohm"),
    "prints zero": ("echo 'r_one_ohm = 0'; echo 'r_four_ohm = 0'", "not a positive resistance"),
    "prints nan": ("echo 'r_one_ohm = nan'; echo 'r_four_ohm = nan'", "not a positive resistance"),
    "exits with an error": ("echo 'r_one_ohm = 13446'; echo 'r_four_ohm = 53786'; exit 1", "ngspice exited 1"),
    "reports an error": ("echo 'Error: no such subcircuit'; echo 'r_one_ohm = 13446'; echo 'r_four_ohm = 53786'",
                         "ngspice reported"),
}


@pytest.mark.parametrize("body, says", FAKE_NGSPICE.values(), ids=FAKE_NGSPICE.keys())
def test_bad_ngspice_run_fails(tmp_path, body, says):
    done = run(tmp_path / "run", "--ngspice", fake_ngspice(tmp_path, body))
    assert done.returncode == 1, done.stdout
    assert "res_unit: FAIL" in done.stdout and says in done.stdout


def test_no_ngspice_fails(tmp_path):
    done = run(tmp_path / "run", "--ngspice", str(tmp_path / "none"))
    assert done.returncode == 1
    assert "ngspice did not run" in done.stdout


def test_leaf_length_honours_magscale(tmp_path):
    # The same leaf at magscale 1 4, each coordinate doubled, must give the same body.
    (tmp_path / "leaf").mkdir()
    shutil.copy(ROOT / "leaf" / "res_xhigh_po_unit.spice", tmp_path / "leaf")
    text = (ROOT / "leaf" / "res_xhigh_po_unit.mag").read_text().replace("magscale 1 2", "magscale 1 4")
    text = re.sub(r"^(rect|string FIXED_BBOX|flabel metal1 s) (-?\d+) (-?\d+) (-?\d+) (-?\d+)",
                  lambda m: " ".join([m.group(1), *(str(2 * int(v)) for v in m.groups()[1:])]), text, flags=re.M)
    (tmp_path / "leaf" / "res_xhigh_po_unit.mag").write_text(text)
    assert res_unit.leaf_length(tmp_path) == res_unit.leaf_length()
    (tmp_path / "leaf" / "res_xhigh_po_unit.mag").write_text(text.replace("magscale 1 4", "magscale 1 2"))
    length, drawn, width = res_unit.leaf_length(tmp_path)
    assert (drawn, width) == pytest.approx((2 * res_unit.leaf_length()[1], 2 * res_unit.leaf_length()[2]))


def test_leaf_without_its_layout_fails(tmp_path):
    (tmp_path / "leaf").mkdir()
    shutil.copy(ROOT / "leaf" / "res_xhigh_po_unit.spice", tmp_path / "leaf")
    with pytest.raises(res_unit.ModelError, match="cannot read .*res_xhigh_po_unit.mag: No such file"):
        res_unit.leaf_length(tmp_path)
