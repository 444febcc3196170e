import json
import math
import os
from pathlib import Path

import numpy
import pytest

import fit
import ztc
from ptat import T0_C, TEMPS_C
from spice import ModelError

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


def made_up_values(parameters=MADE_UP):
    return (parameters["vt0_v"], parameters["alpha_vt_v_per_k"], math.log(parameters["isq_a"]),
            parameters["alpha_mu"])


def made_up_sweep(path, parameters=MADE_UP):
    current = numpy.array([fit.model(made_up_values(parameters), GATE, temp, DEVICE.aspect, parameters["n"])
                           for temp in TEMPS])
    ztc.write(path, DEVICE, "tt", TEMPS, GATE, current)
    return ztc.read_sweep(path, DEVICE)


def test_fit_gives_back_made_up_parameters(tmp_path):
    result = fit.fit(made_up_sweep(tmp_path / "sweep.tsv"), MADE_UP["n"])
    assert result.vt0_v == pytest.approx(MADE_UP["vt0_v"], abs=1e-6)
    assert result.alpha_vt_v_per_k == pytest.approx(MADE_UP["alpha_vt_v_per_k"], abs=1e-9)
    assert result.n == MADE_UP["n"]
    assert result.isq_a == pytest.approx(MADE_UP["isq_a"], rel=1e-6)
    assert result.alpha_mu == pytest.approx(MADE_UP["alpha_mu"], abs=1e-6)
    assert result.rms_mv < 0.01 and 0 < result.iterations < fit.ITERATIONS


def test_fit_that_does_not_settle_fails(tmp_path):
    with pytest.raises(ModelError, match="did not settle within 2 iterations"):
        fit.fit(made_up_sweep(tmp_path / "sweep.tsv"), MADE_UP["n"], iterations=2)


def test_fit_with_a_wrong_n_fails_on_its_residual(tmp_path):
    # With n 30 % low the fit leaves a residual near 1 mV; a limit just above it passes and one just below fails.
    data = made_up_sweep(tmp_path / "sweep.tsv")
    result = fit.fit(data, 0.7 * MADE_UP["n"], limit_mv=1e3)
    assert result.worst_mv > 0.5
    fit.fit(data, 0.7 * MADE_UP["n"], limit_mv=result.worst_mv * 1.001)
    with pytest.raises(ModelError, match="misses VG by .* mV, past the"):
        fit.fit(data, 0.7 * MADE_UP["n"], limit_mv=result.worst_mv * 0.999)


@pytest.mark.parametrize("miss", [[3e-3, -5e-3], [-5e-3, 3e-3], [5e-3, -3e-3], [-3e-3, 5e-3]])
def test_residual_takes_the_largest_miss_of_either_sign_in_either_order(miss):
    rms, worst = fit.residual_mv(miss)
    assert worst == pytest.approx(5.0, rel=1e-12)
    assert rms == pytest.approx(math.sqrt((9 + 25) / 2), rel=1e-12)


def test_gate_by_equation_four_meets_the_model_in_strong_inversion():
    result = fit.Fit(**MADE_UP, rms_mv=0, worst_mv=0, points=0)
    current = fit.model(made_up_values(), 0.9, 85.0, DEVICE.aspect, MADE_UP["n"])
    assert result.gate(current, 85.0, DEVICE.aspect) == pytest.approx(0.9, abs=1e-9)


WEAK_GATE = ztc.WEAK.gate


def weak_sweep(n=1.3, leakage_a=1e-13):
    """Weak inversion at slope n, bending over into strong inversion at 0.3 V, on a leakage floor."""
    thermal = float(fit.thermal(T0_C))
    channel = 1e-7 * numpy.log1p(numpy.exp((WEAK_GATE - 0.3) / (2 * n * thermal))) ** 2
    return ztc.Sweep(DEVICE, numpy.array([T0_C]), WEAK_GATE, (channel + leakage_a)[None, :], "tt")


@pytest.mark.parametrize("n", [1.1, 1.5])
def test_slope_factor_of_a_known_weak_inversion(n):
    # The leakage floor of 0.1 pA and the bend into moderate inversion take 1.2 % off the peak of gm/ID between them.
    assert fit.slope_factor(weak_sweep(n)) == pytest.approx(n, rel=0.02)


def test_slope_factor_of_one_or_less_fails():
    with pytest.raises(ModelError, match="which must lie above 1"):
        fit.slope_factor(weak_sweep(0.98))


def test_slope_factor_with_its_peak_at_the_end_of_the_sweep_fails():
    # Without leakage gm/ID keeps rising down to the lowest gate voltage.
    data = weak_sweep(leakage_a=0)
    with pytest.raises(ModelError, match="gm/ID peaks at the end of the weak-inversion sweep"):
        fit.slope_factor(data)


def test_slope_factor_below_the_leakage_floor_fails():
    data = weak_sweep()
    data.current[0] = numpy.minimum(data.current[0], 0.99 * fit.LEAKAGE_A)
    with pytest.raises(ModelError, match="no unbroken run of currents above"):
        fit.slope_factor(data)


