"""The reference schematic's op and start-up benches, against faults and second computations."""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
PARTS = ("core", "mirror", "opamp", "bias", "startup", "outputs")
OUTPUTS = ("svt", "lvt", "nvt")
RAMP_US = 10
WINDOW_US = 210
FINAL_US = 100
DEVICE_CURRENTS = {"sense_end": "@m.xdut.xstartup.x2.xm1.msky130_fd_pr__nfet_01v8[id]",
                   "unit_end": "@m.xdut.xmirror.x1.xm1.msky130_fd_pr__pfet_01v8[id]"}
MAX_STEP_US = 0.1
EDGES = {"low": 0.99, "high": 1.01}
RIPPLE_V = 0.01
RIPPLE_HZ = 10e6
RIPPLE_US = 1.5


def project_copy(folder):
    for part in ("cells", "benches", "leaf", "signoff"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def op(folder, corner="tt"):
    done = subprocess.run(["signoff", "sim", "signoff/ztcref.toml", "op", "--schematic", "--corner", corner],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    runs = folder / "build" / "signoff" / "ztcref.sim.op" / "spec" / "op"
    return done.stdout + done.stderr, runs


def startup(folder, corner="tt"):
    done = subprocess.run(["signoff", "sim", "signoff/ztcref.toml", "startup", "--schematic", "--corner", corner,
                           "--samples", "0"], cwd=folder, capture_output=True, text=True, timeout=600)
    runs = folder / "build" / "signoff" / "ztcref.sim.startup" / "spec" / "startup"
    return done, runs


def startup_figures(done, run):
    text = (run / "command.log").read_text()
    found = dict(re.findall(r"^(final_err_pct|settle_us|release_share) = (\S+)$", text, re.M))
    assert set(found) == {"final_err_pct", "settle_us", "release_share"}, done.stdout + done.stderr + text
    return {name: float(value) for name, value in found.items()}


def patched_copy(tmp_path, fault):
    copy = project_copy(tmp_path)
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / fault)], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    return copy


def test_dead_core_prints_no_figure(tmp_path):
    text, runs = op(patched_copy(tmp_path, "dead_core.patch"))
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


def patched_startup(tmp_path, fault):
    done, runs = startup(patched_copy(tmp_path, fault))
    return startup_figures(done, runs / "tt_temp_27")


def test_a_dead_start_ends_a_whole_error_away(tmp_path):
    figures = patched_startup(tmp_path, "dead_core.patch")
    assert figures["settle_us"] == pytest.approx(WINDOW_US), figures
    # Outputs that never rise hold only leakage, a few millivolts, so the figure lies between 99 and 101 %.
    assert 99 <= figures["final_err_pct"] <= 101, figures


# The op-amp, biased from the chain, starts the core on the 10 us ramp without the start-up's pulls, so this
# bench cannot see a start-up that has lost them. They guard the dead state that ngspice's transient operating
# point from every node at 0 V reaches without them at -40 and 27 C.
@pytest.mark.xfail(strict=True, reason="the 10 us ramp starts the core without the start-up's pulls")
def test_a_start_without_the_pulls_never_settles(tmp_path):
    figures = patched_startup(tmp_path, "no_startup_pulls.patch")
    assert figures["settle_us"] == pytest.approx(WINDOW_US), figures


def measure_lines(running):
    """The highest and lowest value of each output over the last 100 us, the first and last crossing of each edge
    of its settle band, and the drain currents of the start-up's upper sense unit and of one mirror unit of the e1
    branch at the end."""
    lines = [f"meas tran {name} find {current} at={WINDOW_US}u" for name, current in DEVICE_CURRENTS.items()]
    for output, volts in running.items():
        for extreme in ("max", "min"):
            lines.append(f"meas tran {extreme}_{output} {extreme} v(vref_{output}) from={WINDOW_US - FINAL_US}u "
                         f"to={WINDOW_US}u")
        for edge, factor in EDGES.items():
            for crossing, cross in (("first", "1"), ("last", "last")):
                lines.append(f"meas tran {edge}_{crossing}_{output} when v(vref_{output})={factor * volts:.12g} "
                             f"cross={cross}")
    return lines


