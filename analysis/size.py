"""Sizes of the three ZTC devices from the solution, in whole units, held over both laws and nine pairings."""
import concurrent.futures
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy

import fit as fitting
import ptat
import solve
import ztc
from ngspice import arguments, printed, simulate
from spice import ModelError, combined_library, corner_cards, read

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "analysis" / "sizing.json"
GRID_UM = 0.005
STEP_ASPECT = 0.005
FINE_STEPS = 6
MARGIN = 0.05
LIMIT_PPM = 250.0
# The stretch rows tc_lvt and tc_nvt
STRETCH_PPM = 400.0
AGREEMENT_MV = 20.0
# Branches of the architecture's current budget, in units of the core current: core 2, outputs 1.5, op-amp 0.5,
# start-up and cascode bias 0.25.
BUDGET_SHARE = 4.25
SUPPLY_LIMIT_UA = 10.0
# Native chains: up to three in parallel and 48 units in all, W/L from 0.05 to 0.4, which holds the optimum of
# either law
CHAINS_PARALLEL = (1, 2, 3)
CHAIN_UNITS = 48
CHAIN_ASPECT = (0.05, 0.4)
# The ztc_width fault: whole units of the standard-VT leaf in parallel, the least count that misses the limit under
# both laws at every locked corner by this much
FAULT_MARGIN_PPM = 100.0
FAULT_UNITS = (2, 3, 4, 5, 6)
WORKERS = 2
LEAVES = {"svt": "nfet_01v8_ztc_unit", "lvt": "nfet_01v8_lvt_ztc_unit", "nvt": "nfet_03v3_nvt_unit"}


