import dataclasses
import json
import math
import os
from pathlib import Path

import numpy
import pytest

import fit
import ptat
import size
import ztc
from spice import ZERO_C, ModelError

ROOT = Path(__file__).resolve().parents[1]

LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"
SIZING = json.loads((ROOT / "analysis" / "sizing.json").read_text())
LOCKED = ("tt", "nom")
OPEN = ("tt", "high")


def built(kind):
    entry = SIZING["outputs"][kind]
    return ztc.Device(f"{kind}_built", kind, entry["model"], entry["unit_width_um"], entry["unit_length_um"],
                      entry["series"], entry["parallel"])


@pytest.mark.parametrize("kind", ["svt", "lvt", "nvt"])
def test_predicted_vref_agrees_with_ngspice(tmp_path, kind):
    # We saw 0.68935, 0.58302 and 0.22164 V from ngspice, with the prediction 1.92, 1.51 and -0.53 mV off.
    entry = SIZING["outputs"][kind]
    simulated = size.simulate_vref(LIBRARY, "ngspice", tmp_path, built(kind), entry["current_ua"] * 1e-6)
    holds, difference = size.agreement(entry["vref_predicted_v"], simulated)
    assert holds, f"{kind}: {difference:.2f} mV"


@pytest.mark.parametrize("offset_mv, holds", [(20.001, False), (-20.001, False), (19.999, True), (-19.999, True)])
def test_agreement_just_inside_and_past_the_limit(offset_mv, holds):
    agrees, difference = size.agreement(0.6 + offset_mv * 1e-3, 0.6)
    assert agrees is holds
    assert difference == pytest.approx(offset_mv, abs=1e-9)


@pytest.mark.parametrize("value", [math.nan, math.inf, 1, "0.6", None], ids=["nan", "inf", "int", "text", "none"])
@pytest.mark.parametrize("side", ["predicted", "simulated"])
def test_agreement_on_a_bad_value_fails(value, side):
    pair = (value, 0.6) if side == "predicted" else (0.6, value)
    with pytest.raises(ModelError, match="is not a finite number"):
        size.agreement(*pair)


def test_effective_tc_of_a_straight_line():
    # 60 uV/K over 0.6 V is 100 ppm/K whichever way it slopes
    for slope in (60e-6, -60e-6):
        values = [0.6 + slope * (temp - 27) for temp in ptat.TEMPS_C]
        assert size.effective_tc(values) == pytest.approx(100.0, rel=1e-9)


def test_effective_tc_against_the_bench_form():
    # A bowl at 42.5 C. Its top is at -40 C, its bottom at 40 and 45 C, and V(27) lies 2/5 of the way from 25 to 30 C.
    values = [0.69 + 3e-7 * (temp - 42.5) ** 2 for temp in ptat.TEMPS_C]
    top, bottom = 0.69 + 3e-7 * 82.5 ** 2, 0.69 + 3e-7 * 2.5 ** 2
    at_25, at_30 = 0.69 + 3e-7 * 17.5 ** 2, 0.69 + 3e-7 * 12.5 ** 2
    at_27 = at_25 + 2 / 5 * (at_30 - at_25)
    hand = (top - bottom) / (at_27 * 165) * 1e6
    assert hand == pytest.approx(17.9164, abs=1e-4)
    assert size.effective_tc(values) == pytest.approx(hand, rel=1e-12)


def table_of(figures, default=100.0):
    """A table of TC_eff: figures maps a name to {law: value} or {(law, pairing): value}, all else is default."""
    table = {pairing: {} for pairing in ptat.PAIRINGS}
    for name, given in figures.items():
        for pairing in ptat.PAIRINGS:
            for law in ptat.LAWS:
                table[pairing][(name, law)] = (given.get((law, pairing), given.get(law, default)), 0.6)
    return table


def device(name, width):
    return ztc.Device(name, "svt", ztc.SVT, width, 6)


@pytest.mark.parametrize("first, second", [(210.0, 190.0), (190.0, 210.0)])
def test_worst_takes_the_largest_in_both_orders(first, second):
    table = table_of({"a": {("flat", LOCKED): first, ("flat", OPEN): second}})
    where = "tt, res nom" if first > second else "tt, res high"
    assert size.worst(table, "a", "flat", [LOCKED, OPEN]) == (210.0, where)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_least_takes_the_least_worst_in_both_orders(order):
    # b has the least single figure and the smaller gate, but a has the least worst of the two laws.
    table = table_of({"a": {"flat": 180.0, "card": 170.0}, "b": {"flat": 150.0, "card": 200.0}})
    devices = [device("a", 1.2), device("b", 1.0)][::order]
    chosen, _, rule = size.choose_least(table, devices, ("flat_nine", "card_nine"), "rule")
    assert chosen.name == "a" and rule == "rule"


