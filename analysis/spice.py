"""Reading SPICE files and the kit's combined library: statements, parameters, subcircuits and expressions."""
import ast
import math
import os
import re
from pathlib import Path

# Physical constants in SI units
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_C = 273.15

LIBRARY_FILE = "sky130.lib.spice"
# The switches of the typical, mismatch-free run, as sign-off's header sets them.
SWITCHES = {"corner_factor": 1.0, "process_mc_factor": 1.0, "mismatch_factor": 1.0,
            "mc_mm_switch": 0.0, "mc_pr_switch": 0.0}
GLOBAL_FILE = "continuous/models_global.spice"
PARAMETER_FILES = ("continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
                   "continuous/parameters_cap_nom.spice")
MODEL_FILES = ("continuous/models_global.spice", "continuous/models_fet.spice", "continuous/models_bjt.spice",
               "continuous/models_diodes.spice", "continuous/models_resistors.spice",
               "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
               "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice")
PROCESSES = ("tt", "ss", "ff")
# The kit's resistor and capacitor files of each resistor corner, the capacitor at the same corner
RESISTOR_CORNERS = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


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


def number(text, where):
    """A SPICE number with its scale suffix, such as 1u or 2.5meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip(), re.I)
    if not match:
        raise ModelError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def section(path, name):
    """The .param values, included files and cards of one section of a model library, nested sections written out."""
    lines = logical_lines(path)
    start = [i for i, line in enumerate(lines) if re.fullmatch(rf"\.lib\s+{re.escape(name)}", line, re.I)]
    if len(start) != 1:
        raise ModelError(f"{path}: expected one section {name}, found {len(start)}")
    switches, files, cards = {}, [], []
    for line in lines[start[0] + 1:]:
        words = [word.strip("\"'") for word in line.split()]
        lower = line.lower()
        if re.fullmatch(rf"\.endl(\s+{re.escape(name)})?", line, re.I):
            return switches, files, cards
        if lower.startswith(".lib") and len(words) == 2:
            break
        if lower.startswith(".param"):
            switches.update(assignments(line[len(".param"):]))
            cards.append(line)
        elif lower.startswith(".include") and len(words) == 2:
            files.append(Path(path).parent / words[1])
            cards.append(f".include {files[-1]}")
        elif lower.startswith(".lib") and len(words) == 3:
            inner, more, written = section(Path(path).parent / words[1], words[2])
            switches.update(inner)
            files += more
            cards += written
        elif lower.startswith("."):
            raise ModelError(f"{path}: section {name} has a line that the analysis cannot follow: '{line}'")
    raise ModelError(f"{path}: section {name} has no .endl")


def top_parameters(lines):
    """The .param values of a file outside its subcircuits, as expression text."""
    values, depth = {}, 0
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            depth += 1
        elif lower.startswith(".ends"):
            depth -= 1
        elif depth == 0 and lower.startswith(".param"):
            values.update(assignments(line[len(".param"):]))
    return values


def kit_file(given, relative):
    """A file or folder of the kit: the one given, or the one at its place under PDK_ROOT."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk and not given:
        raise ModelError("PDK_ROOT is not set")
    return Path(given or f"{pdk}/{relative}")


def combined_library(given):
    """The kit's combined SPICE library: the one given, or the one under PDK_ROOT."""
    return kit_file(given, "sky130A/libs.tech/combined")


def kit_parameters(library):
    """The .param values of the kit's global and typical parameter files, as expression text."""
    values = {}
    for name in (GLOBAL_FILE,) + PARAMETER_FILES:
        values.update(file_parameters(Path(library) / name))
    return values


def typical_cards(library):
    """The switches and includes that give the typical, mismatch-free models, as deck lines."""
    return corner_cards(library, "tt", "nom")


def corner_cards(library, process, res):
    """The switches and includes of one pairing of process and resistor corner, as sign-off writes its header.

    The capacitor corner follows the resistor's, as in sign-off's corners, and no DC figure depends on it.
    """
    if process not in PROCESSES or res not in RESISTOR_CORNERS:
        raise ModelError(f"no corner {process} with res {res}: the process is one of {', '.join(PROCESSES)} "
                         f"and res one of {', '.join(RESISTOR_CORNERS)}")
    names = [name.replace("_tt", f"_{process}").replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{res}")
             for name in PARAMETER_FILES]
    names += [name.replace("tt", process).replace("res_typical__cap_typical", RESISTOR_CORNERS[res])
              for name in MODEL_FILES]
    files = [Path(library) / name for name in names]
    if missing := [str(path) for path in files if not path.is_file()]:
        raise ModelError(f"model files missing: {' '.join(missing)}")
    return [*(f".param {name}={value:g}" for name, value in SWITCHES.items()), *(f".include {path}" for path in files)]
