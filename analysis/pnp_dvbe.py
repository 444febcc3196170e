"""Emitter-base voltage difference of the PNP array by hand from the kit's Gummel-Poon card, checked in ngspice."""
import dataclasses
import math
import re
import sys
from pathlib import Path

from ngspice import BenchDeck, arguments, printed, simulate, typical
from spice import (BOLTZMANN, CHARGE, SWITCHES, ZERO_C, Expression, ModelError, Scope, combined_library,
                   kit_parameters, logical_lines, number, subcircuit, typical_cards)

ROOT = Path(__file__).resolve().parents[1]
CELL = "pnp_array"
LEAF = "pnp_05v5_unit"
BENCH = "pnp"
FIGURE = "dvbe_mv"
MODELS = "continuous/models_bjt.spice"
# ngspice puts its gmin, 1e-12 S unless an option changes it, across each junction.
GMIN = 1e-12

# The DC parameters of the card, and the temperature coefficients that it gives.
REQUIRED = ("level", "tref", "is", "bf", "nf", "vaf", "ikf", "nkf", "ise", "ne", "br", "nr", "var", "ikr",
            "isc", "nc", "rb", "rbm", "irb", "re", "rc", "xti", "xtb", "eg", "tnf1", "tnf2", "tikf1")
# Further coefficients, each (1 + c1 dt + c2 dt^2) on its parameter, zero unless the card gives them.
COEFFICIENTS = {"nf": "tnf", "nr": "tnr", "ne": "tne", "nc": "tnc", "vaf": "tvaf", "var": "tvar", "ikf": "tikf",
                "ikr": "tikr", "rb": "trb", "rbm": "trm", "irb": "tirb", "re": "tre", "rc": "trc"}
OPTIONAL = tuple(f"{prefix}{order}" for prefix in (*COEFFICIENTS.values(), "tbf", "tbr") for order in (1, 2))
# Parameters of charge, noise and the substrate, which the DC solution does not use.
UNUSED = ("subs", "cjc", "cje", "cjs", "fc", "mjc", "mje", "mjs", "vjc", "vje", "vjs", "xcjc", "ptf", "tf", "tr",
          "vtf", "xtf", "itf", "af", "kf", "tlevc", "iss", "ns")


@dataclasses.dataclass(frozen=True)
class Device:
    """A Gummel-Poon card at one temperature, in A, V and ohm."""
    thermal: float
    saturation: float
    beta_forward: float
    beta_reverse: float
    nf: float
    nr: float
    leakage_be: float
    ne: float
    leakage_bc: float
    nc: float
    early_forward: float
    early_reverse: float
    knee_forward: float
    knee_reverse: float
    nkf: float
    rb: float
    rbm: float
    irb: float
    re: float
    rc: float


@dataclasses.dataclass
class Side:
    emitter: float
    collector: float
    base: float
    veb: float