@pytest.mark.parametrize("order", [1, -1])
def test_choose_least_takes_the_smaller_gate_on_a_tie(order):
    table = table_of({"a": {"flat": 180.0}, "b": {"flat": 180.0}})
    devices = [device("a", 1.2), device("b", 1.0)][::order]
    assert size.choose_least(table, devices, ("flat_nine",), "rule")[0].name == "b"


@pytest.mark.parametrize("value, limit, rule", [(250.0, 250.0, "rule"),
                                                  (250.01, 250.0, "rule, not held (250 ppm/K against 250)"),
                                                  (400.0, 400.0, "rule"),
                                                  (400.01, 400.0, "rule, not held (400 ppm/K against 400)")])
def test_choose_least_names_a_size_past_its_limit(value, limit, rule):
    table = table_of({"a": {"flat": value}})
    assert size.choose_least(table, [device("a", 1.2)], ("flat_nine",), "rule", limit)[2] == rule


BOTH = "both laws at all nine pairings"
FALLBACK = "flat law at the locked corners and card law at all nine pairings"
STANDARD_CASES = {
    # a holds at the limit, b misses one open pairing under the flat law though its fallback figure is less
    "one holds at 250": ({"a": {"flat": 250.0, "card": 250.0}, "b": {("flat", ("ff", "high")): 260.0}}, "a", BOTH),
    # both hold, and the least worst case wins over the smaller gate
    "both hold": ({"a": {"flat": 200.0, "card": 150.0}, "b": {"flat": 240.0, "card": 100.0}}, "a", BOTH),
    # a passes 250 by 0.01 at an open pairing, so neither holds and b's fallback figure of 100 wins
    "one at 250.01": ({"a": {"flat": 250.0, "card": 250.0, ("flat", OPEN): 250.01},
                       "b": {("flat", ("ff", "high")): 260.0}}, "b", FALLBACK),
    # neither holds, and a's fallback leaves out the flat law's open pairings
    "neither holds": ({"a": {"flat": 120.0, ("flat", OPEN): 400.0}, "b": {"flat": 150.0, ("flat", OPEN): 300.0}},
                      "a", FALLBACK),
}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("figures, name, rule", STANDARD_CASES.values(), ids=STANDARD_CASES.keys())
def test_choose_standard_rule_and_device(figures, name, rule, order):
    devices = [device("a", 1.2), device("b", 1.0)][::order]
    chosen, _, reason = size.choose_standard(table_of(figures), devices)
    assert (chosen.name, reason) == (name, rule)


def laws_of(scales):
    """A PTAT table whose currents are 1 uA at 27 C, proportional to absolute temperature, times each scale."""
    base = [1e-6 * (temp + ZERO_C) / (27 + ZERO_C) for temp in ptat.TEMPS_C]
    return {f"{process}_{res}": {law: {"current_a": [scales.get((law, (process, res)), 1.0) * value
                                                     for value in base]} for law in ptat.LAWS}
            for process, res in ptat.PAIRINGS}


@pytest.mark.parametrize("flat_at, card_at", [(("ss", "low"), ("tt", "nom")), (("tt", "nom"), ("ss", "low"))])
def test_supply_is_the_budget_at_125_c_at_the_largest_pairing(flat_at, card_at):
    laws = laws_of({("flat", flat_at): 1.2, ("card", card_at): 1.5})
    supplies = size.supply(laws)
    # 4.25 times 398.15 / 300.15 uA at 125 C, times the pairing's scale
    assert supplies["flat"][0] == pytest.approx(4.25 * 1.2 * 398.15 / 300.15, rel=1e-9)
    assert supplies["card"][0] == pytest.approx(4.25 * 1.5 * 398.15 / 300.15, rel=1e-9)
    assert supplies["flat"][1] == f"{flat_at[0]}, res {flat_at[1]}"
    assert supplies["card"][1] == f"{card_at[0]}, res {card_at[1]}"


def on_grid(width):
    steps = width / size.GRID_UM
    return abs(steps - round(steps)) < 1e-6


SWEPT = [device for device in ztc.DEVICES if device.kind != "nvt"]
BUILT = [built("svt"), built("lvt")]


