"""Length of the res_xhigh_po_1p41 unit by hand from the kit's model, checked in ngspice."""
import math
import re
import sys
from pathlib import Path

from layout_files import GRID_UM, read_mag
from ngspice import arguments, deck, printed_word, simulate
from spice import (BOLTZMANN, CHARGE, SWITCHES, ZERO_C, Expression, ModelError, Scope, assignments, combined_library,
                   kit_file, kit_parameters, read, subcircuit, typical_cards)

ROOT = Path(__file__).resolve().parents[1]

CELL = "res_xhigh_po_unit"
DEVICE = "sky130_fd_pr__res_xhigh_po"
WRAPPER = "sky130_fd_pr__res_xhigh_po_1p41"
STEP_UM = float(GRID_UM)
CURRENT_A = 1e-6
TEMP_C = 27.0
RATIO = 8
UNITS = 4


class Model:
    """sky130_fd_pr__res_xhigh_po as the kit's combined continuous library writes it, at tt."""

    def __init__(self, library):
        library = Path(library)
        resistors = library / "continuous/models_resistors.spice"
        pins, self.parameters, elements, models = subcircuit(resistors, DEVICE)
        if [p.lower() for p in pins] != ["r0", "r1", "sub"]:
            raise ModelError(f"{resistors}: {DEVICE} pins are {' '.join(pins)}, not r0 r1 sub")
        self.where = f"{resistors} ({DEVICE})"
        self.globals = kit_parameters(library)
        self.heads, self.body = [], None
        for line in elements:
            match = re.fullmatch(r"(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+r\s*=\s*(.+)", line, re.I)
            if not match:
                continue
            _, plus, minus, model, value = match.groups()
            if model.lower() == "reshead":
                self.heads.append((plus.lower(), minus.lower(), value))
            elif model.lower() == "resbody":
                self.body = (plus.lower(), minus.lower(), value)
        if sorted((p, m) for p, m, _ in self.heads) != [("r0", "t1"), ("t2", "r1")] or not self.body \
                or self.body[:2] != ("t1", "t2"):
            raise ModelError(f"{self.where}: expected heads r0-t1 and t2-r1 on reshead and a body t1-t2 on resbody")
        self.models = models
        for model in ("reshead", "resbody"):
            if model not in models or not {"tc1", "tc2", "tnom"} <= set(models[model]):
                raise ModelError(f"{self.where}: model {model} lacks tc1, tc2 or tnom")
        self.width = wrapper_width(library / "rescap/sky130_fd_pr__model__res.model.spice")

    def scope(self, length):
        instance = {"w": float(self.width), "l": float(length), "mult": 1.0}
        return Scope(("instance", instance), (self.where, self.parameters), ("switches", SWITCHES),
                     ("kit parameters", self.globals))

    def temperature_factor(self, model, scope):
        tc1, tc2, tnom = (Expression(self.models[model][key], f"{self.where} model {model}").value(scope)
                          for key in ("tc1", "tc2", "tnom"))
        delta = TEMP_C - tnom
        return 1 + tc1 * delta + tc2 * delta ** 2

    def parts(self, length, current=CURRENT_A, body_tc=True):
        """Head and body resistance at TEMP_C, in ohm, with sub and r1 at 0 V and the current through r0.

        ngspice turns a resistor whose value holds v() into a behavioural source and drops its model's
        tc1 and tc2, so body_tc=False gives the body as ngspice simulates it.
        """
        scope = self.scope(length)
        heads = [Expression(value, self.where).value(scope) * self.temperature_factor("reshead", scope)
                 for _, _, value in self.heads]
        body_expression = Expression(self.body[2], self.where)
        body_factor = self.temperature_factor("resbody", scope) if body_tc else 1.0
        body = 0.0
        for _ in range(20):
            bias = {("t1", "t2"): current * body, ("sub", "r1"): 0.0}
            new = body_expression.value(scope, bias) * body_factor
            if abs(new - body) <= 1e-9 * new:
                break
            body = new
        return heads, new

    def resistance(self, length):
        heads, body = self.parts(length)
        return sum(heads) + body


def wrapper_width(path):
    _, _, elements, _ = subcircuit(path, WRAPPER)
    for line in elements:
        words = line.split()
        if len(words) > 4 and words[4].lower() == DEVICE:
            width = assignments(" ".join(words[5:])).get("w")
            try:
                return float(width)
            except (TypeError, ValueError):
                break
    raise ModelError(f"{path}: {WRAPPER} does not call {DEVICE} with a fixed w")


def head_offset(tech):
    """What Magic adds to the drawn body length to give l, from the tech file's extract line."""
    text = read(tech)
    match = re.search(rf"device\s+rsubcircuit\s+{WRAPPER}\s+uhrpoly\s*\\?\s*\n?[^\n]*?l=l\+([0-9.]+)", text)
    if not match:
        raise ModelError(f"{tech}: no extract line for {WRAPPER} with l=l+OFFSET")
    return float(match.group(1))


def solve_length(model, target, offset):
    """Model l whose drawn body lies on the grid and gives the target, by secant steps on the model."""
    lengths = [5.0, 10.0]
    values = [model.resistance(lengths[0]) - target, model.resistance(lengths[1]) - target]
    for _ in range(30):
        slope = (values[1] - values[0]) / (lengths[1] - lengths[0])
        if slope <= 0:
            raise ModelError("the model's resistance does not grow with length")
        lengths, values = [lengths[1], lengths[1] - values[1] / slope], [values[1], None]
        values[1] = model.resistance(lengths[1]) - target
        if abs(values[1]) < 1e-9 * target:
            break
    exact = lengths[1]
    drawn = round((exact - offset) / STEP_UM) * STEP_UM
    return exact, round(drawn, 6), round(drawn + offset, 6)


