import dataclasses
import math

import numpy
import pytest

import ztc
from ptat import T0_C, TEMPS_C
from spice import ModelError

DEVICE = next(device for device in ztc.DEVICES if device.name == "lvt_l4")
OTHER = next(device for device in ztc.DEVICES if device.name == "svt_l4")
TEMPS = numpy.array(TEMPS_C, dtype=float)
GATE = numpy.arange(ztc.POINTS) * ztc.STEP_V


def smooth():
    """An exponential that bends over above 0.5 V and grows by 0.1 % per K."""
    rise = numpy.exp(GATE / 0.1)
    return 1e-7 * rise / (1 + rise * math.exp(-5)) * (1 + 1e-3 * (TEMPS[:, None] - 27))


def test_device_lines_and_aspect():
    chain = dataclasses.replace(DEVICE, series=2, parallel=3)
    assert chain.aspect == pytest.approx(3 * 0.84 / (2 * 4))
    lines = chain.lines("top")
    assert len(lines) == 6
    assert lines[0] == "Xtop_0_0 top top top_0_1 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4"
    assert lines[1] == "Xtop_0_1 top_0_1 top 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4"
    apart = chain.lines("top", "gate")
    assert apart[0] == "Xtop_0_0 top gate top_0_1 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4"
    assert all(line.split()[2] == "gate" for line in apart)


def test_weak_inversion_sweep_reads_back_and_is_not_taken_for_a_ztc_sweep(tmp_path):
    gate = ztc.WEAK.gate
    assert gate[0] == pytest.approx(-0.6) and gate[-1] == pytest.approx(1.0) and len(gate) == 321
    current = 1e-12 * numpy.exp(gate / 0.04)[None, :]
    path = tmp_path / "weak.tsv"
    ztc.write(path, DEVICE, "tt", numpy.array([T0_C]), gate, current, ztc.WEAK)
    data = ztc.read_sweep(path, DEVICE, ztc.WEAK)
    assert numpy.allclose(data.current, current, rtol=1e-9, atol=0) and list(data.temps) == [T0_C]
    with pytest.raises(ModelError, match="not a ZTC sweep of lvt_l4"):
        ztc.read_sweep(path, DEVICE)
    ztc.write(path, DEVICE, "tt", TEMPS, GATE, smooth())
    with pytest.raises(ModelError, match="not a weak-inversion sweep of lvt_l4"):
        ztc.read_sweep(path, DEVICE, ztc.WEAK)


def test_sweep_reads_back_what_write_left(tmp_path):
    current = smooth()
    ztc.write(tmp_path / "sweep.tsv", DEVICE, "tt", TEMPS, GATE, current)
    data = ztc.read_sweep(tmp_path / "sweep.tsv", DEVICE)
    assert data.device == DEVICE and data.process == "tt"
    assert numpy.array_equal(data.temps, TEMPS)
    assert numpy.allclose(data.gate, GATE, rtol=0, atol=1e-12)
    assert numpy.allclose(data.current, current, rtol=1e-9, atol=0)


def last_row_cut(lines):
    return lines[:-1]


def one_value_nan(lines):
    words = lines[1000].split("\t")
    lines[1000] = "\t".join(words[:2] + ["nan"])
    return lines


def garbled_line(lines):
    lines[2000] = "25\t0.5000\t1.2e-6 A"
    return lines


def another_device(lines):
    lines[0] = lines[0].replace("lvt_l4:", "svt_l4:")
    return lines


def empty(lines):
    return []


@pytest.mark.parametrize("edit", [last_row_cut, one_value_nan, garbled_line, another_device, empty])
def test_bad_sweep_fails(tmp_path, edit):
    path = tmp_path / "sweep.tsv"
    ztc.write(path, DEVICE, "tt", TEMPS, GATE, smooth())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(ModelError, match="sweep.tsv"):
        ztc.read_sweep(path, DEVICE)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read .*sweep.tsv: No such file"):
        ztc.read_sweep(tmp_path / "sweep.tsv", DEVICE)


