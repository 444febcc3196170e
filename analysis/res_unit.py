"""Length of the res_xhigh_po_1p41 unit by hand from the kit's model, checked in ngspice."""
import argparse
import ast
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL = "res_xhigh_po_unit"
DEVICE = "sky130_fd_pr__res_xhigh_po"
WRAPPER = "sky130_fd_pr__res_xhigh_po_1p41"
GRID_UM = 0.005
CURRENT_A = 1e-6
TEMP_C = 27.0
RATIO = 8
UNITS = 4
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_C = 273.15

# The switches of the typical, mismatch-free run, as sign-off's header sets them.
SWITCHES = {"corner_factor": 1.0, "process_mc_factor": 1.0, "mismatch_factor": 1.0,
            "mc_mm_switch": 0.0, "mc_pr_switch": 0.0}
PARAMETER_FILES = ("continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
                   "continuous/parameters_cap_nom.spice")
MODEL_FILES = ("continuous/models_global.spice", "continuous/models_fet.spice", "continuous/models_bjt.spice",
               "continuous/models_diodes.spice", "continuous/models_resistors.spice",
               "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
               "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice")


class ModelError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ModelError(f"cannot read {path}: not a text file") from None


def logical_lines(path):
    """The statements of a SPICE file, continuations joined and comments dropped."""
    text = read(path)
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|^;|\s\$\s", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ModelError(f"{path}: continuation before any statement")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def assignments(text):
    """name = value pairs of a .param or .model tail, values as expression text."""
    marks = list(re.finditer(r"(?:^|(?<=\s))(\w+)\s*=\s*", text))
    pairs = {}
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        value = text[mark.end():end].strip()
        if not value:
            raise ModelError(f"no value for {mark.group(1)} in '{text.strip()}'")
        pairs[mark.group(1).lower()] = value
    return pairs


def file_parameters(path):
    """The .param values of a file, as expression text."""
    values = {}
    for line in logical_lines(path):
        if line.lower().startswith(".param"):
            values.update(assignments(line[len(".param"):]))
    return values


def subcircuit(path, name):
    """Header parameters, .param lines, elements and models of one subcircuit."""
    lines = logical_lines(path)
    start = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    if len(start) != 1:
        raise ModelError(f"{path}: expected one subcircuit {name}, found {len(start)}")
    body = []
    for line in lines[start[0] + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            break
        body.append(line)
    else:
        raise ModelError(f"{path}: subcircuit {name} has no .ends")
    header = lines[start[0]].split(None, 2)[2]
    first = re.search(r"\w+\s*=", header)
    pins = header[:first.start() if first else None].split()
    parameters = assignments(header[first.start():]) if first else {}
    elements, models = [], {}
    for line in body:
        lower = line.lower()
        if lower.startswith(".param"):
            parameters.update(assignments(line[len(".param"):]))
        elif lower.startswith(".model"):
            words = line.split(None, 3)
            if len(words) < 4:
                raise ModelError(f"{path}: unreadable model line '{line}'")
            models[words[1].lower()] = assignments(words[3])
        else:
            elements.append(line)
    return pins, parameters, elements, models


class Expression:
    """A SPICE expression over named values, evaluated without Python's eval."""

    FUNCTIONS = {"sqrt": math.sqrt, "log": math.log, "exp": math.exp, "tanh": math.tanh, "abs": abs,
                 "min": min, "max": max, "gauss": lambda mean, *_: mean, "agauss": lambda mean, *_: mean}
    OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
                 ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}

    def __init__(self, text, where):
        self.where = where
        source = text.strip().replace("{", "(").replace("}", ")").strip("'")
        try:
            self.tree = ast.parse(source, mode="eval").body
        except SyntaxError:
            raise ModelError(f"{where}: cannot read the expression '{text.strip()}'") from None

    def value(self, scope, voltages=None):
        try:
            return self._value(self.tree, scope, voltages or {})
        except (ZeroDivisionError, ValueError, OverflowError) as error:
            raise ModelError(f"{self.where}: {error}") from None

    def _value(self, node, scope, voltages):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return scope(node.id.lower())
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            sign = -1.0 if isinstance(node.op, ast.USub) else 1.0
            return sign * self._value(node.operand, scope, voltages)
        if isinstance(node, ast.BinOp) and type(node.op) in self.OPERATORS:
            return self.OPERATORS[type(node.op)](self._value(node.left, scope, voltages),
                                                 self._value(node.right, scope, voltages))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            name = node.func.id.lower()
            if name == "v":
                nodes = tuple(arg.id.lower() for arg in node.args if isinstance(arg, ast.Name))
                if len(nodes) != 2 or nodes not in voltages:
                    raise ModelError(f"{self.where}: no bias given for {ast.unparse(node)}")
                return voltages[nodes]
            if name in self.FUNCTIONS:
                return self.FUNCTIONS[name](*(self._value(arg, scope, voltages) for arg in node.args))
        raise ModelError(f"{self.where}: cannot evaluate '{ast.unparse(node)}'")


class Scope:
    """Named values looked up through layers of expression text, innermost first."""

    def __init__(self, *layers):
        self.layers = layers
        self.cache = {}
        self.open = set()

    def __call__(self, name):
        if name in self.cache:
            return self.cache[name]
        if name in self.open:
            raise ModelError(f"parameter {name} depends on itself")
        for where, layer in self.layers:
            if name in layer:
                self.open.add(name)
                value = layer[name] if isinstance(layer[name], float) else Expression(layer[name], where).value(self)
                self.open.discard(name)
                self.cache[name] = value
                return value
        raise ModelError(f"parameter {name} is not defined in the model files")