class Card:
    """The card of the kit's PNP as the combined continuous library writes it, at tt."""

    def __init__(self, library, device):
        library = Path(library)
        path = library / MODELS
        pins, parameters, elements, models = subcircuit(path, device)
        self.where = f"{path} ({device})"
        transistors = [line.split() for line in elements if line[:1].lower() == "q"]
        if len(transistors) != 1:
            raise ModelError(f"{self.where}: expected one BJT element, found {len(transistors)}")
        words = [word.lower() for word in transistors[0]]
        named = [i for i, word in enumerate(words) if word in models]
        if len(named) != 1 or words[1:4] != [pin.lower() for pin in pins[:3]] or named[0] != len(words) - 1:
            raise ModelError(f"{self.where}: expected 'Q c b e [s] model' on one of its models, "
                             f"found '{' '.join(transistors[0])}'")
        self.model = words[-1]
        kinds = [line.split()[2].lower() for line in logical_lines(path)
                 if re.match(rf"\.model\s+{re.escape(self.model)}\s", line, re.I) and len(line.split()) > 2]
        if kinds != ["pnp"]:
            raise ModelError(f"{path}: model {self.model} is not one PNP card")
        self.card = models[self.model]
        kit = kit_parameters(library)
        self.scope = Scope((self.where, parameters), ("switches", SWITCHES), ("kit parameters", kit))
        if missing := [name for name in REQUIRED if name not in self.card]:
            raise ModelError(f"{self.where}: the card has no {', '.join(missing)}")
        if others := sorted(set(self.card) - set(REQUIRED) - set(OPTIONAL) - set(UNUSED)):
            raise ModelError(f"{self.where}: the card has {', '.join(others)}, which the hand calculation leaves out")
        if self.value("level") != 1:
            raise ModelError(f"{self.where}: the card is not of level 1")
        if "iss" in self.card and self.value("iss") != 0:
            raise ModelError(f"{self.where}: the card has a substrate current, which the hand calculation leaves out")

    def value(self, name):
        if name not in self.card:
            return 0.0
        return Expression(self.card[name], f"{self.where} model {self.model} {name}").value(self.scope)

    def at(self, temp_c):
        """The card at a temperature, scaled from tref as ngspice scales its level 1 BJT.

        The ngspice User's Manual, section Analysis at Different Temperatures, gives the laws of IS and of the
        betas, and says that the betas' law also adjusts ISE and ISC. Its section BJT Models (NPN/PNP) lists the
        coefficients such as tnf1 and tnf2, of first and second order in the difference from tref. The manual does
        not say how ISE follows IS. We take the IS factor to the power 1/NE, over the betas' factor, as ngspice
        computes it, and the agreement with ngspice holds only with that law.
        """
        temp, nominal = temp_c + ZERO_C, self.value("tref") + ZERO_C
        delta = temp - nominal
        thermal = BOLTZMANN * temp / CHARGE
        values = {}
        for name in REQUIRED + OPTIONAL:
            values[name] = self.value(name)
            if not math.isfinite(values[name]):
                raise ModelError(f"{self.where}: {name} is not a finite number")
        for name, prefix in COEFFICIENTS.items():
            values[name] *= 1 + values[f"{prefix}1"] * delta + values[f"{prefix}2"] * delta ** 2
        exponent = (temp / nominal - 1) * values["eg"] / thermal + values["xti"] * math.log(temp / nominal)
        beta_factor = (temp / nominal) ** values["xtb"]
        betas = {}
        for name in ("bf", "br"):
            prefix = f"t{name}"
            if f"{prefix}1" in self.card or f"{prefix}2" in self.card:
                betas[name] = values[name] * (1 + values[f"{prefix}1"] * delta + values[f"{prefix}2"] * delta ** 2)
            else:
                betas[name] = values[name] * beta_factor
        # ngspice raises ISE and ISC with the card's NE and NC, not with their scaled values.
        leakage_be = values["ise"] * math.exp(exponent / self.value("ne")) / beta_factor
        leakage_bc = values["isc"] * math.exp(exponent / self.value("nc")) / beta_factor
        return Device(thermal, values["is"] * math.exp(exponent), betas["bf"], betas["br"], values["nf"],
                      values["nr"], leakage_be, values["ne"], leakage_bc, values["nc"], values["vaf"],
                      values["var"], values["ikf"], values["ikr"], values["nkf"], values["rb"], values["rbm"],
                      values["irb"], values["re"], values["rc"])


def inverse(value):
    return 1 / value if value else 0.0


def currents(device, vbe, vbc):
    """Collector and base currents of the intrinsic transistor, ngspice's Gummel-Poon equations in DC."""
    vt = device.thermal
    forward = device.saturation * math.expm1(vbe / (device.nf * vt))
    reverse = device.saturation * math.expm1(vbc / (device.nr * vt))
    leak_be = device.leakage_be * math.expm1(vbe / (device.ne * vt)) + GMIN * vbe
    leak_bc = device.leakage_bc * math.expm1(vbc / (device.nc * vt)) + GMIN * vbc
    base_width = 1 - vbc * inverse(device.early_forward) - vbe * inverse(device.early_reverse)
    if base_width <= 0:
        raise ModelError(f"the Early terms leave no base charge at VBE {vbe:g} V")
    q1 = 1 / base_width
    q2 = forward * inverse(device.knee_forward) + reverse * inverse(device.knee_reverse)
    charge = q1 * (1 + max(0.0, 1 + 4 * q2) ** device.nkf) / 2
    collector = (forward - reverse) / charge - reverse / device.beta_reverse - leak_bc
    base = forward / device.beta_forward + leak_be + reverse / device.beta_reverse + leak_bc
    return collector, base, charge


def base_resistance(device, base, charge):
    """ngspice's base resistance, falling from rb to rbm with the base current through irb."""
    if not device.irb:
        return device.rbm + (device.rb - device.rbm) / charge
    ratio = max(base / device.irb, 1e-9)
    z = (math.sqrt(1 + 144 / math.pi ** 2 * ratio) - 1) / (24 / math.pi ** 2 * math.sqrt(ratio))
    return device.rbm + 3 * (device.rb - device.rbm) * (math.tan(z) - z) / (z * math.tan(z) ** 2)


