"""The core's PTAT current from the kit's PNP array and resistor, under the flat and the card resistor law."""
import concurrent.futures
import json
import math
import sys
from pathlib import Path

import numpy

from ngspice import arguments, simulate
from spice import (BOLTZMANN, CHARGE, PROCESSES, RESISTOR_CORNERS, ZERO_C, ModelError, combined_library, corner_cards,
                   read)

ROOT = Path(__file__).resolve().parents[1]
TEMPS_C = tuple(range(-40, 126, 5))
# ngspice's sweep over TEMPS_C, after the source of a dc card or alone
TEMPERATURE_SWEEP = f"temp {TEMPS_C[0]} {TEMPS_C[-1]} {TEMPS_C[1] - TEMPS_C[0]}"
T0_C = 27.0
LOCKED = (("tt", "nom"), ("ss", "high"), ("ff", "low"))
PAIRINGS = tuple((process, res) for process in PROCESSES for res in RESISTOR_CORNERS)
LAWS = ("flat", "card")
# The model card of res_xhigh_po: tc1 = -1.47e-3 - 5e-7 rs per K, tc2 per K^2, from tnom 25 C.
SHEET = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}
TC2 = 2.7e-6
TNOM_C = 25.0
RATIO = 8
ITERATIONS = 8
TOLERANCE = 1e-6
WORKERS = 2
CELLS = ("leaf/pnp_05v5_unit.spice", "leaf/res_xhigh_po_unit.spice", "cells/pnp_array.spice", "cells/res_ptat.spice")


def card_tc1(res):
    return -1.47e-3 - 5e-7 * SHEET[res]


def card_factor(res, temp_c):
    """The card's resistance at temp_c over its value at tnom."""
    delta = temp_c - TNOM_C
    return 1 + card_tc1(res) * delta + TC2 * delta ** 2


def pwl(values):
    return "pwl(temper, " + ", ".join(f"{temp:g}, {value:.9e}" for temp, value in zip(TEMPS_C, values)) + ")"


def deck(cards, process, res, currents, card_ohm):
    """Both laws' cores, each fed a given current law: E1 takes it alone, the resistor and E8 take it in series.

    The card core's plain resistor holds the kit's value at tnom, which the flat core measured in the last run.
    """
    lines = [f"* PTAT core at {process}, res {res}, both resistor laws", *cards,
             *(f".include {ROOT / cell}" for cell in CELLS),
             f".model card_law r (tnom={TNOM_C:g} tc1={card_tc1(res):.6e} tc2={TC2:g})"]
    for law in LAWS:
        lines += [f"B{law}_one 0 {law}_e1 I = {pwl(currents[law])}",
                  f"B{law}_eight 0 {law}_top I = {pwl(currents[law])}",
                  f"X{law}_array 0 0 {law}_e1 {law}_e8 pnp_array"]
    lines += ["Xflat_resistor flat_top flat_e8 0 res_ptat", f"Rcard card_top card_e8 card_law r={card_ohm:.9e}",
              ".control", "set num_threads=1", "option reltol=1e-5",
              f"dc {TEMPERATURE_SWEEP}",
              "wrdata ptat.txt " + " ".join(f"v({law}_e1) v({law}_e8) v({law}_top)" for law in LAWS),
              ".endc", ".end", ""]
    return "\n".join(lines)


def columns(path, count):
    """The y columns of an ngspice wrdata file, checked against the temperature sweep."""
    rows = [line.split() for line in read(path).splitlines() if line.strip()]
    if len(rows) != len(TEMPS_C) or any(len(row) != 2 * count for row in rows):
        raise ModelError(f"{path}: expected {len(TEMPS_C)} rows of {count} columns")
    try:
        table = numpy.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise ModelError(f"{path}: a value is not a number") from None
    if not numpy.all(numpy.isfinite(table)) or not all(numpy.allclose(table[:, k], TEMPS_C)
                                                        for k in range(0, 2 * count, 2)):
        raise ModelError(f"{path}: not a finite sweep over {TEMPS_C[0]} to {TEMPS_C[-1]} C")
    return table[:, 1::2].T


