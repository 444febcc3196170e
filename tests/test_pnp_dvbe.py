import math
import os
import re
from pathlib import Path

import pytest

import scripts
from scripts import fake_ngspice, figures, library_copy

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "pnp_dvbe.py"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"
BJT = "continuous/models_bjt.spice"
HAND_FILES = (BJT, "continuous/models_global.spice", "continuous/parameters_fet_tt.spice",
              "continuous/parameters_res_nom.spice", "continuous/parameters_cap_nom.spice")
# ngspice's operating point at its default tolerances leaves E8 about 1 uV from where tighter tolerances settle,
# so 0.02 mV stands well clear of that and well below the base current's 0.14 mV, the smallest term we must see.
BOUND_MV = 0.02
FIRST_ORDER_PCT = 2.0


def within_bound(hand, simulated, bound=BOUND_MV):
    return abs(hand - simulated) <= bound


def within_percent(hand, simulated, percent=FIRST_ORDER_PCT):
    return abs(hand - simulated) <= percent / 100 * abs(simulated)


def run(folder, *args):
    return scripts.run(SCRIPT, folder, *args)


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    done = run(tmp_path_factory.mktemp("pnp_dvbe"))
    assert done.returncode == 0, done.stdout + done.stderr
    return figures(done.stdout)


def test_gummel_poon_matches_ngspice(result):
    assert within_bound(result["dvbe_hand_mv"], result["dvbe_ngspice_mv"])
    for side in ("e1", "e8"):
        assert within_bound(result[f"{side}_veb_mv"], result[f"{side}_veb_ngspice_mv"])


def test_leaving_out_the_base_current_or_var_misses_ngspice(result):
    assert not within_bound(result["dvbe_no_base_mv"], result["dvbe_ngspice_mv"])
    assert not within_bound(result["dvbe_no_var_mv"], result["dvbe_ngspice_mv"])


def test_first_order_is_within_two_percent_of_ngspice(result):
    assert result["first_order_mv"] == pytest.approx(53.78, abs=0.01)
    assert within_percent(result["first_order_mv"], result["dvbe_ngspice_mv"])


def test_first_order_catches_a_factor_of_two_and_swapped_sides(result):
    first, simulated = result["first_order_mv"], result["dvbe_ngspice_mv"]
    assert not within_percent(2 * first, simulated)
    assert not within_percent(first / 2, simulated)
    assert not within_percent(first, -simulated)
    assert not within_bound(result["dvbe_hand_mv"], -simulated)


