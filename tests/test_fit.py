import json
import math
import os
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))
import fit  # noqa: E402
import ztc  # noqa: E402
from ptat import TEMPS_C  # noqa: E402
from spice import ModelError  # noqa: E402

LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"
DEVICE = next(device for device in ztc.DEVICES if device.name == "lvt_l4")
TEMPS = numpy.array(TEMPS_C, dtype=float)
GATE = numpy.arange(ztc.POINTS) * ztc.STEP_V
MADE_UP = {"vt0_v": 0.45, "alpha_vt_v_per_k": -6e-4, "n": 1.2, "isq_a": 1.1e-7, "alpha_mu": -1.2}


def test_inversion_level_inverts_inversion_voltage():
    levels = numpy.logspace(-3, 4, 141)
    back = fit.inversion_level(fit.inversion_voltage(levels))
    assert numpy.max(abs(back / levels - 1)) <= 1e-9


def test_inversion_voltage_by_hand():
    # sqrt(1 + i) - 2 + ln(sqrt(1 + i) - 1)
    assert fit.inversion_voltage(3) == 0
    assert fit.inversion_voltage(8) == pytest.approx(1 + math.log(2), rel=1e-12)
    assert fit.inversion_voltage(0.21) == pytest.approx(1.1 - 2 + math.log(0.1), rel=1e-12)


def made_up_sweep(path, parameters=MADE_UP):
    values = (parameters["vt0_v"], parameters["alpha_vt_v_per_k"], parameters["n"], math.log(parameters["isq_a"]),
              parameters["alpha_mu"])
    current = numpy.array([fit.model(values, GATE, temp, DEVICE.aspect) for temp in TEMPS])
    ztc.write(path, DEVICE, "tt", TEMPS, GATE, current)
    return ztc.read_sweep(path, DEVICE)


def test_fit_gives_back_made_up_parameters(tmp_path):
    result = fit.fit(made_up_sweep(tmp_path / "sweep.tsv"))
    assert result.vt0_v == pytest.approx(MADE_UP["vt0_v"], abs=1e-6)
    assert result.alpha_vt_v_per_k == pytest.approx(MADE_UP["alpha_vt_v_per_k"], abs=1e-9)
    assert result.n == pytest.approx(MADE_UP["n"], rel=1e-6)
    assert result.isq_a == pytest.approx(MADE_UP["isq_a"], rel=1e-6)
    assert result.alpha_mu == pytest.approx(MADE_UP["alpha_mu"], abs=1e-6)
    assert result.rms_mv < 0.01


def test_gate_by_equation_four_meets_the_model_in_strong_inversion():
    result = fit.Fit(**MADE_UP, rms_mv=0, worst_mv=0, points=0)
    values = (MADE_UP["vt0_v"], MADE_UP["alpha_vt_v_per_k"], MADE_UP["n"], math.log(MADE_UP["isq_a"]),
              MADE_UP["alpha_mu"])
    current = fit.model(values, 0.9, 85.0, DEVICE.aspect)
    assert result.gate(current, 85.0, DEVICE.aspect) == pytest.approx(0.9, abs=1e-9)


def one_row(data, row, values):
    data.current[row] = values
    return data


@pytest.mark.parametrize("level_a, inside", [(0.0999e-6, False), (0.1001e-6, True), (1.999e-6, True),
                                             (2.001e-6, False)])
def test_window_just_inside_and_past_each_limit(tmp_path, level_a, inside):
    data = one_row(made_up_sweep(tmp_path / "sweep.tsv"), 0, numpy.full(len(GATE), level_a))
    if inside:
        current, temps, gates = fit.window(data)
        assert numpy.count_nonzero(temps == TEMPS[0]) == len(GATE)
    else:
        with pytest.raises(ModelError, match="no point in the fit window at -40 C"):
            fit.window(data)


@pytest.mark.parametrize("row, scale", [(0, 1e-3), (len(TEMPS_C) - 1, 1e-3)])
def test_fit_of_a_sweep_below_the_window_at_one_temperature_fails(tmp_path, row, scale):
    data = made_up_sweep(tmp_path / "sweep.tsv")
    data = one_row(data, row, data.current[row] * scale)
    with pytest.raises(ModelError, match=f"no point in the fit window at {TEMPS_C[row]} C"):
        fit.fit(data)


def test_load_reads_what_main_writes(tmp_path):
    entry = dict(MADE_UP, rms_mv=1.5, worst_mv=3.5, points=1800)
    (tmp_path / "fit.json").write_text(json.dumps({"lvt_l4": entry}))
    assert fit.load(tmp_path / "fit.json")["lvt_l4"] == fit.Fit(**entry)


@pytest.mark.parametrize("text", ['{"lvt_l4": {"vt0_v": 0.45', '{"lvt_l4": {"vt0_v": 0.45}}', '[1, 2]'],
                         ids=["cut", "one value", "a list"])
def test_load_of_a_bad_table_fails(tmp_path, text):
    (tmp_path / "fit.json").write_text(text)
    with pytest.raises(ModelError, match="not a table of fits"):
        fit.load(tmp_path / "fit.json")


def test_load_of_a_fit_without_a_number_fails(tmp_path):
    entry = dict(MADE_UP, vt0_v=None, rms_mv=1.5, worst_mv=3.5, points=1800)
    (tmp_path / "fit.json").write_text(json.dumps({"lvt_l4": entry}))
    with pytest.raises(ModelError):
        fit.load(tmp_path / "fit.json")


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    data = ztc.sweep(LIBRARY, "ngspice", tmp_path_factory.mktemp("fit"), DEVICE)
    return data, fit.fit(data)


def gate_at_two_thirds(data, temp_c=25):
    """VG where gm/ID of the raw row falls to 2/3 of its peak, from 0.1 V up, between neighbouring steps."""
    row = int(numpy.flatnonzero(data.temps == temp_c)[0])
    ratio = numpy.diff(numpy.log(data.current[row])) / ztc.STEP_V
    middle = (data.gate[:-1] + data.gate[1:]) / 2
    ratio, middle = ratio[data.gate[:-1] >= 0.1], middle[data.gate[:-1] >= 0.1]
    peak = int(numpy.argmax(ratio))
    target = 2 / 3 * ratio[peak]
    after = peak + int(numpy.flatnonzero(ratio[peak:] <= target)[0])
    share = (ratio[after - 1] - target) / (ratio[after - 1] - ratio[after])
    return middle[after - 1] + share * (middle[after] - middle[after - 1])


def test_fitted_threshold_against_the_raw_sweep(simulated):
    # In (4) i_f is 3 at VG = VT0, where ACM's gm/ID is 2/3 of its weak-inversion value. We saw gm/ID peak at
    # 30.4 /V near 0.15 V and fall to 2/3 of that at 0.4779 V, against a fitted VT0 of 0.4673 V. The fit takes n
    # over 0.1 to 2 uA and the raw row takes it at the peak, hence the 10.6 mV between them.
    data, result = simulated
    assert abs(result.vt0_v - gate_at_two_thirds(data)) <= 0.025


def test_fit_of_the_simulated_sweep_meets_equation_four(simulated):
    data, result = simulated
    assert result.points > 1000
    assert result.rms_mv < 3 and result.worst_mv < 6