def test_sweep_of_another_device_fails(tmp_path):
    ztc.write(tmp_path / "sweep.tsv", OTHER, "tt", TEMPS, GATE, smooth())
    with pytest.raises(ModelError, match="not a ZTC sweep of lvt_l4"):
        ztc.read_sweep(tmp_path / "sweep.tsv", DEVICE)


def test_sweep_of_the_device_at_another_width_fails(tmp_path):
    ztc.write(tmp_path / "sweep.tsv", dataclasses.replace(DEVICE, width=0.9), "tt", TEMPS, GATE, smooth())
    with pytest.raises(ModelError, match="not a ZTC sweep of lvt_l4, .*W 0.84 L 4"):
        ztc.read_sweep(tmp_path / "sweep.tsv", DEVICE)


def test_sweep_cut_inside_its_last_number_fails(tmp_path):
    path = tmp_path / "sweep.tsv"
    ztc.write(path, DEVICE, "tt", TEMPS, GATE, smooth())
    text = path.read_text()
    path.write_text(text[:-8])
    with pytest.raises(ModelError, match="the last line is cut off"):
        ztc.read_sweep(path, DEVICE)


I0_A = 1e-6
V0_V = 0.5
SLOPE_V = 0.1
RISE = 2e-3


def crossing(factor):
    """ID = I0 exp((VG - V0) / 0.1) (1 + a (T - 27) f(VG)), so dID/dT at 27 C takes the sign of f."""
    base = I0_A * numpy.exp((GATE - V0_V) / SLOPE_V)
    current = base * (1 + RISE * (TEMPS[:, None] - 27) * factor(GATE))
    assert numpy.all(current > 0)
    return ztc.Sweep(DEVICE, TEMPS, GATE, current, "tt")


@pytest.mark.parametrize("zero_v", [0.4023, 0.7023, 1.2977])
def test_ztc_point_of_a_known_crossing(zero_v):
    gate, density = ztc.ztc_point(crossing(lambda vg: zero_v - vg))
    assert abs(gate - zero_v) <= ztc.STEP_V
    hand = I0_A * math.exp((zero_v - V0_V) / SLOPE_V) / DEVICE.aspect
    assert density == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("zero_v, found", [(0.0523, False), (0.0573, True)])
def test_ztc_point_just_inside_and_past_the_lowest_gate_voltage(zero_v, found):
    # Crossings are taken from the first step above 0.05 V, so one between 0.050 and 0.055 V is left out.
    data = crossing(lambda vg: zero_v - vg)
    if found:
        assert abs(ztc.ztc_point(data)[0] - zero_v) <= ztc.STEP_V
    else:
        with pytest.raises(ModelError, match="expected one ZTC point in the sweep, found 0"):
            ztc.ztc_point(data)


FACTORS = {
    "always rising": lambda vg: numpy.ones_like(vg),
    "falling to rising": lambda vg: vg - 0.7023,
    "two crossings": lambda vg: (0.4023 - vg) * (0.8023 - vg) * (1.2023 - vg),
}


@pytest.mark.parametrize("factor", FACTORS.values(), ids=FACTORS.keys())
def test_ztc_point_without_one_crossing_fails(factor):
    with pytest.raises(ModelError, match="expected one ZTC point"):
        ztc.ztc_point(crossing(factor))


def test_wrdata_points_read_and_their_faults_fail(tmp_path):
    path = tmp_path / "sweep.txt"
    rows = [f"{vg:.4f} {1e-9 * (row + 1):.6e}" for row in range(len(TEMPS)) for vg in GATE]
    path.write_text("\n".join(rows) + "\n")
    assert ztc.points(path, "log").shape == (len(TEMPS) * ztc.POINTS, 2)
    for text, message in (("\n".join(rows[:-1]), "expected 12274 points"),
                          ("\n".join(rows[:-1] + ["1.8000 1.2e-6A"]), "a value is not a number")):
        path.write_text(text + "\n")
        with pytest.raises(ModelError, match=message):
            ztc.points(path, "log")
    with pytest.raises(ModelError, match="cannot read"):
        ztc.points(tmp_path / "none.txt", "log")
