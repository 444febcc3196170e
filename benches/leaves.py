"""The netlist with Magic's extracted leaf cells in place of the leaf subcircuits."""
import re
from pathlib import Path

LEAVES = ("nfet_01v8_unit", "nfet_01v8_lvt_unit", "nfet_03v3_nvt_unit", "pfet_01v8_unit", "nfet_01v8_ztc_unit",
          "nfet_01v8_lvt_ztc_unit", "pnp_05v5_unit", "res_xhigh_po_unit", "cap_mim_m3_1_unit")
# make extracted-leaves writes them here with signoff extract.
EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted" / "leaf"
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)


class LeavesError(Exception):
    pass


def read(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise LeavesError(f"no {what} at {path}") from None
    except UnicodeDecodeError:
        raise LeavesError(f"the {what} at {path} is not text") from None


def blocks(text, where):
    """Each subcircuit of text by lower-case name, as (first line, last line, ports), and the lines."""
    lines, found, start = text.splitlines(), {}, None
    for number, line in enumerate(lines):
        if line.startswith("+") and start is not None and number == start + 1:
            raise LeavesError(f"{where}:{number + 1}: a .subckt line continued on the next; we read one line")
        if match := SUBCKT.match(line):
            if start is not None:
                raise LeavesError(f"{where}:{number + 1}: a .subckt inside another")
            start, name, ports = number, match[1].lower(), match[2].split()
        elif ENDS.match(line):
            if start is None:
                raise LeavesError(f"{where}:{number + 1}: .ends with no .subckt")
            if name in found:
                raise LeavesError(f"{where}: {name} is defined twice")
            found[name] = (start, number, [port.upper() for port in ports])
            start = None
    if start is not None:
        raise LeavesError(f"{where}: {name} has no .ends")
    return found, lines


def replaced(text, extracted, where="netlist"):
    """The netlist text with each leaf subcircuit's body taken from the folder extracted."""
    found, lines = blocks(text, where)
    swaps = []
    for leaf in LEAVES:
        if leaf not in found:
            raise LeavesError(f"{where} defines no {leaf}")
        path = Path(extracted) / f"{leaf}.spice"
        theirs, their_lines = blocks(read(path, f"extracted {leaf}, from make extracted-leaves,"), path)
        if list(theirs) != [leaf]:
            raise LeavesError(f"{path} defines {sorted(theirs) or 'no subcircuit'}, not {leaf} alone")
        first, last, ports = theirs[leaf]
        if ports != found[leaf][2]:
            raise LeavesError(f"{path} has ports {' '.join(ports)}, the netlist {' '.join(found[leaf][2])}")
        swaps.append((found[leaf][0], found[leaf][1], their_lines[first:last + 1]))
    for first, last, body in sorted(swaps, reverse=True):
        lines[first:last + 1] = body
    return "\n".join(lines) + "\n"


def prepare(folder, netlist, extracted=None):
    """Writes the netlist with extracted leaf cells into folder and returns its path."""
    text = replaced(read(netlist, "netlist"), extracted or EXTRACTED, netlist)
    path = Path(folder) / "leaves.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {netlist} with the leaf cells that Magic extracted, written by benches/leaves.py\n{text}")
    return path
