import json
import math
import os
import re
from pathlib import Path

import numpy
import pytest

import ptat
from spice import BOLTZMANN, CHARGE, ZERO_C, ModelError

LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"

# The card's tc1 = -1.47e-3 - 5e-7 rs, then 1 + tc1 (T - 25) + 2.7e-6 (T - 25)^2 at -40 and 125 C, worked by hand
CARD = {
    "low": (-2.32e-3, 1 + 0.1508 + 0.0114075, 1 - 0.232 + 0.027),
    "nom": (-2.47e-3, 1 + 0.16055 + 0.0114075, 1 - 0.247 + 0.027),
    "high": (-2.62e-3, 1 + 0.1703 + 0.0114075, 1 - 0.262 + 0.027),
}


@pytest.mark.parametrize("res", CARD)
def test_card_factor_at_the_ends_of_the_range(res):
    tc1, cold, hot = CARD[res]
    assert ptat.card_tc1(res) == pytest.approx(tc1, rel=1e-12)
    assert ptat.card_factor(res, -40) == pytest.approx(cold, rel=1e-12)
    assert ptat.card_factor(res, 125) == pytest.approx(hot, rel=1e-12)


def test_card_factor_is_one_at_tnom():
    assert all(ptat.card_factor(res, 25) == 1 for res in CARD)


def test_coefficient_of_a_proportional_current_is_one_over_t0():
    current = [2e-9 * (temp + ZERO_C) for temp in ptat.TEMPS_C]
    assert ptat.coefficient(current) == pytest.approx(1 / 300.15, rel=1e-9)


def test_coefficient_of_a_falling_current_is_negative():
    current = [2e-9 * (500 - temp) for temp in ptat.TEMPS_C]
    assert ptat.coefficient(current) == pytest.approx(-1 / 473, rel=1e-9)


def curved(slope, square):
    return [1e-6 * (1 + slope * (temp - 27) + square * (temp - 27) ** 2) for temp in ptat.TEMPS_C]


@pytest.mark.parametrize("slope, square", [(3.3e-3, 0.0), (5.8e-3, 4e-6), (-2e-3, -1e-5)])
def test_slope_at_t0_of_a_quadratic_current(slope, square):
    assert ptat.slope_at(curved(slope, square)) == pytest.approx(slope, rel=1e-9)


def test_slope_at_t0_differs_from_the_slope_over_the_range_of_a_curved_current():
    # Equation (6) takes the least-squares slope over -40 to 125 C, whose middle lies at 42.5 C, so a current
    # that bends upward has a larger TC_PTAT than its slope at 27 C: 2 x 4e-6 x 15.5 K = 1.24e-4 more.
    current = curved(5.8e-3, 4e-6)
    assert ptat.coefficient(current) - ptat.slope_at(current) == pytest.approx(1.24e-4, rel=0.02)


def wrdata_rows(count=2):
    """Rows as ngspice's wrdata leaves them: the temperature before each of count columns."""
    rows = []
    for temp in ptat.TEMPS_C:
        words = []
        for column in range(count):
            words += [f"{temp:.6e}", f"{(column + 1) * 0.6 + 1e-4 * temp:.9e}"]
        rows.append(words)
    return rows


def write_rows(path, rows):
    path.write_text("\n".join(" ".join(words) for words in rows) + "\n")
    return path


def test_columns_reads_each_column(tmp_path):
    values = ptat.columns(write_rows(tmp_path / "ptat.txt", wrdata_rows()), 2)
    assert values.shape == (2, len(ptat.TEMPS_C))
    assert values[1] == pytest.approx([1.2 + 1e-4 * temp for temp in ptat.TEMPS_C], rel=1e-9)


def missing_row(rows):
    del rows[10]


def nan_value(rows):
    rows[7][3] = "nan"


def wrong_temperature(rows):
    rows[5][0] = f"{ptat.TEMPS_C[5] + 1:.6e}"


def word_value(rows):
    rows[3][1] = "6.0e-01x"


def short_row(rows):
    del rows[20][3]


@pytest.mark.parametrize("edit", [missing_row, nan_value, wrong_temperature, word_value, short_row])
def test_columns_on_a_bad_file_fails(tmp_path, edit):
    rows = wrdata_rows()
    edit(rows)
    with pytest.raises(ModelError, match="ptat.txt"):
        ptat.columns(write_rows(tmp_path / "ptat.txt", rows), 2)


def test_columns_with_a_wrong_later_temperature_fails(tmp_path):
    rows = wrdata_rows()
    rows[5][2] = f"{ptat.TEMPS_C[5] + 1:.6e}"
    with pytest.raises(ModelError, match="ptat.txt"):
        ptat.columns(write_rows(tmp_path / "ptat.txt", rows), 2)


def test_columns_on_a_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        ptat.columns(tmp_path / "ptat.txt", 2)


def table():
    current = [1e-6 * (temp + ZERO_C) / 300.15 for temp in ptat.TEMPS_C]
    return {f"{process}_{res}": {law: {"current_a": current} for law in ptat.LAWS} for process, res in ptat.PAIRINGS}


def test_load_reads_a_full_table(tmp_path):
    path = tmp_path / "ptat.json"
    path.write_text(json.dumps(table()))
    assert ptat.load(path)["ff_low"]["card"]["current_a"] == table()["ff_low"]["card"]["current_a"]


