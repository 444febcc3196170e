"""The corner-crossing study's reading of signoff sim, its judging of rows and its resistor check."""
import shutil
from pathlib import Path

import pytest

import crossings

ROOT = Path(__file__).resolve().parents[1]
PAIRINGS = ["tt_res_low", "ff_res_high"]
TEMP = ("temp tt_res_low: tc_svt_ppm=130.34, tc_lvt_ppm=113.74, tc_nvt_ppm=243.29, idd125_ua=6.6222\n"
        "temp ff_res_high: tc_svt_ppm=279.44, tc_lvt_ppm=302.17, tc_nvt_ppm=526.67, idd125_ua=4.9964\n"
        "row tc_svt, missed on the schematic: 279.443 ppm/C (at most 250) at ff_res_high\n")
OP = "".join(f"op {pairing} temp={celsius}: idd_ua={value}\n" for pairing in PAIRINGS
             for celsius, value in zip(crossings.OP_TEMPS_C, (3.8, 4.9, 6.6)))
ROWS = [("tc_svt", "temp", "tc_svt_ppm", 250.0, False), ("supply_current", "op", "idd_ua", 10.0, False)]


def results(svt_first, svt_second, idd_first=6.6, idd_second=4.9):
    return {"tt_res_low": {"temp": {"tc_svt_ppm": [svt_first]}, "op": {"idd_ua": [3.0, idd_first, 4.0]}},
            "ff_res_high": {"temp": {"tc_svt_ppm": [svt_second]}, "op": {"idd_ua": [2.0, idd_second, 3.0]}}}


# parse
def test_each_pairing_gets_its_figures():
    found = crossings.parse(TEMP, "temp", PAIRINGS)
    assert found["ff_res_high"]["tc_svt_ppm"] == [279.44]
    assert crossings.parse(OP, "op", PAIRINGS)["tt_res_low"]["idd_ua"] == [3.8, 4.9, 6.6]


@pytest.mark.parametrize("text, message", [
    (TEMP.replace("tc_lvt_ppm=113.74", "tc_lvt_ppm=1l3.74"), "an unread figure"),
    (TEMP.replace("temp tt_res_low:", "temp tt_res_low FAIL"), "an unread line"),
    (TEMP.replace("tt_res_low", "tt_res_mid"), "an unread line"),
    (TEMP.splitlines(keepends=True)[1], "at tt_res_low printed 0 values of tc_svt_ppm"),
    (TEMP.replace(", idd125_ua=6.6222", ""), "printed 0 values of idd125_ua"),
    ("", "printed 0 values"),
], ids=["garbled figure", "garbled line", "unknown pairing", "missing pairing", "missing figure", "empty"])
def test_a_garbled_or_short_print_fails(text, message):
    with pytest.raises(crossings.StudyError, match=message):
        crossings.parse(text, "temp", PAIRINGS)


def test_an_op_print_short_of_a_temperature_fails():
    with pytest.raises(crossings.StudyError, match="printed 2 values of idd_ua, not 3"):
        crossings.parse("".join(OP.splitlines(keepends=True)[1:]), "op", PAIRINGS)


# judge
@pytest.mark.parametrize("first, second", [(250.01, 249.0), (249.0, 250.01)])
def test_a_value_just_past_the_limit_misses_in_either_order(first, second):
    judged = dict((row[0], row[1:]) for row in crossings.judge(results(first, second), ROWS))
    value, pairing, _, _, missed = judged["tc_svt"]
    assert value == 250.01 and missed
    assert pairing == ("tt_res_low" if first > second else "ff_res_high")


def test_a_value_at_the_limit_holds():
    judged = dict((row[0], row[1:]) for row in crossings.judge(results(250.0, 100.0, 10.0, 9.99), ROWS))
    assert not judged["tc_svt"][-1] and not judged["supply_current"][-1]
    assert judged["supply_current"][:2] == (10.0, "tt_res_low")


def test_the_supply_takes_its_worst_temperature():
    judged = dict((row[0], row[1:]) for row in crossings.judge(results(1, 1, 9.0, 10.01), ROWS))
    assert judged["supply_current"][:2] == (10.01, "ff_res_high") and judged["supply_current"][-1]


# rows
def test_the_rows_come_from_the_specification():
    found = {row[0]: row for row in crossings.rows()}
    assert found["tc_svt"] == ("tc_svt", "temp", "tc_svt_ppm", 250.0, False)
    assert found["tc_nvt"][-1] is True
    assert found["supply_current_card"][1:4] == ("card", "idd125_ua", 10.0)


def test_a_garbled_specification_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "ztcref.toml", tmp_path / "signoff")
    (tmp_path / "signoff" / "ztcref.limits.toml").write_text("[[spec]\nname = 'tc_svt'\n")
    with pytest.raises(crossings.StudyError, match="ztcref.limits.toml"):
        crossings.rows(tmp_path)


def test_a_missing_specification_fails(tmp_path):
    with pytest.raises(crossings.StudyError, match="ztcref.limits.toml"):
        crossings.rows(tmp_path)


# resistor corner
def test_a_resistor_that_did_not_move_fails(tmp_path, monkeypatch):
    corners = {"ss_res_nom": ("ss", "nom"), "tt_res_high": ("tt", "high")}
    values = iter([10000.0, 11290.0])
    monkeypatch.setattr(crossings, "unit_ohms", lambda header, folder: next(values))
    with pytest.raises(crossings.StudyError, match="tt_res_high is 1.129 of nominal, not about 1.15"):
        crossings.sheets(tmp_path, list(corners), corners)


def test_a_resistor_that_moved_holds(tmp_path, monkeypatch):
    corners = {"ss_res_nom": ("ss", "nom"), "tt_res_low": ("tt", "low")}
    values = iter([10000.0, 8350.0])
    monkeypatch.setattr(crossings, "unit_ohms", lambda header, folder: next(values))
    assert crossings.sheets(tmp_path, list(corners), corners)["tt_res_low"] == pytest.approx(0.835)
