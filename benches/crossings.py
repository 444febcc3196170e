"""The corner-crossing study: op, temp and card at the pairings of process and resistor corner, outside CI."""
import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/crossings.toml"
BENCHES = ("op", "temp", "card")
FIGURES = {"op": ("idd_ua",), "temp": ("tc_svt_ppm", "tc_lvt_ppm", "tc_nvt_ppm", "idd125_ua"),
           "card": ("tc_svt_ppm", "tc_lvt_ppm", "tc_nvt_ppm", "idd125_ua")}
OP_TEMPS_C = ("-40", "27", "125")
# Process and resistor corner of each pairing; the locked three as the specification pairs them
CROSSINGS = {"tt_res_low": ("tt", "low"), "tt_res_high": ("tt", "high"), "ss_res_low": ("ss", "low"),
             "ss_res_nom": ("ss", "nom"), "ff_res_nom": ("ff", "nom"), "ff_res_high": ("ff", "high")}
LOCKED = {"tt": ("tt", "nom"), "ss": ("ss", "high"), "ff": ("ff", "low")}
SHEET_SHARE = {"low": 0.85, "nom": 1.0, "high": 1.15}
# How far a resistor unit may sit from the share of nominal that its corner names
SHEET_TOLERANCE = 0.02
PARTS = ("benches", "cells", "leaf", "signoff")
LEAF = "leaf/nfet_01v8_ztc_unit.spice"
BEGIN = ".. Begin of the table that benches/crossings.py writes (make crossings)."
END = ".. End of the table that benches/crossings.py writes."
LINE = re.compile(r"^(\w+) (\w+)(?: temp=(\S+))?: (.*)$")
PAIR = re.compile(r"^(\w+)=(-?[\d.]+(?:e[-+]?\d+)?)$")


class StudyError(Exception):
    pass


def rows(root=ROOT):
    """The specification rows that op, temp and card print, as (name, bench, figure, max, stretch)."""
    found = []
    for path in ("signoff/ztcref.limits.toml", "signoff/ztcref.toml"):
        try:
            table = tomllib.loads((root / path).read_text())
        except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
            raise StudyError(f"{path}: {error}") from None
        for spec in table.get("spec", []):
            bench, _, figure = spec.get("figure", "").partition(".")
            if bench in BENCHES:
                if "max" not in spec or "min" in spec:
                    raise StudyError(f"row {spec['name']} has no lone max, which this study judges")
                found.append((spec["name"], bench, figure, float(spec["max"]), bool(spec.get("stretch"))))
    if not found:
        raise StudyError("no row of the specification reads op, temp or card")
    return found


def parse(text, bench, pairings):
    """The figures that signoff sim printed for one bench, by pairing, each a list over the bench's temperatures."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(f"{bench} "):
            continue
        match = LINE.match(line)
        if not match or match[1] != bench or match[2] not in pairings:
            raise StudyError(f"an unread line of {bench}: {line}")
        figures = found.setdefault(match[2], {})
        for item in match[4].split(", "):
            pair = PAIR.match(item.strip())
            if not pair:
                raise StudyError(f"an unread figure of {bench}: {item}")
            figures.setdefault(pair[1], []).append(float(pair[2]))
    counts = len(OP_TEMPS_C) if bench == "op" else 1
    for pairing in pairings:
        figures = found.get(pairing, {})
        for name in FIGURES[bench]:
            if len(figures.get(name, [])) != counts:
                raise StudyError(f"{bench} at {pairing} printed {len(figures.get(name, []))} values of {name}, "
                                 f"not {counts}")
    return found


def judge(results, specification):
    """Each row's worst value and its pairing, and whether it misses, as (row, value, pairing, limit, stretch)."""
    judged = []
    for name, bench, figure, limit, stretch in specification:
        value, pairing = max((max(results[pairing][bench][figure]), pairing) for pairing in sorted(results))
        judged.append((name, value, pairing, limit, stretch, value > limit))
    return judged


def project_copy(folder, svt):
    """The parts that sign-off reads, copied into folder, with the standard-VT unit resized for an attempt."""
    if folder.exists():
        shutil.rmtree(folder)
    for part in PARTS:
        shutil.copytree(ROOT / part, folder / part)
    if svt:
        width, length = svt
        leaf = folder / LEAF
        text, count = re.subn(r"\bw=\S+ l=\S+", f"w={width:g} l={length:g}", leaf.read_text())
        if count != 1:
            raise StudyError(f"{LEAF} has {count} device lines with w= and l=, not one")
        leaf.write_text(text)
    return folder


def simulate(folder, bench, pairings):
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--corner", ",".join(pairings)]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=7200)
    except FileNotFoundError:
        raise StudyError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{' '.join(command)} ran past 2 hours") from None
    (folder / f"{bench}.txt").write_text(done.stdout + done.stderr)
    # signoff sim exits 1 when a row misses, which a study expects; parse() still wants every figure.
    missed = re.search(r"^row \w+, missed on the schematic", done.stdout, re.M)
    if done.returncode and not (done.returncode == 1 and missed):
        raise StudyError(f"{' '.join(command)} exited {done.returncode}; see {folder / f'{bench}.txt'}")
    return parse(done.stdout, bench, pairings)


