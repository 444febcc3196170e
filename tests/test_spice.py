import os
from pathlib import Path

import pytest

import spice
from spice import ModelError

LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"


@pytest.mark.parametrize("text, value", [("1u", 1e-6), ("2.5meg", 2.5e6), ("-3m", -3e-3), ("1e-6", 1e-6),
                                         ("10pF", 1e-11), (".5", 0.5), ("4K", 4e3)])
def test_number_with_its_suffix(text, value):
    assert spice.number(text, "here") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "one", "1..2"])
def test_number_that_is_none_fails(text):
    with pytest.raises(ModelError, match=f"here: cannot read the value '{text}'"):
        spice.number(text, "here")


def test_kit_file_from_pdk_root_or_as_given(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    assert spice.combined_library(None) == Path("/kit/sky130A/libs.tech/combined")
    assert spice.kit_file("own.tech", "sky130A/libs.tech/magic/sky130A.tech") == Path("own.tech")
    monkeypatch.delenv("PDK_ROOT")
    assert spice.combined_library("/elsewhere") == Path("/elsewhere")
    with pytest.raises(ModelError, match="PDK_ROOT is not set"):
        spice.combined_library(None)


def test_typical_cards_switch_mismatch_off_and_include_every_file():
    cards = spice.typical_cards(LIBRARY)
    assert ".param mc_mm_switch=0" in cards and ".param corner_factor=1" in cards
    includes = [card for card in cards if card.startswith(".include ")]
    assert len(includes) == len(spice.PARAMETER_FILES) + len(spice.MODEL_FILES)
    assert f".include {LIBRARY / 'corners/tt.spice'}" in includes


def test_typical_cards_of_a_partial_library_fail(tmp_path):
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "models_fet.spice").write_text("* fets\n")
    with pytest.raises(ModelError, match="model files missing: .*parameters_fet_tt.spice") as error:
        spice.typical_cards(tmp_path)
    assert "models_fet.spice" not in str(error.value)


@pytest.mark.parametrize("process, res, files", [
    ("ss", "high", ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "corners/ss.spice",
                    "res_high__cap_high.spice", "res_high__cap_high__lin.spice")),
    ("ff", "low", ("parameters_fet_ff", "parameters_res_low", "parameters_cap_low", "corners/ff/specialized",
                   "res_low__cap_low.spice")),
    ("tt", "high", ("parameters_fet_tt", "parameters_res_high", "corners/tt.spice", "res_high__cap_high.spice"))])
def test_corner_cards_follow_the_pairing(process, res, files):
    includes = [card for card in spice.corner_cards(LIBRARY, process, res) if card.startswith(".include ")]
    assert len(includes) == len(spice.PARAMETER_FILES) + len(spice.MODEL_FILES)
    for name in files:
        assert any(name in card for card in includes), name
    assert not any("_tt" in card or "typical" in card for card in includes if process != "tt")


@pytest.mark.parametrize("process, res", [("xx", "nom"), ("tt", "typical"), ("nokit", "high")])
def test_corner_cards_of_an_unknown_corner_fail(process, res):
    with pytest.raises(ModelError, match=f"no corner {process} with res {res}"):
        spice.corner_cards(LIBRARY, process, res)


def test_kit_parameters_hold_the_global_and_typical_values():
    values = spice.kit_parameters(LIBRARY)
    assert "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt" in values
    assert "sw_sky130_fd_pr__res_xhigh_po_rs" in values


def test_kit_parameters_of_a_missing_file_fail(tmp_path):
    with pytest.raises(ModelError, match="cannot read .*models_global.spice: No such file"):
        spice.kit_parameters(tmp_path)