@pytest.mark.parametrize("offset, inside", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_bound_just_past_each_side(offset, inside):
    assert within_bound(54.4 + offset * BOUND_MV, 54.4) is inside


@pytest.mark.parametrize("offset, inside", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_percent_just_past_each_side(offset, inside):
    assert within_percent(54.4 * (1 + offset * FIRST_ORDER_PCT / 100), 54.4) is inside


def test_card_law_of_nf(result):
    # The card's nf and dknfpp5x, with tnf1 and tnf2 from tref 30 C to 27 C
    assert result["nf"] == pytest.approx(1.0009 * (1 + 5.972e-6 * -3 - 3.0e-8 * 9), abs=1e-6)
    assert result["nf_first_order_mv"] == pytest.approx(result["nf"] * result["first_order_mv"], rel=1e-5)


def test_step_parts_add_up(result):
    parts = sum(result[f"step_{part}_mv"] for part in ("base", "var", "knee", "resistance", "other"))
    assert parts == pytest.approx(result["step_mv"], abs=1e-4)
    assert result["dvbe_hand_mv"] - result["nf_first_order_mv"] == pytest.approx(result["step_mv"], abs=1e-4)


def test_currents_split_at_each_side(result):
    assert result["e1_emitter_na"] == pytest.approx(1000, rel=1e-9)
    assert result["e8_emitter_na"] == pytest.approx(125, rel=1e-9)
    for side in ("e1", "e8"):
        total = result[f"{side}_collector_na"] + result[f"{side}_base_na"]
        assert total == pytest.approx(result[f"{side}_emitter_na"], rel=1e-5)


def hand_library(tmp_path, name=None, edit=None):
    """A copy of the files the hand calculation reads, one of them edited."""
    return library_copy(tmp_path, LIBRARY, HAND_FILES, name, edit)


def test_intact_copy_stops_only_at_the_simulation(tmp_path):
    done = run(tmp_path / "run", "--library", str(hand_library(tmp_path)))
    assert done.returncode == 1
    assert "pnp_dvbe: FAIL: model files missing" in done.stdout


def test_missing_library_fails(tmp_path):
    done = run(tmp_path / "run", "--library", str(tmp_path / "nokit"))
    assert done.returncode == 1
    assert "pnp_dvbe: FAIL: cannot read" in done.stdout and "models_bjt.spice" in done.stdout


def test_missing_model_file_fails(tmp_path):
    library = hand_library(tmp_path)
    (library / BJT).unlink()
    done = run(tmp_path / "run", "--library", str(library))
    assert done.returncode == 1
    assert "models_bjt.spice: No such file" in done.stdout


def card_edit(pattern, replacement):
    """An edit of the PNP card alone, which must match once inside it."""

    def edit(text):
        start = text.index(b".subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40")
        end = text.index(b".ends sky130_fd_pr__pnp_05v5_W3p40L3p40")
        card, count = re.subn(pattern, replacement, text[start:end])
        assert count == 1
        return text[:start] + card + text[end:]

    return edit


GARBLED = {
    "nf removed": (card_edit(rb"\+ nf = [^\n]*\n", b""), "the card has no nf"),
    "is removed": (card_edit(rb"\+ is = [^\n]*\n", b""), "the card has no is"),
    "broken expression": (card_edit(rb"bf = '16\.603\*", b"bf = '((16.603*"), "cannot read the expression"),
    "unknown function": (card_edit(rb"vaf = '111\.6", b"vaf = 'nokit(111.6)"), "cannot evaluate"),
    "kit parameter missing": (card_edit(rb"dkbfpp5x = [^\n]*\n", b"\n"), "dkbfpp5x is not defined"),
    "unmodelled parameter": (card_edit(rb"\+ nc = 1\.000", b"+ nc = 1.000 tlev = 1"),
                             "tlev, which the hand calculation leaves out"),
    "not pnp": (card_edit(rb"par5x_model pnp level", b"par5x_model npn level"), "is not one PNP card"),
    "empty": (lambda text: b"", "expected one subcircuit"),
}


@pytest.mark.parametrize("edit, says", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_model_fails(tmp_path, edit, says):
    library = hand_library(tmp_path, BJT, edit)
    done = run(tmp_path / "run", "--library", str(library))
    assert done.returncode == 1, done.stdout
    assert "pnp_dvbe: FAIL" in done.stdout and says in done.stdout, done.stdout
    assert " = " not in done.stdout


FIGURES = "echo 'dvbe_mv = 54.42'; echo 'veb_e1_mv = 679.57'; echo 'veb_e8_mv = 625.15'"
FAKE_NGSPICE = {
    "prints nothing": ("exit 0", "printed 0 values of dvbe_mv"),
    "prints nan": ("echo 'dvbe_mv = nan'; echo 'veb_e1_mv = nan'; echo 'veb_e8_mv = nan'", "not a finite number"),
    "prints a word": ("echo 'dvbe_mv = high'", "not a number"),
    "prints it twice": (f"{FIGURES}; echo 'dvbe_mv = 54.42'", "printed 2 values of dvbe_mv"),
    "exits with an error": (f"{FIGURES}; exit 1", "ngspice exited 1"),
    "reports an error": (f"echo 'Error: no such subcircuit'; {FIGURES}", "ngspice reported"),
}


@pytest.mark.parametrize("body, says", FAKE_NGSPICE.values(), ids=FAKE_NGSPICE.keys())
def test_bad_ngspice_run_fails(tmp_path, body, says):
    done = run(tmp_path / "run", "--ngspice", fake_ngspice(tmp_path, body))
    assert done.returncode == 1, done.stdout
    assert "pnp_dvbe: FAIL" in done.stdout and says in done.stdout, done.stdout


def test_fake_ngspice_with_figures_passes(tmp_path):
    done = run(tmp_path / "run", "--ngspice", fake_ngspice(tmp_path, FIGURES))
    assert done.returncode == 0, done.stdout
    assert figures(done.stdout)["dvbe_ngspice_mv"] == 54.42


def test_no_ngspice_fails(tmp_path):
    done = run(tmp_path / "run", "--ngspice", str(tmp_path / "none"))
    assert done.returncode == 1
    assert "pnp_dvbe: FAIL: ngspice did not run" in done.stdout
