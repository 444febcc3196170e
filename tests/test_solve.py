import json
import math
from pathlib import Path

import pytest
import sympy

import fit
import solve
import ztc
from spice import BOLTZMANN, CHARGE, ZERO_C, ModelError

ROOT = Path(__file__).resolve().parents[1]

T0_K = 27 + ZERO_C
SIZING = json.loads((ROOT / "analysis" / "sizing.json").read_text())
STANDARD = fit.Fit(**SIZING["outputs"]["svt"]["fit"])
OUTPUT_A = SIZING["output_current_ua"] * 1e-6


@pytest.fixture(scope="module")
def condition():
    return solve.derived()


def gate_term(level):
    root = math.sqrt(1 + level)
    return root - 2 + math.log(root - 1)


def right_side_by_difference(level, coefficient, mobility, t0, alpha_vt=-5e-4, n=1.2, step=1e-3):
    """(dVG/dT - alpha_VT0) q / (n k) at T0 by a central difference, i_f following I(T) / ISQ(T)."""

    def gate(temp):
        moved = level * (1 + coefficient * (temp - t0)) / (temp / t0) ** (mobility + 2)
        return alpha_vt * (temp - t0) + n * BOLTZMANN * temp / CHARGE * gate_term(moved)

    slope = (gate(t0 + step) - gate(t0 - step)) / (2 * step)
    return (slope - alpha_vt) * CHARGE / (n * BOLTZMANN)


def right_side(condition, level, coefficient, mobility, t0):
    return float(condition.rhs.subs({solve.level: level, solve.coefficient: coefficient, solve.alpha_mu: mobility,
                                     solve.t0: t0}))


@pytest.mark.parametrize("level, coefficient, mobility, t0", [(20, 1 / 300, -1.5, 300.0),
                                                              (0.5, 6.2e-3, -1.0, T0_K)])
def test_derived_form_is_the_derivative_of_equation_four(condition, level, coefficient, mobility, t0):
    hand = right_side_by_difference(level, coefficient, mobility, t0)
    assert right_side(condition, level, coefficient, mobility, t0) == pytest.approx(hand, rel=1e-6)


def test_derived_left_side_is_alpha_over_n_phi(condition):
    values = {solve.alpha_vt: -5e-4, solve.n: 1.2, solve.k: BOLTZMANN, solve.q: CHARGE}
    assert float(condition.lhs.subs(values)) == pytest.approx(5e-4 * CHARGE / (1.2 * BOLTZMANN), rel=1e-12)


def test_printed_form_differs_from_the_derivative(condition):
    # The derivative carries i_f0 / (sqrt(1 + i_f0) - 1), which is sqrt(1 + i_f0) + 1, where the paper prints
    # i_f0 / (sqrt(1 + i_f0) + 1). At i_f0 20, TC_PTAT 1/300 K, alpha_mu -1.5 and T0 300 K the bracket is 1/4.
    printed, derived = solve.check_printed_form(condition)
    root = math.sqrt(21)
    assert derived == pytest.approx(gate_term(20) + (root + 1) / 4, rel=1e-9)
    assert printed == pytest.approx(gate_term(20) + (root - 1) / 4, rel=1e-9)
    assert derived - printed == pytest.approx(0.5, rel=1e-9)
    assert right_side_by_difference(20, 1 / 300, -1.5, 300.0) == pytest.approx(derived, rel=1e-6)


def slope_at_t0(result, output_a, coefficient, aspect, step=0.01):
    """dVG/dT at 27 C by equation (4) with the fitted parameters moved to temperature, on the PTAT current."""

    def gate(temp_c):
        current = output_a * (1 + coefficient * (temp_c - 27))
        return float(result.gate(current, temp_c, aspect))

    return (gate(27 + step) - gate(27 - step)) / (2 * step)


def test_solved_level_sets_the_slope_to_zero(condition):
    coefficient = 1 / T0_K
    solution = solve.solve_device(condition, STANDARD, coefficient, OUTPUT_A)
    assert solution["aspect"] == pytest.approx(OUTPUT_A / (STANDARD.isq_a * solution["level"]), rel=1e-9)
    assert solution["vref_v"] == pytest.approx(float(STANDARD.gate(OUTPUT_A, 27, solution["aspect"])), abs=1e-9)
    assert abs(slope_at_t0(STANDARD, OUTPUT_A, coefficient, solution["aspect"])) < 1e-8
    assert abs(slope_at_t0(STANDARD, OUTPUT_A, coefficient, solution["aspect"] / 2)) > 1e-5


def test_current_falling_with_temperature_has_no_level(condition):
    with pytest.raises(ModelError, match="expected one inversion level .* found 0"):
        solve.solve_device(condition, STANDARD, -1 / T0_K, OUTPUT_A)


@pytest.mark.parametrize("roots, count", [((), 0), ((5.0,), 1), ((5.0, 50.0), 2), ((0.002, 9e4), 2),
                                          ((0.0009,), 0), ((1.1e5,), 0)])
def test_solve_device_needs_exactly_one_level_in_its_range(roots, count):
    # A stand-in condition whose roots in i_f0 are given; the search runs from 0.001 to 1e5.
    right = sympy.Integer(1)
    for root in roots:
        right *= solve.level - root
    if not roots:
        right = solve.level + 1
    stand_in = sympy.Eq(sympy.Integer(0), right, evaluate=False)
    if count == 1:
        assert solve.solve_device(stand_in, STANDARD, 1 / T0_K, OUTPUT_A)["level"] == pytest.approx(roots[0])
    else:
        with pytest.raises(ModelError, match=f"expected one inversion level from 0.001 to 1e5 .* found {count}"):
            solve.solve_device(stand_in, STANDARD, 1 / T0_K, OUTPUT_A)


def test_load_of_garbled_json_fails(tmp_path):
    (tmp_path / "solve.json").write_text('{"flat": {"tc_ptat_per_k": ')
    with pytest.raises(ModelError, match="not a solution table"):
        solve.load(tmp_path / "solve.json")


def test_load_of_a_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        solve.load(tmp_path / "solve.json")


def test_load_of_a_table_without_a_device_fails(tmp_path):
    devices = {device.name: {"level": 20.0, "vref_v": 0.7, "aspect": 0.2} for device in ztc.DEVICES}
    table = {law: {"tc_ptat_per_k": 3.3e-3, "slope_t0_per_k": 3.2e-3, "output_a": 5e-7, "devices": dict(devices)}
             for law in ("flat", "card")}
    (tmp_path / "solve.json").write_text(json.dumps(table))
    assert solve.load(tmp_path / "solve.json") == table
    del table["card"]["devices"]["nvt_n8"]
    (tmp_path / "solve.json").write_text(json.dumps(table))
    with pytest.raises(ModelError, match="not a solution table of every law and device"):
        solve.load(tmp_path / "solve.json")
    table["card"]["devices"]["nvt_n8"] = {"level": None, "vref_v": 0.7, "aspect": 0.2}
    (tmp_path / "solve.json").write_text(json.dumps(table))
    with pytest.raises(ModelError, match="under the card law is not a finite number"):
        solve.load(tmp_path / "solve.json")
