"""The W/L at which dVREF/dT of each diode-connected output device crosses zero at 27 C and tt, found in ngspice."""
import dataclasses
import json
import sys
from pathlib import Path

import numpy

import ptat
import solve
from ngspice import arguments, simulate
from spice import ModelError, combined_library, corner_cards, read
from ztc import DEVICES

ROOT = Path(__file__).resolve().parents[1]
# The devices of the solve's table: one length of each kind, and the native chain of twelve units
TABLE = ("svt_l6", "lvt_l4", "nvt_n12")
# Widths swept for each device, in um, on the 5 nm grid
WIDTHS_UM = {"svt": (0.45, 2.4, 0.015), "lvt": (0.42, 2.4, 0.015), "nvt": (0.42, 3.6, 0.03)}
# dV/dT at T0 by a central difference of this many kelvin either side
STEP_K = 1.0
# How far the solved standard-VT W/L may lie from the crossing, as a share of it
STANDARD_LIMIT = 0.10
STANDARD = "svt_l6"


def current_law(core):
    """The output current near T0 as a quadratic in temper, the one whose slope the solve takes."""
    square, linear, constant = ptat.near_quadratic(solve.OUTPUT_SHARE * numpy.asarray(core))
    shift = f"(temper - {ptat.T0_C:g})"
    return f"{constant:.9e} + {linear:.9e} * {shift} + {square:.9e} * {shift} * {shift}"


def widths(kind):
    first, last, step = WIDTHS_UM[kind]
    return [round(first + k * step, 3) for k in range(round((last - first) / step) + 1)]


def deck(cards, devices, laws):
    """Each device diode-connected on its own copy of each law's output current."""
    lines = ["* dVREF/dT at T0 against W/L, tt", *cards]
    for index, device in enumerate(devices):
        for law, expression in laws.items():
            node = f"d{index}_{law}"
            lines += [f"B{node} 0 {node} I = {expression}", *device.lines(node)]
    nodes = " ".join(f"v(d{index}_{law})" for index in range(len(devices)) for law in laws)
    lines += [".control", "set num_threads=1", "option reltol=1e-7 abstol=1e-15 vntol=1e-9",
              f"dc temp {ptat.T0_C - STEP_K:g} {ptat.T0_C + STEP_K:g} {STEP_K:g}",
              f"wrdata slopes.txt {nodes}", ".endc", ".end", ""]
    return "\n".join(lines)


def slopes(path, count):
    """dV/dT at T0 of each of count columns that wrdata wrote over the three temperatures."""
    rows = [line.split() for line in read(path).splitlines() if line.strip()]
    if len(rows) != 3 or any(len(row) != 2 * count for row in rows):
        raise ModelError(f"{path}: expected 3 rows of {count} columns")
    try:
        table = numpy.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise ModelError(f"{path}: a value is not a number") from None
    if not numpy.all(numpy.isfinite(table)) or not numpy.allclose(table[:, 0], [ptat.T0_C - STEP_K, ptat.T0_C,
                                                                                ptat.T0_C + STEP_K]):
        raise ModelError(f"{path}: not a finite sweep of three temperatures around {ptat.T0_C:g} C")
    values = table[:, 1::2]
    return (values[2] - values[0]) / (2 * STEP_K), values[1]


def zero_crossing(aspects, values):
    """The W/L where values changes sign, by linear interpolation; there must be exactly one change."""
    aspects, values = numpy.asarray(aspects, dtype=float), numpy.asarray(values, dtype=float)
    if len(aspects) != len(values) or len(aspects) < 2 or not numpy.all(numpy.diff(aspects) > 0):
        raise ModelError("the W/L values must rise and pair with the slopes")
    if not numpy.all(numpy.isfinite(values)):
        raise ModelError("a slope is not a finite number")
    changes = numpy.flatnonzero(numpy.sign(values[:-1]) * numpy.sign(values[1:]) < 0)
    zeros = numpy.flatnonzero(values == 0)
    if len(changes) + len(zeros) != 1:
        raise ModelError(f"expected one zero crossing of dVREF/dT from W/L {aspects[0]:.4f} to {aspects[-1]:.4f}, "
                         f"found {len(changes) + len(zeros)}")
    if len(zeros):
        return float(aspects[zeros[0]])
    k = changes[0]
    return float(aspects[k] + values[k] / (values[k] - values[k + 1]) * (aspects[k + 1] - aspects[k]))


def crossings(library, ngspice, folder, laws):
    """For each device of the table and each law, the W/L of the zero crossing and VREF there."""
    table = {}
    for name in TABLE:
        swept = next(device for device in DEVICES if device.name == name)
        devices = [dataclasses.replace(swept, width=width) for width in widths(swept.kind)]
        run = Path(folder) / name
        _, log = simulate(ngspice, run, "slopes", deck(corner_cards(library, "tt", "nom"), devices, laws))
        slope, vref = slopes(run / "slopes.txt", len(devices) * len(laws))
        aspects = [device.aspect for device in devices]
        table[name] = {}
        for offset, law in enumerate(laws):
            column = slope[offset::len(laws)]
            try:
                crossing = zero_crossing(aspects, column)
            except ModelError as error:
                raise ModelError(f"{name} under the {law} law: {error}, see {log}") from None
            table[name][law] = {"aspect": crossing,
                                "vref_v": float(numpy.interp(crossing, aspects, vref[offset::len(laws)]))}
    return table


def check_standard(solution, table, limit=STANDARD_LIMIT):
    """Fails when the solved standard-VT W/L lies further than the limit from the crossing under either law."""
    misses = []
    for law, found in table[STANDARD].items():
        share = solution[law]["devices"][STANDARD]["aspect"] / found["aspect"] - 1
        if abs(share) > limit:
            misses.append(f"{law} law {share * 100:+.1f} %")
    if misses:
        raise ModelError(f"the solved W/L of {STANDARD} misses the ngspice crossing by more than "
                         f"{limit * 100:g} %: " + ", ".join(misses))


def main(argv):
    parser = arguments(__doc__, "analysis/crossing")
    parser.add_argument("--ptat", default=str(ROOT / "build" / "analysis" / "ptat.json"))
    parser.add_argument("--solve", default=str(ROOT / "build" / "analysis" / "solve.json"))
    parser.add_argument("--out", default=str(ROOT / "build" / "analysis" / "crossing.json"))
    args = parser.parse_args(argv[1:])
    try:
        library = combined_library(args.library)
        cores = ptat.load(args.ptat)["tt_nom"]
        solution = solve.load(args.solve)
        laws = {law: current_law(cores[law]["current_a"]) for law in ptat.LAWS}
        table = crossings(library, args.ngspice, args.folder, laws)
    except (ModelError, OSError) as error:
        print(f"crossing: FAIL: {error}")
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(table, indent=1) + "\n")
    report(solution, table)
    try:
        check_standard(solution, table)
    except ModelError as error:
        print(f"crossing: FAIL: {error}")
        return 1
    return 0


def report(solution, table):
    print(f"W/L where dVREF/dT crosses zero at {ptat.T0_C:g} C, tt: equation (5) solved against ngspice")
    print("device    law    solved W/L  ngspice W/L  difference %  solved VREF V  ngspice VREF V")
    for name, entry in table.items():
        for law, found in entry.items():
            solved = solution[law]["devices"][name]
            print(f"{name:<9} {law:<5}  {solved['aspect']:10.4f}  {found['aspect']:11.4f}  "
                  f"{(solved['aspect'] / found['aspect'] - 1) * 100:12.1f}  {solved['vref_v']:13.4f}  "
                  f"{found['vref_v']:14.4f}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
