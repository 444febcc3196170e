"""The netlist under the model card's resistor law: each res_xhigh_po body as a plain resistor with the card's tc."""
import itertools
import re
from pathlib import Path

KIT = "sky130_fd_pr__res_xhigh_po"
CARD = "card_res_xhigh_po"
# The kit's body element and its law; the card bench keeps the value at zero bias and drops the voltage terms.
BODY = re.compile(r"^(rbody\s+\S+\s+\S+\s+(\w+)\s+r\s*=\s*)\{\s*(rbody)\s*\*.*$", re.I)
FAMILY = re.compile(rf"^{KIT}(_\w+)?$", re.I)


class CardError(Exception):
    pass


def statements(text, where):
    """SPICE statements as [text, raw lines]: continuations joined and comments dropped from the text.

    The raw lines keep the comments that follow a statement, so that a copied subcircuit reads as the kit's.
    """
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        bare = re.split(r"(?:^|\s)[;$]", raw)[0].rstrip()
        if raw.startswith("+"):
            if not found:
                raise CardError(f"{where}:{number}: a continuation with no line to continue")
            found[-1][0] += " " + bare[1:].strip()
            found[-1][1].append(raw)
        elif not raw.strip() or raw.lstrip().startswith("*"):
            if found:
                found[-1][1].append(raw)
        else:
            found.append([bare, [raw]])
    return found


def read(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise CardError(f"no {what} at {path}") from None
    except UnicodeDecodeError:
        raise CardError(f"the {what} at {path} is not text") from None


def included(path, found=None):
    """The statements of the file and of every file it includes, by path in order, each file once."""
    found = {} if found is None else found
    path = Path(path).resolve()
    if path in found:
        return found
    found[path] = statements(read(path, "model file"), path)
    for text, _ in found[path]:
        match = re.match(r"\s*\.include\s+[\"']?([^\"'\s]+)", text, re.I)
        if match:
            included(path.parent / match[1], found)
    return found


def kit_subckts(header):
    """The kit's res_xhigh_po subcircuits reached from the sign-off header, by name, as statements."""
    found = {}
    for path, found_here in included(header).items():
        for index, (text, _) in enumerate(found_here):
            words = text.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and FAMILY.match(words[1]):
                end = next((k for k in range(index, len(found_here)) if found_here[k][0].lower().startswith(".ends")),
                           None)
                if end is None:
                    raise CardError(f"{path}: {words[1]} has no .ends")
                if words[1].lower() in found:
                    raise CardError(f"{path}: {words[1]} is defined a second time")
                found[words[1].lower()] = found_here[index:end + 1]
    if KIT not in found:
        raise CardError(f"the header {header} reaches no subcircuit {KIT}")
    return found


def card_body(subckt):
    """The base subcircuit with its behavioural body replaced by a plain resistor of the body's model."""
    bodies = [(index, match) for index, (text, _) in enumerate(subckt) if (match := BODY.match(text))]
    if len(bodies) != 1:
        raise CardError(f"{KIT} has {len(bodies)} body lines of the form 'rbody ... r = {{rbody*...}}', not one")
    index, match = bodies[0]
    model = match[2].lower()
    cards = [text for text, _ in subckt if re.match(rf"\s*\.model\s+{model}\s+r\b", text, re.I)]
    if len(cards) != 1 or not all(re.search(rf"\b{key}\s*=", cards[0], re.I) for key in ("tc1", "tc2", "tnom")):
        raise CardError(f"{KIT} has no single .model {model} r with tc1, tc2 and tnom")
    line = f"{match[1]}{{{match[3]}}}"
    return subckt[:index] + [[line, [line]]] + subckt[index + 1:]


def rename(line, names):
    """The line with each of the kit's subcircuit names replaced by its card-law copy's."""
    for name in names:
        line = re.sub(rf"\b{name}\b", CARD + name[len(KIT):], line, flags=re.I)
    return line


def card_models(header):
    """The card-law copies of the kit's res_xhigh_po subcircuits, renamed, as SPICE text."""
    subckts = kit_subckts(header)
    text = []
    for name, subckt in subckts.items():
        if name == KIT:
            subckt = card_body(subckt)
        subckt = subckt[:-1] + [[subckt[-1][0], subckt[-1][1][:1]]]
        text += [rename(raw, subckts) for _, raws in subckt for raw in raws] + [""]
    return "\n".join(text)


def card_netlist(text, where="netlist"):
    """The netlist with each res_xhigh_po instance calling the card-law copy; fails on none or a garbled line."""
    lines, depth, count = [], 0, 0
    for line, _ in statements(text, where):
        words = line.split()
        first = words[0].lower() if words else ""
        if first in (".include", ".lib"):
            raise CardError(f"{where} includes other files; the card bench needs the whole netlist in one")
        if first == ".subckt":
            if len(words) < 2 or depth:
                raise CardError(f"{where}: a garbled or nested .subckt: {line}")
            if FAMILY.match(words[1]):
                raise CardError(f"{where} defines its own {words[1]}")
            depth += 1
        elif first.startswith(".ends"):
            if not depth:
                raise CardError(f"{where}: .ends with no .subckt")
            depth -= 1
        elif first.startswith("x"):
            words = re.sub(r"\s*=\s*", "=", line).split()
            positional = list(itertools.takewhile(lambda word: "=" not in word, words))
            if len(positional) < 2 or any("=" not in word or word.startswith("=") for word in words[len(positional):]):
                raise CardError(f"{where}: a garbled instance: {line}")
            if FAMILY.match(positional[-1]):
                if len(positional) != 5:
                    raise CardError(f"{where}: {words[0]} has {len(positional) - 2} terminals, not r0 r1 sub")
                words[len(positional) - 1] = CARD + positional[-1][len(KIT):]
                line, count = " ".join(words), count + 1
        lines.append(line)
    if depth:
        raise CardError(f"{where}: a .subckt has no .ends")
    if not count:
        raise CardError(f"{where} holds no {KIT} instance")
    return "\n".join(lines) + "\n", count


def prepare(folder, header, netlist):
    """Writes the card-law netlist into folder and returns its path and the number of resistors replaced."""
    text, count = card_netlist(read(netlist, "netlist"), netlist)
    path = Path(folder) / "card.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {netlist} under the model card's resistor law, written by benches/card.py\n"
                    f"{card_models(header)}\n{text}")
    return path, count