def candidates(solution):
    """Every device that the search simulates: widths on the grid between the two laws' solutions, and chains."""
    devices = []
    for device in ztc.DEVICES:
        if device.kind == "nvt":
            continue
        aspects = [solution[law]["devices"][device.name]["aspect"] for law in ptat.LAWS]
        low, high = min(aspects) * (1 - MARGIN), max(aspects) * (1 + MARGIN)
        steps = range(math.floor(low / STEP_ASPECT), math.ceil(high / STEP_ASPECT) + 1)
        widths = sorted({round(step * STEP_ASPECT * device.length / GRID_UM) * GRID_UM for step in steps})
        devices += [dataclasses.replace(device, name=f"{device.kind}_l{device.length:g}_w{width:.3f}",
                                        width=round(width, 3)) for width in widths]
    unit = next(device for device in ztc.DEVICES if device.kind == "nvt")
    for parallel in CHAINS_PARALLEL:
        for series in range(1, CHAIN_UNITS // parallel + 1):
            chain = dataclasses.replace(unit, name=f"nvt_n{series}_p{parallel}", series=series, parallel=parallel)
            if CHAIN_ASPECT[0] <= chain.aspect <= CHAIN_ASPECT[1]:
                devices.append(chain)
    return devices


def deck(cards, devices, currents, pairing):
    """Each device diode-connected on its own copy of the output current of each law."""
    lines = [f"* ZTC devices on the PTAT output current at {pairing[0]}, res {pairing[1]}", *cards]
    for index, device in enumerate(devices):
        for law in ptat.LAWS:
            node = f"d{index}_{law}"
            lines.append(f"B{node} 0 {node} I = {ptat.pwl(currents[law])}")
            lines += device.lines(node)
    lines += [".control", "set num_threads=1", "option reltol=1e-5",
              f"dc {ptat.TEMPERATURE_SWEEP}",
              "wrdata outputs.txt " + " ".join(f"v(d{index}_{law})" for index in range(len(devices))
                                                for law in ptat.LAWS), ".endc", ".end", ""]
    return "\n".join(lines)


def effective_tc(values):
    """TC_eff by equation (10) of the ZTC paper: the spread over the range, over VREF at T0 and the range, in ppm/K."""
    values = numpy.asarray(values)
    reference = numpy.interp(ptat.T0_C, ptat.TEMPS_C, values)
    return float((values.max() - values.min()) / (reference * (ptat.TEMPS_C[-1] - ptat.TEMPS_C[0])) * 1e6)


def evaluate(library, ngspice, folder, devices, laws, pairing):
    """TC_eff and VREF at T0 of every device under both laws at one pairing."""
    key = f"{pairing[0]}_{pairing[1]}"
    currents = {law: [solve.OUTPUT_SHARE * value for value in laws[key][law]["current_a"]] for law in ptat.LAWS}
    run = Path(folder) / "runs" / key
    _, log = simulate(ngspice, run, "outputs", deck(corner_cards(library, *pairing), devices, currents, pairing))
    values = ptat.columns(run / "outputs.txt", 2 * len(devices))
    result = {}
    for index, device in enumerate(devices):
        for offset, law in enumerate(ptat.LAWS):
            column = values[2 * index + offset]
            if not numpy.all((column > 0) & (column < 1.8)):
                raise ModelError(f"{run}: {device.name} under the {law} law leaves 0 to 1.8 V, see {log}")
            result[(device.name, law)] = (effective_tc(column), float(numpy.interp(ptat.T0_C, ptat.TEMPS_C, column)))
    return result


def evaluate_all(library, ngspice, folder, devices, laws):
    """The figures of evaluate at every pairing, two runs at a time."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {pairing: pool.submit(evaluate, library, ngspice, folder, devices, laws, pairing)
                for pairing in ptat.PAIRINGS}
        return {pairing: job.result() for pairing, job in jobs.items()}


def worst(table, name, law, pairings):
    """The largest TC_eff of a device over some pairings, with the pairing that gave it."""
    return max((table[pairing][(name, law)][0], f"{pairing[0]}, res {pairing[1]}") for pairing in pairings)


def figures(table, name):
    """The worst TC_eff of a device under each law, at the locked corners and at all nine pairings."""
    return {f"{law}_{where}": worst(table, name, law, pairings) for where, pairings in
            (("locked", ptat.LOCKED), ("nine", ptat.PAIRINGS)) for law in ptat.LAWS}


def choose_least(table, devices, keys, rule, limit=LIMIT_PPM):
    """The size with the least worst TC_eff over the figures named by keys, then the least gate area.

    The rule says so when even that size misses the limit."""
    best = min(devices, key=lambda device: (max(figures(table, device.name)[key][0] for key in keys),
                                            device.width * device.length * device.series * device.parallel))
    numbers = figures(table, best.name)
    if (worst_case := max(numbers[key][0] for key in keys)) > limit:
        rule += f", not held ({worst_case:.0f} ppm/K against {limit:g})"
    return best, numbers, rule


def choose_standard(table, devices):
    """The standard-VT size by the plan's rule: both laws at all nine pairings if any size holds them, else the flat
    law at the locked corners with the card law at all nine."""
    both = ("flat_nine", "card_nine")
    holding = [device for device in devices
               if max(figures(table, device.name)[key][0] for key in both) <= LIMIT_PPM]
    if holding:
        return choose_least(table, holding, both, "both laws at all nine pairings")
    return choose_least(table, devices, ("flat_locked", "card_nine"),
                        "flat law at the locked corners and card law at all nine pairings")


RULES = {
    "svt": choose_standard,
    "lvt": lambda table, devices: choose_least(table, devices, ("flat_nine", "card_nine"),
                                               "least worst case over both laws at all nine pairings", STRETCH_PPM),
    # No chain holds both laws: the flat law wants W/L near 0.11, the card law more than 0.2.
    "nvt": lambda table, devices: choose_least(table, devices, ("flat_locked",),
                                               "least worst case under the flat law at the locked corners",
                                               STRETCH_PPM),
}


def finer(device, count=FINE_STEPS):
    """Widths on the 5 nm grid around a device of the coarse search, half a coarse step either side."""
    if device.kind == "nvt":
        return []
    reach = STEP_ASPECT * device.length / 2
    widths = {round(device.width + step * GRID_UM, 3) for step in range(-count, count + 1)
              if abs(step * GRID_UM) <= reach + 1e-9}
    return [dataclasses.replace(device, name=f"{device.kind}_l{device.length:g}_w{width:.3f}", width=width)
            for width in sorted(widths) if width != device.width]


def agreement(predicted_v, simulated_v, limit_mv=AGREEMENT_MV):
    """Whether a predicted VREF lies within the limit of the simulated one, and the difference in mV."""
    for value in (predicted_v, simulated_v):
        if not isinstance(value, float) or not math.isfinite(value):
            raise ModelError(f"VREF {value!r} is not a finite number")
    difference = (predicted_v - simulated_v) * 1e3
    return abs(difference) <= limit_mv, difference


def simulate_vref(library, ngspice, folder, device, current_a, temp_c=ptat.T0_C):
    """VG of the sized device, diode-connected, at one current at tt: the schematic side of the agreement."""
    text = "\n".join([f"* {device.name} at {current_a * 1e6:.4f} uA, {temp_c:g} C, tt",
                      *corner_cards(library, "tt", "nom"), f".temp {temp_c:g}",
                      f"Ibias 0 top {current_a:.9e}", *device.lines("top"),
                      ".control", "set num_threads=1", "option reltol=1e-6", "op", "print v(top)", ".endc", ".end", ""])
    output, log = simulate(ngspice, Path(folder) / "runs" / f"vref_{device.name}", "vref", text)
    return printed(output, "v(top)", log)


def supply(laws):
    """The budget's supply current at 125 C, largest over the nine pairings, under each law, in uA."""
    return {law: max((BUDGET_SHARE * ptat.at(laws[f"{p}_{r}"][law]["current_a"], 125) * 1e6, f"{p}, res {r}")
                     for p, r in ptat.PAIRINGS) for law in ptat.LAWS}


def solved_for(solution, device):
    """The W/L that equation (8) gives under each law for the swept device nearest to a built one."""
    swept = min((candidate for candidate in ztc.DEVICES if candidate.kind == device.kind),
                key=lambda candidate: (abs(candidate.length - device.length), abs(candidate.series - device.series)))
    return {law: solution[law]["devices"][swept.name]["aspect"] for law in ptat.LAWS}


def check_agreement(outputs):
    """Fails, naming each output, when a predicted VREF is not within the agreement limit of simulation."""
    misses = [f"{kind} {entry['vref_predicted_v']:.4f} V against {entry['vref_simulated_v']:.4f} V"
              for kind, entry in outputs.items() if not entry["vref_agrees"]]
    if misses:
        raise ModelError(f"equation (4) misses the simulated VREF by more than {AGREEMENT_MV:g} mV: "
                         + ", ".join(misses))


def inside(table, devices, law, key):
    """Fails when the size with the least worst TC_eff under a law lies at an end of the W/L searched."""
    best = min(devices, key=lambda device: figures(table, device.name)[key][0])
    aspects = sorted(device.aspect for device in devices)
    if best.aspect in (aspects[0], aspects[-1]):
        raise ModelError(f"{best.name}, W/L {best.aspect:.4f}, is the best under the {law} law at the end of the "
                         f"search from W/L {aspects[0]:.4f} to {aspects[-1]:.4f}")
    return best


def fault_margin(table, name):
    """The least TC_eff of a device less the limit, over the locked corners under both laws, and where."""
    return min((table[pairing][(name, law)][0] - LIMIT_PPM, f"{law} law, {pairing[0]}, res {pairing[1]}")
               for pairing in ptat.LOCKED for law in ptat.LAWS)


def choose_fault(table, faults, margin=FAULT_MARGIN_PPM):
    """The fault device of the fewest units that misses the limit everywhere on the locked corners by the margin."""
    for fault in sorted(faults, key=lambda device: device.parallel):
        if fault_margin(table, fault.name)[0] > margin:
            return fault
    raise ModelError(f"no standard-VT fault up to {max(fault.parallel for fault in faults)} units misses "
                     f"{LIMIT_PPM:g} ppm/K under both laws at the locked corners by {margin:g} ppm/K")


def fault_width(table, fault):
    least, where = fault_margin(table, fault.name)
    return {"unit_width_um": fault.width, "unit_length_um": fault.length, "units": fault.parallel,
            "width_um": round(fault.width * fault.parallel, 3), "aspect": fault.aspect,
            "least_tc_ppm": {"value": least + LIMIT_PPM, "at": where},
            "tc_ppm": {f"{law}_{pairing[0]}_{pairing[1]}": table[pairing][(fault.name, law)][0]
                       for pairing in ptat.LOCKED for law in ptat.LAWS}}


def main(argv):
    parser = arguments(__doc__, "analysis/size")
    parser.add_argument("--solve", default=str(ROOT / "build" / "analysis" / "solve.json"))
    parser.add_argument("--ptat", default=str(ROOT / "build" / "analysis" / "ptat.json"))
    parser.add_argument("--out", default=str(SIZING))
    args = parser.parse_args(argv[1:])
    try:
        library = combined_library(args.library)
        solution = solve.load(args.solve)
        laws = ptat.load(args.ptat)
        devices = candidates(solution)
        table = evaluate_all(library, args.ngspice, args.folder, devices, laws)
        # A finer search around the best of each length, on the 5 nm grid
        best = [RULES[device.kind](table, [other for other in devices if other.kind == device.kind
                                            and other.length == device.length])[0]
                for device in ztc.DEVICES if device.kind != "nvt"]
        searched = {device.name for device in devices}
        fine = [device for entry in best for device in finer(entry) if device.name not in searched]
        for pairing, result in evaluate_all(library, args.ngspice, Path(args.folder) / "fine", fine, laws).items():
            table[pairing].update(result)
        devices += fine
        chosen = {kind: RULES[kind](table, [device for device in devices if device.kind == kind])
                  for kind in ("svt", "lvt", "nvt")}
        natives = [device for device in devices if device.kind == "nvt"]
        native_best = {law: inside(table, natives, law, f"{law}_locked") for law in ptat.LAWS}
        standard = chosen["svt"][0]
        faults = [dataclasses.replace(standard, name=f"svt_fault_{units}", parallel=units) for units in FAULT_UNITS]
        for pairing, result in evaluate_all(library, args.ngspice, Path(args.folder) / "fault", faults, laws).items():
            table[pairing].update(result)
        fault = choose_fault(table, faults)
        output_a = laws["tt_nom"]["flat"]["current_a"]
        current_t0 = solve.OUTPUT_SHARE * ptat.at(output_a, ptat.T0_C)
        outputs = {}
        for kind, (device, numbers, rule) in chosen.items():
            built = dataclasses.replace(device, name=f"{kind}_built")
            data, weak = ztc.sweeps(library, args.ngspice, args.folder, built)
            gate, density = ztc.ztc_point(data)
            result = fitting.fit(data, fitting.slope_factor(weak))
            level = current_t0 / (result.isq_a * built.aspect)
            predicted = float(result.gate(current_t0, ptat.T0_C, built.aspect))
            simulated = simulate_vref(library, args.ngspice, args.folder, built, current_t0)
            holds, difference = agreement(predicted, simulated)
            outputs[kind] = {
                "leaf": LEAVES[kind], "model": built.model, "unit_width_um": built.width,
                "unit_length_um": built.length, "series": built.series, "parallel": built.parallel,
                "aspect": built.aspect, "rule": rule, "ztc_gate_v": gate, "ztc_density_ua_per_square": density * 1e6,
                "fit": dataclasses.asdict(result), "inversion_level": level,
                "solved_aspect": solved_for(solution, built),
                "current_ua": current_t0 * 1e6, "vref_predicted_v": predicted, "vref_simulated_v": simulated,
                "vref_difference_mv": difference, "vref_agrees": holds,
                "tc_ppm": {key: {"value": value, "at": where} for key, (value, where) in numbers.items()},
                "vref_tt_v": {law: table[("tt", "nom")][(device.name, law)][1] for law in ptat.LAWS}}
        check_agreement(outputs)
        supplies = supply(laws)
        sizing = {"about": "Generated by analysis/size.py (make analysis); do not edit by hand.",
                  "temperatures_c": [ptat.TEMPS_C[0], ptat.TEMPS_C[-1]], "output_current_ua": current_t0 * 1e6,
                  "outputs": outputs,
                  "native_search": {
                      "aspect_range": [min(device.aspect for device in natives),
                                       max(device.aspect for device in natives)],
                      "best_locked": {law: {"series": device.series, "parallel": device.parallel,
                                            "aspect": device.aspect,
                                            "tc_ppm": figures(table, device.name)[f"{law}_locked"][0]}
                                      for law, device in native_best.items()}},
                  "fault_ztc_width": fault_width(table, fault),
                  "supply_125c_ua": {law: {"value": value, "at": where} for law, (value, where) in supplies.items()}}
    except (ModelError, OSError) as error:
        print(f"size: FAIL: {error}")
        return 1
    Path(args.out).write_text(json.dumps(sizing, indent=1) + "\n")
    report(sizing, table, chosen)
    return 0


def report(sizing, table, chosen):
    print(f"Output current {sizing['output_current_ua']:.4f} uA at {ptat.T0_C:g} C, tt, flat law")
    print("output  size                                   W/L      rule")
    for kind, entry in sizing["outputs"].items():
        print(f"{kind:<6}  {entry['leaf']} W {entry['unit_width_um']:g} L {entry['unit_length_um']:g}, "
              f"{entry['series']} in series, {entry['parallel']} in parallel  {entry['aspect']:.4f}   {entry['rule']}")
    print("\nTC_eff in ppm/K, worst case and where")
    print("output  flat, locked          card, locked          flat, nine            card, nine")
    for kind, entry in sizing["outputs"].items():
        cells = [f"{entry['tc_ppm'][key]['value']:5.0f} ({entry['tc_ppm'][key]['at']})"
                 for key in ("flat_locked", "card_locked", "flat_nine", "card_nine")]
        print(f"{kind:<6}  " + "  ".join(f"{cell:<20}" for cell in cells))
    print("\nTC_eff of each chosen size at every pairing, flat / card, ppm/K")
    for pairing in ptat.PAIRINGS:
        row = "  ".join(f"{kind} {table[pairing][(device.name, 'flat')][0]:4.0f} / "
                        f"{table[pairing][(device.name, 'card')][0]:4.0f}"
                        for kind, (device, _, _) in chosen.items())
        print(f"{pairing[0]}, res {pairing[1]:<5} {row}")
    print("\nVREF at 27 C, tt: equation (4) on the fit of the sized device against ngspice at the same current")
    print("output  i_f      predicted V  simulated V  difference mV  within 20 mV")
    for kind, entry in sizing["outputs"].items():
        print(f"{kind:<6}  {entry['inversion_level']:7.3f}  {entry['vref_predicted_v']:.4f}       "
              f"{entry['vref_simulated_v']:.4f}       {entry['vref_difference_mv']:7.2f}        "
              f"{'yes' if entry['vref_agrees'] else 'no'}")
    search = sizing["native_search"]
    print(f"\nNative chains searched from W/L {search['aspect_range'][0]:.4f} to {search['aspect_range'][1]:.4f}; "
          "the least worst TC_eff at the locked corners under each law:")
    for law, entry in search["best_locked"].items():
        print(f"  {law} law: {entry['series']} in series, {entry['parallel']} in parallel, W/L {entry['aspect']:.4f}, "
              f"{entry['tc_ppm']:.0f} ppm/K")
    fault = sizing["fault_ztc_width"]
    print(f"\nFault ztc_width: {fault['units']} standard-VT units of W {fault['unit_width_um']:g} L "
          f"{fault['unit_length_um']:g} in parallel give at least {fault['least_tc_ppm']['value']:.0f} ppm/K "
          f"({fault['least_tc_ppm']['at']}), against the limit {LIMIT_PPM:g} and the margin {FAULT_MARGIN_PPM:g}")
    print("  " + ", ".join(f"{key} {value:.0f}" for key, value in fault["tc_ppm"].items()))
    print("Supply current at 125 C by the budget (4.25 times the core current):")
    for law, entry in sizing["supply_125c_ua"].items():
        print(f"  {law} law: {entry['value']:.2f} uA at {entry['at']} (limit {SUPPLY_LIMIT_UA:g} uA)")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