def test_start_up_figures_equal_a_second_measure(tmp_path):
    copy = project_copy(tmp_path)
    done, runs = startup(copy)
    assert done.returncode == 0, done.stdout + done.stderr
    run = runs / "tt_temp_27"
    figures = startup_figures(done, run)
    points = sorted(run.glob("running/point_*.log"), key=lambda path: int(path.stem.split("_")[1]))
    assert points, f"no running point in {run}"
    # The solve stops at the first method that passes, so the last log is the solved one.
    printed = dict(re.findall(r"^(svt|lvt|nvt) = (\S+)$", points[-1].read_text(), re.M))
    assert set(printed) == set(OUTPUTS), points[-1].read_text()
    running = {output: float(printed[output]) for output in OUTPUTS}

    # Second run with measures
    deck, count = re.subn(r"^\.endc$", "\n".join([*measure_lines(running), ".endc"]), (run / "startup.sp").read_text(),
                          flags=re.M)
    assert count == 1, "the start-up deck has no .endc"
    deck, count = re.subn(r"^(tran .*)$", rf"save all {' '.join(DEVICE_CURRENTS.values())}\n\1", deck, flags=re.M)
    assert count == 1, "the start-up deck has no tran"
    (run / "measured.sp").write_text(deck)
    init = copy / "build" / "signoff" / "ztcref.sim.startup" / "spice"
    second = subprocess.run(["ngspice", "-b", "measured.sp"], cwd=run, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
    log = second.stdout + second.stderr
    assert second.returncode == 0 and "aborted" not in log, log
    measured = re.findall(r"^(\w+_(?:svt|lvt|nvt|end))\s*=\s*(\S+)(?:\s+at=.*)?\s*$", log, re.M)
    found = {name: float(value) for name, value in measured}
    assert all(f"{extreme}_{output}" in found for extreme in ("max", "min") for output in OUTPUTS), log
    assert "sense_end" in found and "unit_end" in found, log

    # Final error
    final = 100 * max(abs(found[f"{extreme}_{output}"] / running[output] - 1)
                      for extreme in ("max", "min") for output in OUTPUTS)
    assert figures["final_err_pct"] == pytest.approx(final, abs=1e-4)

    # Release share, from the drain currents of one unit each, which the kit gives as magnitudes
    assert found["unit_end"] > 0 and found["sense_end"] > 0
    assert figures["release_share"] == pytest.approx(found["sense_end"] / found["unit_end"], rel=0.01)

    # Settling time
    last = [1e6 * value for name, value in found.items() if "_last_" in name]
    assert last, "no output crosses an edge of its band"
    settle = max(last)
    assert figures["settle_us"] == pytest.approx(settle, abs=MAX_STEP_US)
    assert settle > RAMP_US
    for output in OUTPUTS:
        for edge in EDGES:
            first, latest = found.get(f"{edge}_first_{output}"), found.get(f"{edge}_last_{output}")
            if first is not None and latest is not None and 1e6 * (latest - first) > MAX_STEP_US:
                assert figures["settle_us"] != pytest.approx(1e6 * first, abs=MAX_STEP_US), (output, edge)


def rejection_figures(log):
    found = dict(re.findall(r"^psr10m_(svt|lvt|nvt)_db = (\S+)$", log, re.M))
    assert set(found) == set(OUTPUTS), log
    return {output: float(value) for output, value in found.items()}


def ripple_db(path, start_us):
    """Each output's ripple at the supply's frequency over VDD's, by a least-squares fit of offset, drift and sine."""
    data = numpy.loadtxt(path)
    assert data.ndim == 2 and data.shape[1] == 2 * len(OUTPUTS), f"{path} is not three pairs of columns"
    kept = data[data[:, 0] >= start_us * 1e-6 - 1e-13]
    time = kept[:, 0]
    phase = 2 * numpy.pi * RIPPLE_HZ * time
    basis = numpy.column_stack([numpy.ones_like(time), time, numpy.sin(phase), numpy.cos(phase)])
    found = {}
    for index, output in enumerate(OUTPUTS):
        fit = numpy.linalg.lstsq(basis, kept[:, 2 * index + 1], rcond=None)[0]
        found[output] = 20 * numpy.log10(numpy.hypot(fit[2], fit[3]) / RIPPLE_V)
    return found


def test_extracted_rejection_equals_a_transient(tmp_path):
    copy = project_copy(tmp_path)
    leaf = ROOT / "build" / "extracted" / "leaf"
    assert leaf.is_dir(), f"no {leaf}; make extracted-leaves writes it"
    shutil.copytree(leaf, copy / "build" / "extracted" / "leaf")
    done = subprocess.run(["signoff", "sim", "signoff/ztcref.toml", "psr_extracted", "--schematic", "--corner", "tt",
                           "--at", "temp=27"], cwd=copy, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    run = copy / "build" / "signoff" / "ztcref.sim.psr_extracted" / "spec" / "psr_extracted" / "tt_temp_27.0"
    figures = rejection_figures((run / "command.log").read_text())

    # Second run, a sine on VDD from the same operating point
    deck = (run / "psr" / "ac.sp").read_text()
    deck, count = re.subn(r"^Vdd vdd 0 dc (\S+) ac 1$", rf"Vdd vdd 0 dc \1 sin(\1 {RIPPLE_V:g} {RIPPLE_HZ:g})", deck,
                          flags=re.M)
    assert count == 1, "the AC deck has no AC source on VDD"
    head, control = deck.split(".control")
    (run / "psr" / "ripple.sp").write_text(
        f"{head}.control\nset num_threads=1\ntran 0.5n {RIPPLE_US:g}u 0 0.5n\n"
        "wrdata ripple.txt v(vref_svt) v(vref_lvt) v(vref_nvt)\n.endc\n.end\n")
    init = copy / "build" / "signoff" / "ztcref.sim.psr_extracted" / "spice"
    second = subprocess.run(["ngspice", "-b", "ripple.sp"], cwd=run / "psr", capture_output=True, text=True,
                            timeout=900, env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
    assert second.returncode == 0 and "aborted" not in second.stdout + second.stderr, second.stdout + second.stderr
    # The loop settles within a microsecond, so the fit takes the last half microsecond, five periods.
    ripple = ripple_db(run / "psr" / "ripple.txt", RIPPLE_US - 0.5)
    assert ripple == pytest.approx(figures, abs=0.05)
