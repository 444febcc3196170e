import json
import os
from pathlib import Path

import numpy
import pytest

import crossing
import fit
import ptat
import solve
import ztc
from spice import ModelError

ASPECTS = [0.10, 0.15, 0.20, 0.25]


@pytest.mark.parametrize("values, zero", [([3.0, 1.0, -1.0, -3.0], 0.175), ([-3.0, -1.0, 1.0, 3.0], 0.175),
                                          ([4.0, 2.0, 0.0, -2.0], 0.20), ([1.0, -1.0, -3.0, -5.0], 0.125)])
def test_zero_crossing_of_either_sense(values, zero):
    assert crossing.zero_crossing(ASPECTS, values) == pytest.approx(zero, rel=1e-12)


@pytest.mark.parametrize("values, count", [([1.0, 2.0, 3.0, 4.0], 0), ([1.0, -1.0, 1.0, 2.0], 2),
                                           ([-1.0, -2.0, -3.0, -0.5], 0)])
def test_zero_crossing_needs_exactly_one(values, count):
    with pytest.raises(ModelError, match=f"expected one zero crossing .* found {count}"):
        crossing.zero_crossing(ASPECTS, values)


BAD_INPUT = {"nan": (ASPECTS, [1.0, numpy.nan, -1.0, -2.0]), "falling": (ASPECTS[::-1], [1.0, 0.5, -1.0, -2.0]),
             "unpaired": (ASPECTS[:3], [1.0, 0.5, -1.0, -2.0])}


@pytest.mark.parametrize("aspects, values", BAD_INPUT.values(), ids=BAD_INPUT.keys())
def test_zero_crossing_of_bad_input_fails(aspects, values):
    with pytest.raises(ModelError):
        crossing.zero_crossing(aspects, values)


def wrdata(path, rows):
    path.write_text("\n".join(" ".join(f"{word}" for word in row) for row in rows) + "\n")
    return path


def test_slopes_by_central_difference(tmp_path):
    # Two columns: one rising 2 mV/K, one falling 1 mV/K, about 0.6 and 0.7 V at 27 C.
    rows = [[temp, 0.6 + 2e-3 * (temp - 27), temp, 0.7 - 1e-3 * (temp - 27)] for temp in (26, 27, 28)]
    slope, value = crossing.slopes(wrdata(tmp_path / "slopes.txt", rows), 2)
    assert slope == pytest.approx([2e-3, -1e-3], rel=1e-9)
    assert value == pytest.approx([0.6, 0.7], rel=1e-12)


@pytest.mark.parametrize("rows", [[[26, 0.6], [27, 0.6]], [[26, 0.6], [27, 0.6], [29, 0.6]],
                                  [[26, 0.6], [27, "0.6V"], [28, 0.6]], [[26, 0.6], [27, "nan"], [28, 0.6]]],
                         ids=["two rows", "wrong temperature", "word", "nan"])
def test_slopes_of_a_garbled_file_fails(tmp_path, rows):
    with pytest.raises(ModelError, match="slopes.txt"):
        crossing.slopes(wrdata(tmp_path / "slopes.txt", rows), 1)


def test_slopes_of_a_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        crossing.slopes(tmp_path / "slopes.txt", 1)


def test_current_law_has_the_slope_that_the_solve_takes():
    current = [1e-6 * (1 + 5.8e-3 * (temp - 27) + 4e-6 * (temp - 27) ** 2) for temp in ptat.TEMPS_C]
    expression = crossing.current_law(current)
    value = {temp: eval(expression.replace("temper", str(temp))) for temp in (26.0, 27.0, 28.0)}
    assert value[27.0] == pytest.approx(0.5e-6, rel=1e-9)
    assert (value[28.0] - value[26.0]) / 2 / value[27.0] == pytest.approx(ptat.slope_at(current), rel=1e-9)


def tables(flat_share, card_share):
    found = {"flat": {"aspect": 0.125}, "card": {"aspect": 0.23}}
    solution = {law: {"devices": {crossing.STANDARD: {"aspect": found[law]["aspect"] * (1 + share)}}}
                for law, share in (("flat", flat_share), ("card", card_share))}
    return solution, {crossing.STANDARD: found}


@pytest.mark.parametrize("flat_share, card_share", [(0.0999, -0.0999), (-0.0999, 0.0999)])
def test_check_standard_passes_just_inside_the_limit(flat_share, card_share):
    crossing.check_standard(*tables(flat_share, card_share))


@pytest.mark.parametrize("flat_share, card_share, named", [(0.1001, 0.0, "flat law \\+10.0 %"),
                                                           (0.0, -0.1001, "card law -10.0 %"),
                                                           (-0.1001, 0.1001, "flat law -10.0 %, card law \\+10.0 %")])
def test_check_standard_fails_just_past_the_limit_and_names_the_law(flat_share, card_share, named):
    with pytest.raises(ModelError, match=named):
        crossing.check_standard(*tables(flat_share, card_share))


def test_main_of_a_missing_solution_fails(tmp_path):
    (tmp_path / "ptat.json").write_text(json.dumps({}))
    assert crossing.main(["crossing.py", "--folder", str(tmp_path), "--ptat", str(tmp_path / "ptat.json"),
                          "--solve", str(tmp_path / "none.json"), "--out", str(tmp_path / "out.json")]) == 1


LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"
# The table of the hand-analysis document, one case per device and law. The native chain under the card law lies
# 11.9 % below its crossing: equation (4) with one n and a straight VT0 law does not follow it there.
CASES = [(name, law) for name in crossing.TABLE for law in ptat.LAWS]
MISSES = {("nvt_n12", "card"): "the solved native W/L lies 11.9 % below the ngspice crossing under the card law"}


@pytest.fixture(scope="module")
def solved_and_simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("crossing")
    core = ptat.core(LIBRARY, "ngspice", folder / "ptat", "tt", "nom")
    condition = solve.derived()
    solution = {}
    for law in ptat.LAWS:
        slope, output_a = ptat.slope_at(core[law]["current_a"]), 0.5 * ptat.at(core[law]["current_a"], ptat.T0_C)
        devices = {}
        for name in crossing.TABLE:
            device = next(device for device in ztc.DEVICES if device.name == name)
            data, weak = ztc.sweeps(LIBRARY, "ngspice", folder / "sweeps", device)
            devices[name] = solve.solve_device(condition, fit.fit(data, fit.slope_factor(weak)), slope, output_a)
        solution[law] = {"devices": devices}
    laws = {law: crossing.current_law(core[law]["current_a"]) for law in ptat.LAWS}
    return solution, crossing.crossings(LIBRARY, "ngspice", folder / "runs", laws)


@pytest.mark.parametrize("name, law", [pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason=MISSES[case]))
                                       if case in MISSES else case for case in CASES])
def test_solved_aspect_within_ten_percent_of_the_crossing(solved_and_simulated, name, law):
    solution, table = solved_and_simulated
    share = solution[law]["devices"][name]["aspect"] / table[name][law]["aspect"] - 1
    assert abs(share) <= crossing.STANDARD_LIMIT, f"{name} under the {law} law: {share * 100:+.1f} %"
