"""Pair offset and mirror ratio spread by hand from the kit's mismatch parameters, against the benches' samples."""
import ast
import concurrent.futures
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from ngspice import LIMITS, BenchDeck, arguments, printed, simulate, typical
from spice import (LIBRARY_FILE, Expression, ModelError, Scope, assignments, combined_library, logical_lines, read,
                   section, subcircuit, top_parameters)

ROOT = Path(__file__).resolve().parents[1]
RANDOM = ("agauss", "gauss")
# The one parameter whose spread the hand calculation models, a threshold shift in volts.
THRESHOLD = "delvto"
WORKERS = 4


@dataclass
class Case:
    """A bench, the test instance that it simulates, and the two devices whose mismatch sets its figure."""
    bench: str
    cell: str
    figure: str
    devices: tuple


PAIR = Case("pair", "pair_lvt", "offset_mv", ("DA", "DB"))
MIRROR = Case("mirror", "mirror_pfet", "ratio", ("D1", "D3"))


class Draw(Expression):
    """An expression whose random calls return their mean plus given multiples of their sigma, in call order."""

    def value_at(self, scope, deviations):
        self.deviations, self.calls = deviations, 0
        return self.value(scope)

    def _value(self, node, scope, voltages):
        if not (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in RANDOM):
            return super()._value(node, scope, voltages)
        if len(node.args) != 3 or node.keywords:
            raise ModelError(f"{self.where}: expected {node.func.id}(mean, variation, sigmas), "
                             f"found '{ast.unparse(node)}'")
        mean, variation, sigmas = (self._value(arg, scope, voltages) for arg in node.args)
        if sigmas <= 0:
            raise ModelError(f"{self.where}: '{ast.unparse(node)}' has no positive number of sigmas")
        # gauss gives its variation relative to the mean, agauss absolute.
        if node.func.id.lower() == "gauss":
            variation *= mean
        deviation = self.deviations[self.calls] if self.calls < len(self.deviations) else 0.0
        self.calls += 1
        return mean + deviation * variation / sigmas


def random_calls(text):
    return len(re.findall(rf"\b(?:{'|'.join(RANDOM)})\s*\(", text, re.I))


class Plain(Scope):
    """A scope that refuses a parameter with a random term of its own, which it would take at its mean."""

    def __call__(self, name):
        for where, layer in self.layers:
            if name in layer:
                if isinstance(layer[name], str) and random_calls(layer[name]):
                    raise ModelError(f"{where}: {name} carries a random term that the hand calculation leaves out")
                break
        return super().__call__(name)


class Kit:
    """The switches, parameters and device subcircuits of one section of the kit's library."""

    def __init__(self, library, name):
        path = Path(library) / LIBRARY_FILE
        self.where = f"{path} section {name}"
        self.switches, self.files, self.cards = section(path, name)
        if not self.files:
            raise ModelError(f"{self.where} includes no model file")
        self.parameters, self.texts = {}, {}
        for file in self.files:
            self.texts[file] = read(file)
            self.parameters.update(top_parameters(logical_lines(file)))

    def device(self, name):
        """Pins, parameters and elements of a device's subcircuit, from the one file that defines it."""
        pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\s", re.I | re.M)
        holders = [file for file, text in self.texts.items() if pattern.search(text)]
        if len(holders) != 1:
            raise ModelError(f"{self.where}: expected one file that defines {name}, found {len(holders)}")
        pins, parameters, elements, _ = subcircuit(holders[0], name)
        return holders[0], parameters, elements