@pytest.mark.parametrize("coarse", SWEPT + BUILT, ids=lambda device: f"{device.name} w {device.width:g}")
def test_finer_keeps_to_the_grid_and_leaves_out_the_device(coarse):
    fine = size.finer(coarse)
    widths = [device.width for device in fine]
    assert len(fine) == 2 * math.floor(size.STEP_ASPECT * coarse.length / 2 / size.GRID_UM + 1e-9)
    assert coarse.width not in widths and coarse.name not in [device.name for device in fine]
    assert all(on_grid(width) for width in widths)
    assert all(abs(width - coarse.width) <= size.STEP_ASPECT * coarse.length / 2 + 1e-9 for width in widths)


def test_finer_leaves_native_chains_alone():
    assert size.finer(built("nvt")) == []



def fake_outputs(monkeypatch, value, text=None):
    """ngspice stood in for by outputs that sit at value at every temperature, or by the given text."""
    monkeypatch.setattr(size, "corner_cards", lambda library, process, res: [])

    def simulate(ngspice, folder, name, deck):
        count = deck.count("wrdata outputs.txt") and len(deck.split("wrdata outputs.txt ")[1].split("\n")[0].split())
        rows = [" ".join(f"{temp:g} {value + 1e-5 * temp:.9e}" for _ in range(count)) for temp in ptat.TEMPS_C]
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "outputs.txt").write_text(text if text is not None else "\n".join(rows) + "\n")
        return "", Path(folder) / f"{name}.log"

    monkeypatch.setattr(size, "simulate", simulate)


@pytest.mark.parametrize("level, inside", [(0.00041, True), (0.00039, False), (1.79874, True), (1.79876, False)])
def test_evaluate_keeps_every_output_inside_0_to_1_8_v(tmp_path, monkeypatch, level, inside):
    # The outputs run from level - 0.4 mV at -40 C to level + 1.25 mV at 125 C, so each case lies 10 uV inside or
    # past an end.
    fake_outputs(monkeypatch, level)
    devices = [device("a", 1.2)]
    if inside:
        result = size.evaluate("library", "ngspice", tmp_path, devices, laws_of({}), LOCKED)
        assert set(result) == {("a", "flat"), ("a", "card")}
    else:
        with pytest.raises(ModelError, match="a under the flat law leaves 0 to 1.8 V"):
            size.evaluate("library", "ngspice", tmp_path, devices, laws_of({}), LOCKED)


@pytest.mark.parametrize("text", ["", "25 0.6 25 0.6\n", "not numbers at all\n"], ids=["empty", "one row", "words"])
def test_evaluate_of_garbled_outputs_fails(tmp_path, monkeypatch, text):
    fake_outputs(monkeypatch, 0.6, text)
    with pytest.raises(ModelError, match="outputs.txt"):
        size.evaluate("library", "ngspice", tmp_path, [device("a", 1.2)], laws_of({}), LOCKED)


def output_entry(difference_mv):
    holds, difference = size.agreement(0.6 + difference_mv * 1e-3, 0.6)
    return {"vref_predicted_v": 0.6 + difference * 1e-3, "vref_simulated_v": 0.6, "vref_agrees": holds}


@pytest.mark.parametrize("misses", [("svt",), ("nvt",), ("lvt", "nvt")])
def test_check_agreement_fails_on_each_miss_and_names_it(misses):
    outputs = {kind: output_entry(20.001 if kind in misses else 19.999) for kind in ("svt", "lvt", "nvt")}
    with pytest.raises(ModelError, match="by more than 20 mV") as error:
        size.check_agreement(outputs)
    assert all(f"{kind} 0.6200 V" in str(error.value) for kind in misses)
    size.check_agreement({kind: output_entry(19.999) for kind in ("svt", "lvt", "nvt")})


def locked_table(values):
    """Fault devices with TC_eff given per (units, law, pairing) over the locked corners, 400 elsewhere."""
    table = {pairing: {} for pairing in ptat.PAIRINGS}
    for units, figures in values.items():
        for pairing in ptat.PAIRINGS:
            for law in ptat.LAWS:
                table[pairing][(f"f{units}", law)] = (figures.get((law, pairing), 400.0), 0.6)
    return table


def faults(units):
    return [dataclasses.replace(device(f"f{count}", 1.215), parallel=count) for count in units]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("pairing", [("tt", "nom"), ("ff", "low")])