def solve(device, emitter):
    """One unit that carries the emitter current, with base and collector at 0 V, by bisection on the inner VEB."""

    def unit(vbe):
        vbc = 0.0
        for _ in range(100):
            collector, base, charge = currents(device, vbe, vbc)
            resistance = base_resistance(device, base, charge)
            # The collector current lifts the inner collector through rc, so the inner junction sees a little bias.
            new = collector * device.rc - base * resistance
            if abs(new - vbc) < 1e-15:
                break
            vbc = new
        else:
            raise ModelError(f"the collector bias does not settle at VBE {vbe:g} V")
        return collector, base, resistance

    # Bracket the ideal diode's voltage, since the collector bias runs away far above the operating point.
    ideal = device.nf * device.thermal * math.log(emitter / device.saturation + 1)
    low, high = ideal - 0.3, ideal + 0.1
    try:
        if not sum(unit(low)[:2]) < emitter < sum(unit(high)[:2]):
            raise ModelError(f"the card's emitter current at {emitter:g} A lies outside {low:.3f} to {high:.3f} V")
    except OverflowError:
        raise ModelError(f"the card's currents overflow near {ideal:.3f} V") from None
    while high - low > 1e-14:
        middle = (low + high) / 2
        if sum(unit(middle)[:2]) > emitter:
            high = middle
        else:
            low = middle
    collector, base, resistance = unit(low)
    veb = low + (collector + base) * device.re + base * resistance
    if not all(math.isfinite(value) for value in (collector, base, veb)):
        raise ModelError(f"the solution at {emitter:g} A is not finite")
    return Side(collector + base, collector, base, veb)


def difference(device, one, eight):
    return (solve(device, one).veb - solve(device, eight).veb) * 1e3


class Bench(BenchDeck):
    """The pnp bench deck and the array's schematic, as far as the hand calculation takes its conditions from them."""

    def __init__(self, root=ROOT):
        super().__init__(BENCH, root)
        path = self.path
        leaf_path = root / "leaf" / f"{LEAF}.spice"
        leaf_pins, _, leaf_elements, _ = subcircuit(leaf_path, LEAF)
        words = leaf_elements[0].split() if len(leaf_elements) == 1 else []
        if [pin.lower() for pin in leaf_pins] != ["c", "b", "e"] or len(words) != 5 \
                or [word.lower() for word in words[1:4]] != ["c", "b", "e"]:
            raise ModelError(f"{leaf_path}: expected pins C B E and one kit device on them in {LEAF}")
        self.device = words[4]
        cell_path = root / "cells" / f"{CELL}.spice"
        pins, _, elements, _ = subcircuit(cell_path, CELL)
        pins = [pin.lower() for pin in pins]
        if pins != ["c", "b", "e1", "e8"]:
            raise ModelError(f"{cell_path}: expected pins C B E1 E8 in {CELL}")
        units = {"e1": 0, "e8": 0}
        for line in elements:
            words = [word.lower() for word in line.split()]
            if len(words) != 5 or words[4] != LEAF or words[1:3] != ["c", "b"] or words[3] not in units:
                raise ModelError(f"{cell_path}: expected every unit as 'X C B E1|E8 {LEAF}', found '{line}'")
            units[words[3]] += 1
        if not all(units.values()):
            raise ModelError(f"{cell_path}: an emitter of {CELL} has no unit")
        self.units = units
        duts = self.instances(CELL)
        if len(duts) != 1 or len(duts[0]) != len(pins) + 2:
            raise ModelError(f"{path}: expected one instance of {CELL} on its four pins")
        nets = dict(zip(pins, (word.lower() for word in duts[0][1:-1])))
        if nets["c"] != "0" or nets["b"] != "0":
            raise ModelError(f"{path}: the hand calculation holds base and collector at 0 V, the bench does not")
        self.nets = {pin: nets[pin] for pin in units}
        self.currents = {}
        for pin, net in self.nets.items():
            sources = [line.split() for line in self.body if re.match(r"(?i)i\S*\s", line)]
            feeding = [words for words in sources if len(words) >= 4 and words[2].lower() == net]
            if len(feeding) != 1 or len(feeding[0]) != 4:
                raise ModelError(f"{path}: expected one plain current source into {net}, found {len(feeding)}")
            self.currents[pin] = number(feeding[0][3], path)
            if not self.currents[pin] > 0:
                raise ModelError(f"{path}: the source into {net} gives no current into the emitter")

    def schematic(self, library, corner):
        """The bench after the typical switches and files, the temperature, the supply and the cells."""
        prints = [f"let veb_{pin}_mv = 1000*v({net})" for pin, net in self.nets.items()]
        prints.append(f"print {' '.join(f'veb_{pin}_mv' for pin in self.nets)}")
        return self.deck(f"{BENCH} at {corner.name}, schematic", typical_cards(library), corner, LEAF, CELL, prints)


