"""Running ngspice decks as sign-off runs them: one thread, its own folder and a fixed seed for each run."""
import argparse
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from spice import ModelError, read

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Unable to open input file|no such command|^Undefined parameter|could not find", re.M)


def arguments(description, name, tech=False):
    """The command line that every analysis shares: the kit's library, the run folder and ngspice.

    With tech, it also takes Magic's tech file of the kit.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--library", help="the kit's combined SPICE library (default: under PDK_ROOT)")
    if tech:
        parser.add_argument("--tech", help="Magic's tech file (default: under PDK_ROOT)")
    parser.add_argument("--folder", default=str(ROOT / "build" / name), help="ngspice run folder")
    parser.add_argument("--ngspice", default="ngspice")
    return parser


@dataclass
class Corner:
    """One of sign-off's corners: its name, process, supply in V and temperature in C."""
    name: str
    process: str
    vdd: float
    temp: float


def typical(path=LIMITS):
    """The typical corner, at which sign-off draws its samples, and the samples of each bench's row."""
    try:
        limits = tomllib.loads(read(path))
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    found = [entry for entry in limits.get("corner", []) if entry.get("process") == "tt"
             and entry.get("res", "typ") == "typ" and entry.get("cap", "typ") == "typ"]
    if not found or not {"name", "vdd", "temp"} <= set(found[0]):
        raise ModelError(f"{path}: no typical corner with a name, vdd and temp")
    samples = {str(row.get("figure", "")).split(".")[0]: int(row["samples"])
               for row in limits.get("spec", []) if row.get("samples")}
    return Corner(found[0]["name"], "tt", float(found[0]["vdd"]), float(found[0]["temp"])), samples


def deck(title, cards, temp, cells, body, prints=(), vdd=None, seed=1, where="the deck"):
    """A deck as sign-off writes it: the model cards, seed, temperature, supply and cells, then the body.

    The body must hold one control block, and prints go at its end. where names the body in an error.
    """
    end = [i for i, line in enumerate(body) if line.strip().lower() == ".endc"]
    if len(end) != 1:
        raise ModelError(f"{where}: expected one .endc")
    lines = [f"* {title}", *cards, f".option seed={seed}", f".temp {temp:g}"]
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    lines += [f".include {cell}" for cell in cells]
    return "\n".join(lines + body[:end[0]] + list(prints) + body[end[0]:] + [".end", ""])


def deck_body(path):
    """The lines of a bench deck after its title and before .end, which must hold no models or cells of its own."""
    lines = read(path).splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    if own := [line for line in body if re.match(r"\s*\.(include|lib|subckt|temp|option)\b", line, re.I)]:
        raise ModelError(f"{path}: the analysis runs the deck as it stands, so it cannot hold '{own[0]}'")
    return body


class BenchDeck:
    """A bench deck as sign-off runs it, after the models, seed, temperature, supply and cells."""

    def __init__(self, name, root=ROOT):
        self.root = root
        self.path = root / "benches" / f"{name}.sp"
        self.body = deck_body(self.path)

    def instances(self, cell):
        """The words of each line of the body that places the cell."""
        return [line.split() for line in self.body if re.fullmatch(rf"(?i)x\S*\s.*\s{re.escape(cell)}\s*", line)]

    def deck(self, title, cards, corner, leaf, cell, prints=(), seed=1):
        """The deck on a leaf and a test instance after the cards of a library section.

        ngspice reads a .lib section many times slower than the same files included, so the cards are written out.
        """
        cells = [self.root / "leaf" / f"{leaf}.spice", self.root / "cells" / f"{cell}.spice"]
        return deck(title, cards, corner.temp, cells, self.body, prints, corner.vdd, seed, self.path)


def simulate(ngspice, folder, name, text):
    """One ngspice run of a deck in its own folder, with sign-off's start-up file. Returns its output and its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"ngspice did not run: {error}") from None
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"ngspice exited {done.returncode}, see {log}")
    if errors := [match.group(0).strip() for match in ERROR.finditer(done.stdout + done.stderr)]:
        raise ModelError(f"ngspice reported '{errors[0]}', see {log}")
    return done.stdout, log


def printed_word(text, name, log):
    """What ngspice printed after 'name =', which it must have printed once."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise ModelError(f"ngspice printed {len(found)} values of {name}, see {log}")
    return found[0]


def printed(text, name, log):
    """The finite number that ngspice printed after 'name ='."""
    word = printed_word(text, name, log)
    try:
        value = float(word)
    except ValueError:
        raise ModelError(f"ngspice printed {name} = {word}, not a number, see {log}") from None
    if not math.isfinite(value):
        raise ModelError(f"ngspice printed {name} = {word}, not a finite number, see {log}")
    return value
