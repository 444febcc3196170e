"""The reference schematic's op bench: a dead core prints nothing, and the supply current equals its branches."""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PARTS = ("core", "mirror", "opamp", "bias", "startup", "outputs")


def project_copy(folder):
    for part in ("cells", "benches", "leaf", "signoff"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def op(folder, corner="tt"):
    done = subprocess.run(["signoff", "sim", "signoff/ztcref.toml", "op", "--schematic", "--corner", corner],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    runs = folder / "build" / "signoff" / "ztcref.sim.op" / "spec" / "op"
    return done.stdout + done.stderr, runs


def test_dead_core_prints_no_figure(tmp_path):
    copy = project_copy(tmp_path)
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "dead_core.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    text, runs = op(copy)
    logs = [path.read_text() for path in sorted(runs.glob("tt_temp_*/run.log"))]
    assert len(logs) == 3
    assert "idd_ua=" not in text
    for log in logs:
        assert "check failed" in log and "op: no figures" in log
        assert not re.search(r"^idd_ua\s*=", log, re.M)


def branch_deck(run, cells):
    """The op deck of sign-off with each part of the reference fed through its own 0 V sources."""
    top = cells[cells.index(".subckt ztcref"):]
    split = top
    for part in PARTS:
        match = re.search(rf"^(X{part} .*?) VDD( .*)$", split, re.M | re.I)
        if match:
            split = split.replace(match[0], f"{match[1]} vdd_{part}{match[2]}\nVdd_{part} VDD vdd_{part} 0")
        match = re.search(rf"^(X{part} .*?) VSS( .*)$", split, re.M | re.I)
        if match:
            split = split.replace(match[0], f"{match[1]} vss_{part}{match[2]}\nVss_{part} vss_{part} VSS 0")
    prints = " ".join(f"i(v.xdut.{name}_{part})" for part in PARTS for name in ("vdd", "vss")
                      if f"{name}_{part} " in split)
    deck, count = re.subn(r"^(\s*let idd_ua = .*)$", rf"\1\nprint {prints}", run, flags=re.M)
    assert count == 1, "the op deck has no idd_ua line"
    return deck, cells.replace(top, split)


def test_supply_current_equals_the_sum_of_branches(tmp_path):
    copy = project_copy(tmp_path)
    text, runs = op(copy)
    folder = runs / "tt_temp_27"
    run, cells = (folder / "run.sp").read_text(), (folder / "cells.spice").read_text()
    idd = float(re.search(r"^idd_ua\s*=\s*(\S+)", (folder / "run.log").read_text(), re.M)[1]) * 1e-6
    deck, split = branch_deck(run, cells)
    second = tmp_path / "second"
    second.mkdir()
    (second / "run.sp").write_text(deck)
    (second / "cells.spice").write_text(split)
    init = copy / "build" / "signoff" / "ztcref.sim.op" / "spice"
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=second, capture_output=True, text=True, timeout=600,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
    log = done.stdout + done.stderr
    assert "check failed" not in log
    found = {name: float(value) for name, value in re.findall(r"^i\(v\.xdut\.(\w+)\)\s*=\s*(\S+)", log, re.M)}
    supplies = [value for name, value in found.items() if name.startswith("vdd_")]
    grounds = [value for name, value in found.items() if name.startswith("vss_")]
    assert len(supplies) == 4 and len(grounds) == 5
    assert all(value > 0 for value in supplies)
    assert sum(supplies) == pytest.approx(idd, rel=2e-3)
    assert sum(grounds) == pytest.approx(idd, rel=2e-3)
    # The mirror carries two core branches and three outputs at half their current: 3.5 core currents.
    core = found["vss_core"]
    assert found["vdd_mirror"] == pytest.approx(3.5 * core / 2, rel=0.02)


def chains(lines, node):
    """The series chains of diode-connected units from node to VSS, as (leaf, length) pairs."""
    found = []
    for first in [line for line in lines if line[1] == node and line[2] == node]:
        leaf, length, source = first[-1], 1, first[3]
        while source != "VSS":
            step = [line for line in lines if line[1] == source and line[2] == node and line[-1] == leaf]
            assert len(step) == 1, f"the chain of {node} splits at {source}"
            length, source = length + 1, step[0][3]
        found.append((leaf, length))
    return found


def test_outputs_take_the_sizes_of_the_hand_analysis():
    text = (ROOT / "cells" / "ztcref.spice").read_text()
    body = text[text.index(".subckt outputs"):]
    lines = [line.split() for line in body[:body.index(".ends")].splitlines()[1:] if line.startswith("X")]
    devices = [line for line in lines if "unit" in line[-1] and not line[-1].startswith("cap")]
    sizing = json.loads((ROOT / "analysis" / "sizing.json").read_text())["outputs"]
    for output, node in (("svt", "SVT"), ("lvt", "LVT"), ("nvt", "NVT")):
        want = sizing[output]
        assert chains(devices, node) == [(want["leaf"], want["series"])] * want["parallel"]
    capacitors = [line for line in lines if line[-1] == "cap_mim_m3_1_unit"]
    for node in ("SVT", "LVT", "NVT"):
        assert [line[1:3] for line in capacitors].count([node, "VSS"]) == 4