def main(argv):
    args = arguments(__doc__, "pnp_dvbe").parse_args(argv[1:])
    try:
        library = combined_library(args.library)
        corner, _ = typical()
        bench = Bench()
        card = Card(library, bench.device)
        device = card.at(corner.temp)
        one, eight = (bench.currents[pin] / bench.units[pin] for pin in ("e1", "e8"))
        ratio = bench.units["e8"] / bench.units["e1"]
        thermal = device.thermal * 1e3
        first = thermal * math.log(ratio)
        sides = {"e1": solve(device, one), "e8": solve(device, eight)}
        hand = (sides["e1"].veb - sides["e8"].veb) * 1e3
        no_base = difference(dataclasses.replace(device, beta_forward=math.inf, leakage_be=0.0), one, eight)
        no_var = difference(dataclasses.replace(device, early_reverse=0.0), one, eight)
        no_knee = difference(dataclasses.replace(device, knee_forward=0.0), one, eight)
        no_resistance = difference(dataclasses.replace(device, rb=0.0, rbm=0.0, re=0.0, rc=0.0), one, eight)
        text, log = simulate(args.ngspice, args.folder, BENCH, bench.schematic(library, corner))
        simulated = printed(text, FIGURE, log)
        simulated_sides = {pin: printed(text, f"veb_{pin}_mv", log) for pin in sides}
    except (ModelError, OSError) as error:
        print(f"pnp_dvbe: FAIL: {error}")
        return 1
    step = hand - device.nf * first
    rows = [
        ("phi_t_mv", thermal, f"kT/q at {corner.temp:g} C"),
        ("first_order_mv", first, f"phi_t ln {ratio:g}"),
        ("nf", device.nf, f"card nf at {corner.temp:g} C, from tref {card.value('tref'):g} C with tnf1 and tnf2"),
        ("nf_first_order_mv", device.nf * first, f"NF phi_t ln {ratio:g}"),
        ("is_a", device.saturation, f"card IS at {corner.temp:g} C"),
        ("bf", device.beta_forward, f"card BF at {corner.temp:g} C"),
        ("ise_a", device.leakage_be, f"card ISE at {corner.temp:g} C, NE {device.ne:g}"),
        ("ikf_ma", device.knee_forward * 1e3, f"card IKF at {corner.temp:g} C, NKF {device.nkf:g}"),
        ("var_v", device.early_reverse, "card VAR"),
    ]
    for pin, side in sides.items():
        about = "the one unit" if bench.units[pin] == 1 else f"each of the {bench.units[pin]} units"
        rows += [(f"{pin}_emitter_na", side.emitter * 1e9, f"{pin.upper()}, {about}"),
                 (f"{pin}_collector_na", side.collector * 1e9, f"{pin.upper()}, collector current"),
                 (f"{pin}_base_na", side.base * 1e9, f"{pin.upper()}, base current"),
                 (f"{pin}_veb_mv", side.veb * 1e3, f"{pin.upper()}, hand VEB"),
                 (f"{pin}_veb_ngspice_mv", simulated_sides[pin], f"{pin.upper()}, ngspice VEB")]
    rows += [
        ("dvbe_hand_mv", hand, "Gummel-Poon, VEB of E1 less VEB of E8"),
        ("step_mv", step, f"Gummel-Poon less NF phi_t ln {ratio:g}"),
        ("dvbe_no_base_mv", no_base, "Gummel-Poon with BF infinite and ISE zero"),
        ("step_base_mv", hand - no_base, "part of the step from the base current"),
        ("dvbe_no_var_mv", no_var, "Gummel-Poon with VAR infinite"),
        ("step_var_mv", hand - no_var, "part of the step from VAR"),
        ("dvbe_no_knee_mv", no_knee, "Gummel-Poon with IKF infinite"),
        ("step_knee_mv", hand - no_knee, "part of the step from IKF"),
        ("dvbe_no_resistance_mv", no_resistance, "Gummel-Poon with RE, RB, RBM and RC zero"),
        ("step_resistance_mv", hand - no_resistance, "part of the step from the resistances"),
        ("step_other_mv", step - 4 * hand + no_base + no_var + no_knee + no_resistance,
         "rest of the step, where the parts overlap"),
        ("dvbe_ngspice_mv", simulated, f"ngspice, {BENCH} bench on the schematic at {corner.name}"),
        ("hand_error_mv", hand - simulated, "Gummel-Poon against ngspice"),
        ("first_order_error_pct", 100 * (first - simulated) / simulated, f"phi_t ln {ratio:g} against ngspice"),
    ]
    for name, value, about in rows:
        print(f"{name} = {value:.7g}    {about}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