def one_row(data, row, values):
    data.current[row] = values
    return data


@pytest.mark.parametrize("level_a, inside", [(0.2499e-6, False), (0.2501e-6, True), (0.9999e-6, True),
                                             (1.0001e-6, False)])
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
        fit.fit(data, MADE_UP["n"])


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


STANDARD = next(device for device in ztc.DEVICES if device.name == "svt_l6")


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    data, weak = ztc.sweeps(LIBRARY, "ngspice", tmp_path_factory.mktemp("fit"), STANDARD)
    return data, fit.fit(data, fit.slope_factor(weak))


def raw_figures(data, temp_c):
    """gm/ID of the raw diode-connected row from 0.1 V up: its peak, and VG where it falls to 2/3 of the peak."""
    row = int(numpy.flatnonzero(data.temps == temp_c)[0])
    with numpy.errstate(invalid="ignore"):
        ratio = numpy.diff(numpy.log(data.current[row])) / ztc.STEP_V
    middle = (data.gate[:-1] + data.gate[1:]) / 2
    ratio, middle = ratio[data.gate[:-1] >= 0.1], middle[data.gate[:-1] >= 0.1]
    peak = int(numpy.argmax(ratio))
    target = 2 / 3 * ratio[peak]
    after = peak + int(numpy.flatnonzero(ratio[peak:] <= target)[0])
    share = (ratio[after - 1] - target) / (ratio[after - 1] - ratio[after])
    return ratio[peak], middle[after - 1] + share * (middle[after] - middle[after - 1])


def test_fitted_n_against_the_raw_sweep(simulated):
    # The raw diode-connected row peaks at 26.4 /V at 25 C, n 1.477; the fit takes n 1.484 from its own
    # weak-inversion sweep with the drain at 0.2 V. The fit of 8aa51bc gave 1.16, 21 % low.
    data, result = simulated
    peak, _ = raw_figures(data, 25)
    assert result.n == pytest.approx(1 / (float(fit.thermal(25)) * peak), rel=0.05)


def test_fitted_threshold_and_its_slope_against_the_raw_sweep(simulated):
    # In (4) i_f is 3 at VG = VT0, where ACM's gm/ID is 2/3 of its weak-inversion value. That VG falls by 0.345 mV/K
    # over the range against a fitted aVT0 of -0.358; the fit of 8aa51bc gave -0.493, 43 % steeper.
    data, result = simulated
    thresholds = [raw_figures(data, temp)[1] for temp in data.temps]
    assert result.alpha_vt_v_per_k == pytest.approx(numpy.polyfit(data.temps, thresholds, 1)[0], rel=0.2)
    at_t0 = numpy.interp(T0_C, data.temps, thresholds)
    assert abs(result.vt0_v - at_t0) <= 0.01


def test_fit_of_the_simulated_sweep_meets_equation_four(simulated):
    data, result = simulated
    assert result.points > 500
    assert result.rms_mv < 3 and result.worst_mv < 6


def made_up_folder(folder):
    """Sweeps of every device by the made-up parameters, as ztc.py leaves them."""
    for device in ztc.DEVICES:
        current = numpy.array([fit.model(made_up_values(), GATE, temp, device.aspect, MADE_UP["n"]) for temp in TEMPS])
        ztc.write(folder / f"{device.name}.tsv", device, "tt", TEMPS, GATE, current)
        weak = weak_sweep(MADE_UP["n"])
        ztc.write(folder / f"{device.name}_weak.tsv", device, "tt", weak.temps, weak.gate, weak.current, ztc.WEAK)


def run_main(folder, capsys):
    code = fit.main(["fit.py", "--folder", str(folder), "--out", str(folder / "fit.json")])
    return code, capsys.readouterr().out


def test_main_passes_on_sweeps_that_the_model_meets(tmp_path, capsys):
    made_up_folder(tmp_path)
    code, out = run_main(tmp_path, capsys)
    assert code == 0 and set(fit.load(tmp_path / "fit.json")) == {device.name for device in ztc.DEVICES}


def test_main_fails_on_a_fit_that_does_not_settle(tmp_path, capsys, monkeypatch):
    made_up_folder(tmp_path)
    monkeypatch.setattr(fit, "ITERATIONS", 2)
    code, out = run_main(tmp_path, capsys)
    assert code == 1 and "fit: FAIL: svt_l4: the fit did not settle within 2 iterations" in out


def test_main_fails_on_a_residual_past_its_limit(tmp_path, capsys):
    # The native chain of 16 at 125 C carries 20 % less current than the model, which (4) cannot follow.
    made_up_folder(tmp_path)
    device = next(device for device in ztc.DEVICES if device.name == "nvt_n16")
    data = ztc.read_sweep(tmp_path / "nvt_n16.tsv", device)
    data.current[-1] *= 0.8
    ztc.write(tmp_path / "nvt_n16.tsv", device, "tt", data.temps, data.gate, data.current)
    code, out = run_main(tmp_path, capsys)
    assert code == 1 and "fit: FAIL: nvt_n16: equation (4) misses VG by" in out