def test_load_on_a_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        ptat.load(tmp_path / "ptat.json")


def test_load_on_garbled_json_fails(tmp_path):
    path = tmp_path / "ptat.json"
    path.write_text(json.dumps(table())[:-40])
    with pytest.raises(ModelError, match="not a PTAT table"):
        ptat.load(path)


@pytest.mark.parametrize("pairing", ["tt_nom", "ff_low"])
def test_load_on_a_table_without_one_pairing_fails(tmp_path, pairing):
    data = table()
    del data[pairing]
    path = tmp_path / "ptat.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="not a PTAT table"):
        ptat.load(path)


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    return ptat.core(LIBRARY, "ngspice", tmp_path_factory.mktemp("ptat"), "tt", "nom")


def test_flat_current_is_the_emitter_base_step_over_the_resistor(core):
    # We saw 1.0073 uA from ngspice and 0.9954 uA by hand over 54.03 kohm. The hand figure is first order, and
    # ngspice's emitter-base step is 54.42 mV against 53.78 mV by phi_t ln 8.
    flat = core["flat"]
    resistance = ptat.at(flat["resistance_ohm"], 27)
    hand = BOLTZMANN * (27 + ZERO_C) / CHARGE * math.log(8) / resistance
    simulated = ptat.at(flat["current_a"], 27)
    assert abs(hand - simulated) <= 0.02 * simulated


def test_card_ratio_is_the_flat_ratio_over_the_card_factor(core):
    # We saw 1.6954 under the card law against 1.3307 times 1.2757 by hand, 0.13 % apart.
    flat, card = (numpy.array(core[law]["current_a"]) for law in ptat.LAWS)
    hand = ptat.at(flat, 125) / ptat.at(flat, 27) * ptat.card_factor("nom", 27) / ptat.card_factor("nom", 125)
    simulated = ptat.at(card, 125) / ptat.at(card, 27)
    assert abs(hand - simulated) <= 0.005 * simulated


def test_card_core_holds_the_flat_resistance_at_tnom(core):
    flat, card = (core[law]["resistance_ohm"] for law in ptat.LAWS)
    assert ptat.at(card, 25) == pytest.approx(ptat.at(flat, 25), rel=1e-5)


RESISTANCE = 54e3
STEP = BOLTZMANN * (numpy.array(ptat.TEMPS_C) + ZERO_C) / CHARGE * math.log(8)


def fake_core(monkeypatch, factors):
    """ngspice stood in for by a core whose emitter-base step on run k is phi_t ln 8 times factors[k - 1]."""
    runs = []
    monkeypatch.setattr(ptat, "corner_cards", lambda library, process, res: [])

    def simulate(ngspice, folder, name, text):
        runs.append(text)
        step = STEP * factors[min(len(runs), len(factors)) - 1]
        words = []
        for law in ptat.LAWS:
            source = re.search(rf"^B{law}_one 0 \S+ I = pwl\(temper, ([^)]*)\)", text, re.M).group(1).split(", ")
            current = numpy.array([float(value) for value in source[1::2]])
            words.append((step, numpy.zeros_like(step), RESISTANCE * current))
        rows = []
        for index, temp in enumerate(ptat.TEMPS_C):
            rows.append(" ".join(f"{temp:g} {column[index]:.15e}" for group in words for column in group))
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "ptat.txt").write_text("\n".join(rows) + "\n")
        return "", Path(folder) / f"{name}.log"

    monkeypatch.setattr(ptat, "simulate", simulate)
    return runs


def steps(ratios):
    """Factors of the step on successive runs, each the last one times the next ratio, from 1.01."""
    factors = [1.01]
    for ratio in ratios:
        factors.append(factors[-1] * ratio)
    return factors


@pytest.mark.parametrize("change, settles", [(0.9e-6, True), (1.1e-6, False)])
def test_core_settles_only_within_its_tolerance(tmp_path, monkeypatch, change, settles):
    runs = fake_core(monkeypatch, steps([1 + change] * 10))
    if settles:
        result = ptat.core("library", "ngspice", tmp_path, "tt", "nom")
        assert len(runs) == 2
        assert result["flat"]["current_a"] == pytest.approx(list(STEP * 1.01 * (1 + change) / RESISTANCE), rel=1e-9)
    else:
        with pytest.raises(ModelError, match="did not settle within 8 runs"):
            ptat.core("library", "ngspice", tmp_path, "tt", "nom")
        assert len(runs) == ptat.ITERATIONS


@pytest.mark.parametrize("last_run, settles", [(8, True), (9, False)])
def test_core_settles_only_within_its_run_limit(tmp_path, monkeypatch, last_run, settles):
    # Runs 2 to last_run - 1 each change the current by 3e-6, and the run after holds it.
    runs = fake_core(monkeypatch, steps([1 + 3e-6] * (last_run - 2) + [1.0]))
    if settles:
        ptat.core("library", "ngspice", tmp_path, "tt", "nom")
        assert len(runs) == last_run
    else:
        with pytest.raises(ModelError, match="did not settle within 8 runs"):
            ptat.core("library", "ngspice", tmp_path, "tt", "nom")
