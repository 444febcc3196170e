"""Equations (4), (5) and (8) of the ZTC paper, solved with sympy for i_f0, VREF and W/L under both resistor laws."""
import json
import math
import sys
from pathlib import Path

import sympy

import fit as fitting
import ptat
from ngspice import arguments
from spice import BOLTZMANN, CHARGE, ZERO_C, ModelError, read
from ztc import DEVICES

ROOT = Path(__file__).resolve().parents[1]
# Each output takes half the core current through the mirror.
OUTPUT_SHARE = 0.5

level, temp, t0 = sympy.symbols("i_f0 T T_0", positive=True)
vt0, alpha_vt, n, alpha_mu, coefficient, k, q = sympy.symbols("V_T0 alpha_VT0 n alpha_mu TC_PTAT k q", real=True)
ROOT_TERM = sympy.sqrt(1 + level)
GATE_TERM = ROOT_TERM - 2 + sympy.log(ROOT_TERM - 1)
# Equation (4)
VREF = vt0 + n * k * t0 / q * GATE_TERM
# Equation (5) as the paper prints it
PRINTED = sympy.Eq(sympy.Abs(alpha_vt) * q / (n * k),
                   (coefficient * t0 / 2 - (alpha_mu + 2) / 2) * (level / (ROOT_TERM + 1)) + GATE_TERM)
# Equation (8), with ISQ = mu Cox n phi_t^2 / 2 at T0
current, isq = sympy.symbols("I_D ISQ", positive=True)
ASPECT = current / (isq * level)


def derived():
    """dVREF/dT = 0 at T0, with VT0 falling by alpha_VT0 per K, i_f following the PTAT current of equation (6)
    over a specific current that goes as T^(alpha_mu + 2), and both sides scaled by q / (n k) as in (5)."""
    shift = sympy.Symbol("i_T", positive=True)
    gate = vt0 + alpha_vt * (temp - t0) + n * k * temp / q * GATE_TERM.subs(level, shift)
    inversion = level * (1 + coefficient * (temp - t0)) / (temp / t0) ** (alpha_mu + 2)
    slope = sympy.diff(gate, temp) + sympy.diff(gate, shift) * sympy.diff(inversion, temp)
    slope = slope.subs(shift, inversion).subs(temp, t0)
    right = sympy.simplify((slope - alpha_vt) * q / (n * k))
    return sympy.Eq(-alpha_vt * q / (n * k), right)


def check_printed_form(condition):
    """The derivative's right side against the printed (5), at one sample point: returns both values."""
    point = {level: 20, coefficient: 1 / 300.0, alpha_mu: -1.5, t0: 300.0}
    printed_value = float(PRINTED.rhs.subs(point))
    derived_value = float(condition.rhs.subs(point))
    return printed_value, derived_value


def solve_device(condition, result, coefficient_value, output_a):
    """i_f0 from the derived (5), then VREF by (4) and W/L by (8), for one fitted device and one current law."""
    t0_k = ptat.T0_C + ZERO_C
    values = {vt0: result.vt0_v, alpha_vt: result.alpha_vt_v_per_k, n: result.n, alpha_mu: result.alpha_mu,
              coefficient: coefficient_value, k: BOLTZMANN, q: CHARGE, t0: t0_k}
    equation = (condition.lhs - condition.rhs).subs(values)
    side = sympy.lambdify(level, equation, "math")
    grid = [10 ** (exponent / 20) for exponent in range(-60, 101)]
    signs = [side(value) for value in grid]
    brackets = [(grid[j], grid[j + 1]) for j in range(len(grid) - 1) if signs[j] * signs[j + 1] < 0]
    if len(brackets) != 1:
        raise ModelError(f"expected one inversion level from 0.001 to 1e5 that meets equation (5), "
                         f"found {len(brackets)}")
    found = float(sympy.nsolve(equation, level, brackets[0], solver="bisect"))
    vref = float(VREF.subs(values).subs(level, found))
    aspect = float(ASPECT.subs({current: output_a, isq: result.isq_a, level: found}))
    return {"level": found, "vref_v": vref, "aspect": aspect}


def load(path):
    """The solutions that main wrote: for each law its TC_PTAT, output current and every device's solution."""
    try:
        data = json.loads(read(path))
        for law in ptat.LAWS:
            numbers = [data[law]["tc_ptat_per_k"], data[law]["slope_t0_per_k"], data[law]["output_a"]]
            numbers += [data[law]["devices"][device.name][key] for device in DEVICES
                        for key in ("level", "vref_v", "aspect")]
            if not all(isinstance(value, float) and math.isfinite(value) for value in numbers):
                raise ModelError(f"{path}: a value under the {law} law is not a finite number")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: not a solution table of every law and device ({error})") from None
    return data


def main(argv):
    parser = arguments(__doc__, "analysis")
    parser.add_argument("--fit", default=str(ROOT / "build" / "analysis" / "fit.json"))
    parser.add_argument("--ptat", default=str(ROOT / "build" / "analysis" / "ptat.json"))
    parser.add_argument("--out", default=str(ROOT / "build" / "analysis" / "solve.json"))
    args = parser.parse_args(argv[1:])
    condition = derived()
    printed_value, derived_value = check_printed_form(condition)
    try:
        fits = fitting.load(args.fit)
        laws = ptat.load(args.ptat)
        if missing := [device.name for device in DEVICES if device.name not in fits]:
            raise ModelError(f"{args.fit}: no fit of {', '.join(missing)}")
        table = {}
        for law in ptat.LAWS:
            core = laws["tt_nom"][law]["current_a"]
            # dVREF/dT is zero at T0 for the current's slope there, not for the slope over the range of (6).
            slope = ptat.slope_at(core)
            output_a = OUTPUT_SHARE * ptat.at(core, ptat.T0_C)
            table[law] = {"tc_ptat_per_k": ptat.coefficient(core), "slope_t0_per_k": slope, "output_a": output_a,
                          "devices": {device.name: solve_device(condition, fits[device.name], slope, output_a)
                                      for device in DEVICES}}
    except (ModelError, OSError) as error:
        print(f"solve: FAIL: {error}")
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(table, indent=1) + "\n")
    print("Equation (5), derived from (4) with sympy:")
    print(f"  {sympy.sstr(condition.lhs)} = {sympy.sstr(condition.rhs)}")
    print(f"At i_f0 20, TC_PTAT 1/300 K, alpha_mu -1.5 the right side is {derived_value:.4f}, and the printed form "
          f"gives {printed_value:.4f}.")
    for law in ptat.LAWS:
        entry = table[law]
        print(f"\n{law} law: TC_PTAT {entry['tc_ptat_per_k']:.4e} 1/K by (6), slope {entry['slope_t0_per_k']:.4e} 1/K "
              f"at {ptat.T0_C:g} C, {entry['output_a'] * 1e6:.4f} uA per output at {ptat.T0_C:g} C, tt")
        print("device    i_f0      VREF V   W/L")
        for name, solution in entry["devices"].items():
            print(f"{name:<9} {solution['level']:8.3f}  {solution['vref_v']:.4f}  {solution['aspect']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