class Model:
    """sky130_fd_pr__res_xhigh_po as the kit's combined continuous library writes it, at tt."""

    def __init__(self, library):
        library = Path(library)
        resistors = library / "continuous/models_resistors.spice"
        pins, self.parameters, elements, models = subcircuit(resistors, DEVICE)
        if [p.lower() for p in pins] != ["r0", "r1", "sub"]:
            raise ModelError(f"{resistors}: {DEVICE} pins are {' '.join(pins)}, not r0 r1 sub")
        self.where = f"{resistors} ({DEVICE})"
        self.globals = {}
        for name in ("continuous/models_global.spice",) + PARAMETER_FILES:
            self.globals.update(file_parameters(library / name))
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
    drawn = round((exact - offset) / GRID_UM) * GRID_UM
    return exact, round(drawn, 6), round(drawn + offset, 6)


def leaf_length(root=ROOT):
    """The l of the unit's subcircuit and the drawn body length and width of its layout, in um."""
    spice = root / "leaf" / f"{CELL}.spice"
    text = read(spice)
    match = re.search(rf"^X\w*\s+\w+\s+\w+\s+\w+\s+{WRAPPER}\s+l=([0-9.]+)\s*$", text, re.M | re.I)
    if not match:
        raise ModelError(f"{spice}: no {WRAPPER} instance with l=")
    layout = root / "leaf" / f"{CELL}.mag"
    lines = read(layout).splitlines()
    layer, bodies = None, []
    for line in lines:
        words = line.split()
        if words[:1] == ["<<"]:
            layer = words[1]
        elif layer == "xpolyres" and words[:1] == ["rect"]:
            bodies.append([int(w) for w in words[1:5]])
    if len(bodies) != 1:
        raise ModelError(f"{layout}: expected one xpolyres rectangle, found {len(bodies)}")
    x1, y1, x2, y2 = bodies[0]
    return float(match.group(1)), (y2 - y1) * GRID_UM, (x2 - x1) * GRID_UM


DECK = """* {cell}: one unit and four in series at 1 uA, tt, {temp:g} C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
{includes}
.include {subcircuit}
.temp {temp:g}
Ione 0 one {current:g}
Xone one 0 0 {cell}
Ifour 0 n0 {current:g}
Xfour1 n0 n1 0 {cell}
Xfour2 n1 n2 0 {cell}
Xfour3 n2 n3 0 {cell}
Xfour4 n3 0 0 {cell}
.control
set num_threads=1
op
let r_one_ohm = v(one)/{current:g}
let r_four_ohm = v(n0)/{current:g}
print r_one_ohm r_four_ohm
.endc
.end
"""

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Unable to open input file|no such command|^Undefined parameter|could not find", re.M)


def simulate(library, folder, ngspice):
    """One unit and four in series in ngspice, in ohm."""
    library = Path(library)
    files = [library / name for name in PARAMETER_FILES + MODEL_FILES]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ModelError(f"model files missing: {' '.join(missing)}")
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.format(cell=CELL, temp=TEMP_C, current=CURRENT_A,
                       includes="\n".join(f".include {path}" for path in files),
                       subcircuit=ROOT / "leaf" / f"{CELL}.spice")
    (folder / "res_unit.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        run = subprocess.run([ngspice, "-b", "res_unit.sp"], cwd=folder, env=environment,
                             capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"ngspice did not run: {error}") from None
    log = run.stdout + run.stderr
    (folder / "res_unit.log").write_text(log)
    if run.returncode != 0:
        raise ModelError(f"ngspice exited {run.returncode}, see {folder / 'res_unit.log'}")
    errors = [m.group(0).strip() for m in ERROR.finditer(log)]
    if errors:
        raise ModelError(f"ngspice reported '{errors[0]}', see {folder / 'res_unit.log'}")
    values = {}
    for name in ("r_one_ohm", "r_four_ohm"):
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", run.stdout, re.M)
        if len(found) != 1:
            raise ModelError(f"ngspice printed {len(found)} values of {name}, see {folder / 'res_unit.log'}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ModelError(f"ngspice printed {name} = {found[0]}, not a number") from None
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise ModelError(f"ngspice printed {name} = {found[0]}, not a positive resistance")
    return values["r_one_ohm"], values["r_four_ohm"]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--library", help="the kit's combined SPICE library (default: under PDK_ROOT)")
    parser.add_argument("--tech", help="Magic's tech file (default: under PDK_ROOT)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "res_unit"), help="ngspice run folder")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv[1:])
    try:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk and not (args.library and args.tech):
            raise ModelError("PDK_ROOT is not set")
        args.library = args.library or f"{pdk}/sky130A/libs.tech/combined"
        args.tech = args.tech or f"{pdk}/sky130A/libs.tech/magic/sky130A.tech"
        model = Model(args.library)
        offset = head_offset(args.tech)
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
        one, four = simulate(args.library, Path(args.folder), args.ngspice)
    except (ModelError, OSError) as error:
        print(f"res_unit: FAIL: {error}")
        return 1
    rows = [
        ("phi_t_mv", thermal * 1e3, f"kT/q at {TEMP_C:g} C"),
        ("target_four_kohm", target / 1e3, f"phi_t ln {RATIO} / {CURRENT_A * 1e6:g} uA"),
        ("l_exact_um", exact, "model l that meets the target exactly"),
        ("l_um", length, f"model l, drawn body plus {offset:g}"),
        ("drawn_um", drawn, f"drawn body, on the {GRID_UM:g} um grid, w {model.width:g}"),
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