def leaf_length(root=ROOT):
    """The l of the unit's subcircuit and the drawn body length and width of its layout, in um."""
    spice = root / "leaf" / f"{CELL}.spice"
    text = read(spice)
    match = re.search(rf"^X\w*\s+\w+\s+\w+\s+\w+\s+{WRAPPER}\s+l=([0-9.]+)\s*$", text, re.M | re.I)
    if not match:
        raise ModelError(f"{spice}: no {WRAPPER} instance with l=")
    layout = root / "leaf" / f"{CELL}.mag"
    _, shapes, _ = read_mag(layout, ModelError)
    bodies = shapes.get("xpolyres", [])
    if len(bodies) != 1:
        raise ModelError(f"{layout}: expected one xpolyres rectangle, found {len(bodies)}")
    x1, y1, x2, y2 = bodies[0]
    return float(match.group(1)), (y2 - y1) * STEP_UM, (x2 - x1) * STEP_UM


BODY = """Ione 0 one {current:g}
Xone one 0 0 {cell}
Ifour 0 n0 {current:g}
Xfour1 n0 n1 0 {cell}
Xfour2 n1 n2 0 {cell}
Xfour3 n2 n3 0 {cell}
Xfour4 n3 0 0 {cell}
.control
op
let r_one_ohm = v(one)/{current:g}
let r_four_ohm = v(n0)/{current:g}
print r_one_ohm r_four_ohm
.endc
"""


def simulate_units(library, folder, ngspice):
    """One unit and four in series in ngspice, in ohm."""
    body = BODY.format(cell=CELL, current=CURRENT_A).splitlines()
    text = deck(f"{CELL}: one unit and four in series at 1 uA, tt, {TEMP_C:g} C", typical_cards(library), TEMP_C,
                [ROOT / "leaf" / f"{CELL}.spice"], body)
    output, log = simulate(ngspice, folder, "res_unit", text)
    values = {}
    for name in ("r_one_ohm", "r_four_ohm"):
        word = printed_word(output, name, log)
        try:
            values[name] = float(word)
        except ValueError:
            raise ModelError(f"ngspice printed {name} = {word}, not a number") from None
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise ModelError(f"ngspice printed {name} = {word}, not a positive resistance")
    return values["r_one_ohm"], values["r_four_ohm"]


def main(argv):
    args = arguments(__doc__, "res_unit", tech=True).parse_args(argv[1:])
    try:
        library = combined_library(args.library)
        tech = kit_file(args.tech, "sky130A/libs.tech/magic/sky130A.tech")
        model = Model(library)
        offset = head_offset(tech)
        thermal = BOLTZMANN * (TEMP_C + ZERO_C) / CHARGE
        target = thermal * math.log(RATIO) / CURRENT_A
        exact, drawn, length = solve_length(model, target / UNITS, offset)
        leaf_l, leaf_drawn, leaf_width = leaf_length()
        if abs(leaf_l - length) > 1e-6 or abs(leaf_drawn - drawn) > 1e-6 or abs(leaf_width - model.width) > 1e-6:
            raise ModelError(f"the leaf has l {leaf_l:g}, body {leaf_drawn:g} x {leaf_width:g} um; "
                             f"the model asks for l {length:g}, body {drawn:g} x {model.width:g} um")
        heads, body = model.parts(length)
        hand = sum(heads) + body
        heads_flat, body_flat = model.parts(length, body_tc=False)
        as_ngspice = sum(heads_flat) + body_flat
        one, four = simulate_units(library, args.folder, args.ngspice)
    except (ModelError, OSError) as error:
        print(f"res_unit: FAIL: {error}")
        return 1
    rows = [
        ("phi_t_mv", thermal * 1e3, f"kT/q at {TEMP_C:g} C"),
        ("target_four_kohm", target / 1e3, f"phi_t ln {RATIO} / {CURRENT_A * 1e6:g} uA"),
        ("l_exact_um", exact, "model l that meets the target exactly"),
        ("l_um", length, f"model l, drawn body plus {offset:g}"),
        ("drawn_um", drawn, f"drawn body, on the {STEP_UM:g} um grid, w {model.width:g}"),
        ("head_ohm", heads[0], "one head, model rhead"),
        ("body_kohm", body / 1e3, "model rbody"),
        ("hand_one_kohm", hand / 1e3, "hand, one unit"),
        ("ngspice_one_kohm", one / 1e3, "ngspice, one unit"),
        ("hand_four_kohm", UNITS * hand / 1e3, f"hand, {UNITS} in series"),
        ("ngspice_four_kohm", four / 1e3, f"ngspice, {UNITS} in series"),
        ("hand_no_body_tc_kohm", as_ngspice / 1e3, "hand, one unit, body tc left out as ngspice does"),
        ("hand_error_pct", 100 * (hand - one) / one, "hand against ngspice, one unit"),
        ("hand_no_body_tc_error_pct", 100 * (as_ngspice - one) / one, "hand without body tc against ngspice"),
        ("hand_four_error_pct", 100 * (UNITS * hand - target) / target, "hand four units against the target"),
        ("ngspice_four_error_pct", 100 * (four - target) / target, "ngspice four units against the target"),
    ]
    for name, value, about in rows:
        print(f"{name} = {value:.6g}    {about}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