class Device:
    """The threshold spread of one kit MOSFET, from the random terms of its subcircuit."""

    def __init__(self, kit, name):
        self.kit, self.name = kit, name
        path, self.parameters, elements = kit.device(name)
        self.where = f"{path} ({name})"
        mosfets = [line for line in elements if line[:1].lower() == "m"]
        words = mosfets[0].split(None, 6) if len(mosfets) == 1 else []
        if len(words) < 7:
            raise ModelError(f"{self.where}: expected one MOSFET element with parameters, found {len(mosfets)}")
        self.element = words[0].lower()
        instance = assignments(words[6])
        carriers = [key for key, text in (self.parameters | instance).items() if random_calls(text)]
        if others := [key for key in carriers if key != THRESHOLD or key not in instance]:
            raise ModelError(f"{self.where}: {', '.join(others)} carries a random term, and the hand calculation "
                             f"models the threshold shift {THRESHOLD} alone")
        if THRESHOLD not in carriers:
            raise ModelError(f"{self.where}: {THRESHOLD} has no random term, so the models give no mismatch")
        self.threshold = instance[THRESHOLD]

    def sigma(self, size):
        """Standard deviation of the threshold shift of one device of this size (w, l in um), in volts."""
        expression = Draw(self.threshold, f"{self.where} {THRESHOLD}")
        terms = []
        for call in range(random_calls(self.threshold)):
            high, middle, low = (expression.value_at(self.scope(size), [0.0] * call + [z]) for z in (1.0, 0.0, -1.0))
            if abs(high - 2 * middle + low) > 1e-9 * abs(high - low):
                raise ModelError(f"{self.where}: {THRESHOLD} does not vary linearly with its random term")
            terms.append((high - low) / 2)
        sigma = math.sqrt(sum(term ** 2 for term in terms))
        if not sigma > 0:
            raise ModelError(f"{self.kit.where}: {THRESHOLD} of {self.name} has no spread; is the mismatch switch off?")
        return sigma

    def scope(self, size):
        instance = {key: float(value) for key, value in size.items()}
        return Plain(("instance", instance), (self.where, self.parameters), (self.kit.where, self.kit.switches),
                     ("kit parameters", self.kit.parameters))


@dataclass
class Leaf:
    """A MOS leaf cell, with the kit device that it holds and that device's instance name and size."""
    name: str
    device: str
    instance: str
    size: dict


def leaf(name, root=ROOT):
    path = root / "leaf" / f"{name}.spice"
    pins, _, elements, _ = subcircuit(path, name)
    words = elements[0].split() if len(elements) == 1 else []
    if len(words) < 6 or [pin.lower() for pin in pins] != ["d", "g", "s", "b"]:
        raise ModelError(f"{path}: expected pins D G S B and one kit device in {name}")
    size = {key: float(value) for key, value in assignments(" ".join(words[6:])).items()}
    if not {"w", "l"} <= set(size):
        raise ModelError(f"{path}: the device of {name} has no w and l")
    return Leaf(name, words[5], words[0].lower(), size)


def units(case, root=ROOT):
    """The leaf of a test instance, and for each device of the case the instance names of its units."""
    path = root / "cells" / f"{case.cell}.spice"
    _, _, elements, _ = subcircuit(path, case.cell)
    kinds = {line.split()[-1] for line in elements}
    if len(kinds) != 1:
        raise ModelError(f"{path}: expected one leaf in {case.cell}, found {' '.join(sorted(kinds)) or 'none'}")
    drains = {device: [line.split()[0].lower() for line in elements if line.split()[1].lower() == device.lower()]
              for device in case.devices}
    if missing := [device for device, names in drains.items() if not names]:
        raise ModelError(f"{path}: no unit of {case.cell} has its drain on {' '.join(missing)}")
    return leaf(kinds.pop(), root), drains


class Bench(BenchDeck):
    """A bench of a case, with the units of its test instance."""

    def __init__(self, case, root=ROOT):
        super().__init__(case.bench, root)
        self.case = case
        duts = [words[0].lower() for words in self.instances(case.cell)]
        if len(duts) != 1:
            raise ModelError(f"{self.path}: expected one instance of {case.cell}, found {len(duts)}")
        self.dut = duts[0]
        self.leaf, self.units = units(case, root)

    def sample(self, cards, corner, seed, prints=()):
        return self.deck(f"{self.case.bench} at {corner.name}, seed {seed}", cards, corner, self.leaf.name,
                         self.case.cell, prints, seed)


def gm_over_id(bench, element, cards, corner, folder, ngspice):
    """gm/Id of each device of the case at the bench's own operating point, typical models without mismatch."""
    names = {(device, unit): f"{device}_{unit}".lower() for device, units_ in bench.units.items() for unit in units_}
    prints = []
    for (device, unit), name in names.items():
        probe = f"@m.{bench.dut}.{unit}.{bench.leaf.instance}.{element}"
        prints += [f"let gm_{name} = {probe}[gm]", f"let id_{name} = abs({probe}[id])", f"print gm_{name} id_{name}"]
    text, log = simulate(ngspice, folder, f"{bench.case.bench}_op", bench.sample(cards, corner, 1, prints))
    ratios = {}
    for device, units_ in bench.units.items():
        values = []
        for unit in units_:
            gm, current = (printed(text, f"{kind}_{names[device, unit]}", log) for kind in ("gm", "id"))
            if not (gm > 0 and current > 0):
                raise ModelError(f"unit {unit} of {device} has gm {gm:g} S and id {current:g} A, see {log}")
            values.append(gm / current)
        ratios[device] = sum(values) / len(values)
    return ratios