def unit_ohms(header, folder):
    """One resistor unit of the leaf at 27 C under a header that sign-off wrote."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "unit.sp").write_text("\n".join([
        "* one resistor unit", f".include {header}", f".include {ROOT / 'leaf' / 'res_xhigh_po_unit.spice'}",
        "Vtop top 0 0.68", "Xunit top end 0 res_xhigh_po_unit", "Iunit end 0 1.5u", ".control",
        "set num_threads=1", "option temp = 27", "op", "print (v(top)-v(end))/1.5u", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = re.findall(r"^\S+ = (\S+)$", done.stdout, re.M)
    if done.returncode or len(found) != 1:
        raise StudyError(f"the resistor unit did not solve in {folder}")
    return float(found[0])


def sheets(folder, pairings, corners):
    """Each pairing's resistor unit as a share of the nominal one, checked against the share its corner names."""
    ohms = {pairing: unit_ohms(folder / "build/signoff/crossings.sim.temp/spec/temp" / pairing / "header.spice",
                               folder / "units" / pairing) for pairing in pairings}
    nominal = [value for pairing, value in ohms.items() if corners[pairing][1] == "nom"]
    if not nominal:
        raise StudyError("no pairing at the nominal resistor corner to compare the others with")
    shares = {pairing: value * len(nominal) / sum(nominal) for pairing, value in ohms.items()}
    for pairing, share in shares.items():
        expected = SHEET_SHARE[corners[pairing][1]]
        if abs(share - expected) > SHEET_TOLERANCE:
            raise StudyError(f"the resistor at {pairing} is {share:.3f} of nominal, not about {expected:g}")
    return shares


def table(results, shares, corners):
    """The study's results as a reStructuredText list table."""
    heads = ["Pairing", "Resistor, share of nominal", "``tc_svt`` flat", "``tc_svt`` card", "``tc_lvt`` flat",
             "``tc_lvt`` card", "``tc_nvt`` flat", "``tc_nvt`` card", "Supply, flat, worst (µA)",
             "Supply, card, 125 °C (µA)"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += [f"   {'*' if k == 0 else ' '} - {head}" for k, head in enumerate(heads)]
    for pairing in corners:
        figures = results[pairing]
        process, res = corners[pairing]
        cells = [f"{process}, res {res}", f"{shares[pairing]:.3f}"]
        for output in ("svt", "lvt", "nvt"):
            cells += [f"{figures[law][f'tc_{output}_ppm'][0]:.1f}" for law in ("temp", "card")]
        cells += [f"{max(figures['op']['idd_ua']):.3f}", f"{figures['card']['idd125_ua'][0]:.3f}"]
        lines += [f"   {'*' if k == 0 else ' '} - {cell}" for k, cell in enumerate(cells)]
    return lines


def write_doc(path, lines, commit):
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise StudyError(f"{path} must hold one begin and one end line of the study's table")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    body = [BEGIN, "", f"``make crossings`` at commit {commit} gave the figures below. TC_eff is in ppm/°C.", "",
            *lines, "", END]
    path.write_text(head + "\n".join(body) + tail)


def commit_of(root):
    """The commit of the checked-out tree; a tree with changes to what the study reads fails."""
    try:
        status = subprocess.run(["git", "status", "--porcelain", "--", *PARTS], cwd=root, capture_output=True,
                                text=True, check=True).stdout
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
    except (FileNotFoundError, subprocess.CalledProcessError):
        raise StudyError("the study writes its table only from a git checkout") from None
    if status:
        raise StudyError(f"uncommitted changes in {' '.join(PARTS)}; commit them before writing the table")
    return commit


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--svt", nargs=2, type=float, metavar=("W", "L"),
                        help="an attempt: the standard-VT unit at this width and length, run at all nine pairings")
    parser.add_argument("--write", action="store_true", help="write the table into doc/ztcref.rst")
    args = parser.parse_args(argv[1:])
    try:
        if args.write and args.svt:
            raise StudyError("an attempt's figures go into the document by hand, not by --write")
        commit = commit_of(ROOT) if args.write else None
        corners = {**LOCKED, **CROSSINGS} if args.svt else dict(CROSSINGS)
        label = f"svt_w{args.svt[0]:g}_l{args.svt[1]:g}" if args.svt else "crossings"
        folder = project_copy(ROOT / "build" / "crossings" / label, args.svt)
        specification = rows(folder)
        results = {pairing: {} for pairing in corners}
        for bench in BENCHES:
            for pairing, figures in simulate(folder, bench, list(corners)).items():
                results[pairing][bench] = figures
        shares = sheets(folder, list(corners), corners)
        lines = table(results, shares, corners)
        judged = judge(results, specification)
    except StudyError as error:
        print(f"crossings: FAIL: {error}")
        return 1
    print("\n".join(lines))
    for name, value, pairing, limit, stretch, missed in judged:
        kind = "stretch row" if stretch else "row"
        print(f"{kind} {name}: worst {value:g} at {pairing} (at most {limit:g}), {'missed' if missed else 'met'}")
    if args.write:
        write_doc(ROOT / "doc" / "ztcref.rst", lines, commit)
        print(f"crossings: wrote the table into doc/ztcref.rst, commit {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