def core(library, ngspice, folder, process, res):
    """The current of each law at every temperature, with the resistance and the emitter-base difference."""
    cards = corner_cards(library, process, res)
    thermal = numpy.array([BOLTZMANN * (t + ZERO_C) / CHARGE for t in TEMPS_C])
    guess = thermal * math.log(RATIO) / 54e3
    currents = {law: guess for law in LAWS}
    card_ohm = 54e3
    run = Path(folder) / f"{process}_{res}"
    for _ in range(ITERATIONS):
        _, log = simulate(ngspice, run, "ptat", deck(cards, process, res, currents, card_ohm))
        values = columns(run / "ptat.txt", 3 * len(LAWS))
        result = {}
        for index, law in enumerate(LAWS):
            e1, e8, top = values[3 * index:3 * index + 3]
            difference = e1 - e8
            resistance = (top - e8) / currents[law]
            if not numpy.all(difference > 0) or not numpy.all(resistance > 0):
                raise ModelError(f"{run}: the {law} core has no positive emitter-base difference, see {log}")
            result[law] = {"current_a": difference / resistance, "resistance_ohm": resistance,
                           "dvbe_v": difference}
        flat_at_tnom = float(numpy.interp(TNOM_C, TEMPS_C, result["flat"]["resistance_ohm"]))
        change = max(float(numpy.max(abs(result[law]["current_a"] / currents[law] - 1))) for law in LAWS)
        settled = change < TOLERANCE and abs(card_ohm / flat_at_tnom - 1) < TOLERANCE
        currents = {law: result[law]["current_a"] for law in LAWS}
        card_ohm = flat_at_tnom
        if settled:
            return {law: {key: list(map(float, value)) for key, value in result[law].items()} for law in LAWS}
    raise ModelError(f"{run}: the core current did not settle within {ITERATIONS} runs")


def coefficient(current):
    """TC_PTAT of equation (6) of the ZTC paper: the least-squares slope over the range, over the value at T0."""
    slope = numpy.polyfit(TEMPS_C, current, 1)[0]
    return float(slope / numpy.interp(T0_C, TEMPS_C, current))


def near_quadratic(values, temp_c=T0_C, temps=TEMPS_C):
    """The quadratic in T - temp_c through the four temperatures of the sweep nearest to temp_c, as numpy.polyfit
    gives it (square, linear, constant), for each column of values when it has more than one."""
    temps = numpy.asarray(temps, dtype=float)
    near = numpy.sort(numpy.argsort(abs(temps - temp_c), kind="stable")[:4])
    return numpy.polyfit(temps[near] - temp_c, numpy.asarray(values, dtype=float)[near], 2)


def slope_at(current, temp_c=T0_C):
    """dI/dT over I at temp_c, from the quadratic through the four temperatures of the sweep nearest to it."""
    curve = near_quadratic(current, temp_c)
    return float(curve[1] / curve[2])


def at(values, temp_c):
    return float(numpy.interp(temp_c, TEMPS_C, values))


def load(path):
    """The laws that main wrote, checked for every pairing and law."""
    try:
        data = json.loads(read(path))
        for process, res in PAIRINGS:
            for law in LAWS:
                current = data[f"{process}_{res}"][law]["current_a"]
                if len(current) != len(TEMPS_C) or not all(isinstance(v, float) and v > 0 for v in current):
                    raise ModelError(f"{path}: the {law} current at {process}, res {res} is not a full sweep")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: not a PTAT table of every pairing and law ({error})") from None
    return data


def main(argv):
    parser = arguments(__doc__, "analysis/ptat")
    parser.add_argument("--out", default=str(ROOT / "build" / "analysis" / "ptat.json"))
    args = parser.parse_args(argv[1:])
    try:
        library = combined_library(args.library)
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            jobs = {pairing: pool.submit(core, library, args.ngspice, args.folder, *pairing) for pairing in PAIRINGS}
            data = {f"{process}_{res}": job.result() for (process, res), job in jobs.items()}
    except (ModelError, OSError) as error:
        print(f"ptat: FAIL: {error}")
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(data, indent=1) + "\n")
    print("pairing      law   I(27 C) uA  I(125)/I(27)  TC_PTAT 1/K  slope at 27 C 1/K  R(27 C) kohm")
    for process, res in PAIRINGS:
        for law in LAWS:
            entry = data[f"{process}_{res}"][law]
            current = numpy.array(entry["current_a"])
            print(f"{process} res {res:<5} {law:<5} {at(current, T0_C) * 1e6:10.4f}  "
                  f"{at(current, 125) / at(current, T0_C):12.4f}  {coefficient(current):11.4e}  "
                  f"{slope_at(current):17.4e}  "
                  f"{at(entry['resistance_ohm'], T0_C) / 1e3:12.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