def test_choose_fault_needs_the_margin_at_every_locked_corner_under_both_laws(order, pairing):
    # Two units miss the margin by 0.01 at one corner under the card law; three pass it by 0.01.
    values = {2: {("card", pairing): 349.99}, 3: {("card", pairing): 350.01}}
    fault = size.choose_fault(locked_table(values), faults([2, 3])[::order])
    assert fault.parallel == 3
    least, where = size.fault_margin(locked_table(values), "f3")
    assert least == pytest.approx(100.01) and where == f"card law, {pairing[0]}, res {pairing[1]}"


@pytest.mark.parametrize("first, second", [(360.0, 355.0), (355.0, 360.0)])
def test_fault_margin_takes_the_least_of_either_law(first, second):
    values = {2: {("flat", ("ss", "high")): first, ("card", ("ss", "high")): second}}
    least, where = size.fault_margin(locked_table(values), "f2")
    assert least == pytest.approx(105.0)
    assert where == ("card" if second < first else "flat") + " law, ss, res high"


def test_choose_fault_without_a_failing_width_fails():
    with pytest.raises(ModelError, match="no standard-VT fault up to 3 units misses"):
        size.choose_fault(locked_table({2: {("flat", ("tt", "nom")): 300.0}, 3: {("card", ("ff", "low")): 349.0}}),
                          faults([2, 3]))


def native(series, parallel):
    return ztc.Device(f"n{series}_{parallel}", "nvt", ztc.NVT, 0.7, 0.9, series, parallel)


@pytest.mark.parametrize("best, inside", [(0, False), (1, True), (2, False)])
def test_inside_fails_when_the_best_lies_at_an_end_of_the_search(best, inside):
    chains = [native(20, 1), native(10, 1), native(4, 1)]
    table = table_of({chain.name: {"card": 300.0 if index == best else 500.0} for index, chain in enumerate(chains)})
    if inside:
        assert size.inside(table, chains, "card", "card_locked").name == chains[best].name
    else:
        with pytest.raises(ModelError, match="is the best under the card law at the end of the search"):
            size.inside(table, chains[::-1], "card", "card_locked")


def made_up_sweeps(device):
    """A ZTC sweep and a weak-inversion sweep of the ACM model with fixed parameters, as ztc.sweeps returns them."""
    temps = numpy.array(ptat.TEMPS_C, dtype=float)
    values = (0.45, -6e-4, math.log(1.1e-7), -1.2)
    current = numpy.array([fit.model(values, ztc.ZTC.gate, temp, device.aspect, 1.2) for temp in temps])
    weak_gate = ztc.WEAK.gate
    weak = numpy.array([fit.model(values, weak_gate, ptat.T0_C, device.aspect, 1.2)]) + 1e-13
    return (ztc.Sweep(device, temps, ztc.ZTC.gate, current, "tt"),
            ztc.Sweep(device, numpy.array([ptat.T0_C]), weak_gate, weak, "tt"))


def test_main_fails_on_a_predicted_vref_that_misses_simulation(tmp_path, monkeypatch, capsys):
    # Everything but the agreement is stood in for: the tables, the sweeps, and an ngspice VREF of 0 V.
    (tmp_path / "ptat.json").write_text(json.dumps(laws_of({})))
    devices = {device.name: {"level": 10.0, "vref_v": 0.6, "aspect": 0.2} for device in ztc.DEVICES}
    (tmp_path / "solve.json").write_text(json.dumps(
        {law: {"tc_ptat_per_k": 3.3e-3, "slope_t0_per_k": 3.3e-3, "output_a": 5e-7, "devices": devices}
         for law in ptat.LAWS}))

    def evaluate_all(library, ngspice, folder, candidates, laws):
        figure = {device.name: 400.0 if device.name.startswith("svt_fault") else 100 + 1e3 * abs(device.aspect - 0.2)
                  for device in candidates}
        return {pairing: {(name, law): (value, 0.6) for name, value in figure.items() for law in ptat.LAWS}
                for pairing in ptat.PAIRINGS}

    monkeypatch.setattr(size, "combined_library", lambda given: "library")
    monkeypatch.setattr(size, "evaluate_all", evaluate_all)
    monkeypatch.setattr(size.ztc, "sweeps", lambda library, ngspice, folder, device: made_up_sweeps(device))
    monkeypatch.setattr(size, "simulate_vref", lambda *arguments: 0.0)
    code = size.main(["size.py", "--folder", str(tmp_path), "--ptat", str(tmp_path / "ptat.json"),
                      "--solve", str(tmp_path / "solve.json"), "--out", str(tmp_path / "sizing.json")])
    out = capsys.readouterr().out
    assert code == 1 and "size: FAIL: equation (4) misses the simulated VREF by more than 20 mV: svt " in out
    assert not (tmp_path / "sizing.json").exists()