def samples(bench, cards, corner, count, folder, ngspice):
    """The bench's figure in each mismatch sample, drawn with sign-off's seeds 1 to count, one run each."""

    def one(seed):
        deck = bench.sample(cards, corner, seed)
        text, log = simulate(ngspice, Path(folder) / f"{bench.case.bench}_{seed}", "sample", deck)
        return printed(text, bench.case.figure, log)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return numpy.array(list(pool.map(one, range(1, count + 1))))


def rows(case, kit, nominal, corner, count, folder, ngspice):
    """The hand figures of one case and those of its samples, as (name, value, about)."""
    bench = Bench(case)
    device = Device(kit, bench.leaf.device)
    unit = device.sigma(bench.leaf.size)
    size = bench.leaf.size
    counts = [len(bench.units[name]) for name in case.devices]
    difference = unit * math.sqrt(sum(1 / number for number in counts))
    ratios = gm_over_id(bench, device.element, nominal, corner, folder, ngspice)
    values = samples(bench, kit.cards, corner, count, folder, ngspice)
    mean, spread = float(numpy.mean(values)), float(numpy.std(values, ddof=1))
    name = case.bench
    found = [(f"{name}_a_vt_mv_um", unit * math.sqrt(size["w"] * size["l"]) * 1e3,
              f"{device.name}, sigma of {THRESHOLD} times sqrt(w l)"),
             (f"{name}_unit_sigma_mv", unit * 1e3, f"one {bench.leaf.name}, w {size['w']:g} l {size['l']:g}")]
    found += [(f"{name}_units_{device.lower()}", number, f"units of {device}")
              for device, number in zip(case.devices, counts)]
    found.append((f"{name}_difference_sigma_mv", difference * 1e3,
                  f"threshold difference, {' against '.join(case.devices)}"))
    found += [(f"{name}_gm_id_{device.lower()}", ratios[device], f"gm/Id of {device} in 1/V, {corner.name} op")
              for device in case.devices]
    if case is PAIR:
        hand, simulated = difference * 1e3, spread
        found += [("pair_offset_sigma_hand_mv", hand, "hand, sigma of offset_mv"),
                  ("pair_offset_mean_mv", mean, f"ngspice, mean of {count} samples"),
                  ("pair_offset_sigma_mv", simulated, f"ngspice, sigma of {count} samples")]
    else:
        hand, simulated = ratios[case.devices[1]] * difference, spread / abs(mean)
        found += [("mirror_sigma_hand", hand, f"hand, sigma/mean of ratio, {case.devices[1]}'s gm/Id times difference"),
                  ("mirror_ratio_mean", mean, f"ngspice, mean of {count} samples"),
                  ("mirror_sigma", simulated, f"ngspice, sigma/mean of {count} samples")]
    return found + [(f"{name}_simulated_over_hand", simulated / hand, f"{count} samples against the hand figure")]


def main(argv):
    parser = arguments(__doc__, "mismatch")
    parser.add_argument("--samples", type=int, help="samples of each bench (default: its row's)")
    args = parser.parse_args(argv[1:])
    found = []
    try:
        library = combined_library(args.library)
        corner, counts = typical()
        kit = Kit(library, f"{corner.process}_mm")
        nominal = section(library / LIBRARY_FILE, corner.process)[2]
        for case in (PAIR, MIRROR):
            count = args.samples or counts.get(case.bench)
            if not count or count < 2:
                raise ModelError(f"no row of {LIMITS} draws samples of {case.bench}, and --samples is not given")
            found += rows(case, kit, nominal, corner, count, args.folder, args.ngspice)
    except (ModelError, OSError) as error:
        print(f"mismatch: FAIL: {error}")
        return 1
    for name, value, about in found:
        print(f"{name} = {value:.6g}    {about}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
