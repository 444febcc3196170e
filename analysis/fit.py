"""VT0, its temperature coefficient, n and the mobility exponent of each output device, fitted to its ZTC sweep."""
import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy

from ngspice import arguments
from ptat import T0_C
from spice import BOLTZMANN, CHARGE, ZERO_C, ModelError, read
from ztc import DEVICES, read_sweep

ROOT = Path(__file__).resolve().parents[1]
# The currents that the outputs carry over temperature, resistor corner and both laws (0.34 to 1.0 uA), with margin.
WINDOW_A = (0.1e-6, 2e-6)
OPERATING_A = (0.25e-6, 1e-6)
ITERATIONS = 100
NEWTON_STEPS = 60


def thermal(temp_c):
    return BOLTZMANN * (numpy.asarray(temp_c) + ZERO_C) / CHARGE


def inversion_voltage(level):
    """The ACM gate term of equation (4) of the ZTC paper, over n phi_t."""
    root = numpy.sqrt(1 + level)
    return root - 2 + numpy.log(root - 1)


def inversion_level(voltage):
    """The inverse of inversion_voltage: with u = sqrt(1 + i) - 1, u - 1 + ln u = voltage, by Newton's method."""
    voltage = numpy.asarray(voltage, dtype=float)
    u = numpy.where(voltage > 1, voltage, numpy.exp(numpy.minimum(voltage, 1) - 1))
    for _ in range(NEWTON_STEPS):
        u = numpy.maximum(u - (u - 1 + numpy.log(u) - voltage) / (1 + 1 / u), u * 1e-3)
    return u * u + 2 * u


@dataclass
class Fit:
    """The fitted parameters, with isq the specific current per square at T0, and the residual of VG."""
    vt0_v: float
    alpha_vt_v_per_k: float
    n: float
    isq_a: float
    alpha_mu: float
    rms_mv: float
    worst_mv: float
    points: int

    def gate(self, current, temp_c, aspect):
        """VG of the diode-connected device, by equation (4) with the parameters moved to temp_c."""
        kelvin, t0 = numpy.asarray(temp_c) + ZERO_C, T0_C + ZERO_C
        specific = self.isq_a * aspect * (kelvin / t0) ** (self.alpha_mu + 2)
        return (self.vt0_v + self.alpha_vt_v_per_k * (kelvin - t0)
                + self.n * thermal(temp_c) * inversion_voltage(numpy.asarray(current) / specific))


def model(parameters, gate, temp_c, aspect):
    """ID of the diode-connected device in the ACM model, forward level less reverse level, drain on the gate."""
    vt0, alpha_vt, n, log_isq, alpha_mu = parameters
    kelvin, t0 = numpy.asarray(temp_c) + ZERO_C, T0_C + ZERO_C
    pinch = (gate - vt0 - alpha_vt * (kelvin - t0)) / n
    specific = math.exp(log_isq) * aspect * (kelvin / t0) ** (alpha_mu + 2)
    return specific * (inversion_level(pinch / thermal(temp_c)) - inversion_level((pinch - gate) / thermal(temp_c)))


def window(data, limits=WINDOW_A):
    """The points of the sweep whose current lies in the window, as flat arrays of current, temperature and VG."""
    temps = numpy.repeat(data.temps, len(data.gate)).reshape(data.current.shape)
    gates = numpy.tile(data.gate, (len(data.temps), 1))
    inside = (data.current >= limits[0]) & (data.current <= limits[1])
    rows_hit = inside.any(axis=1)
    if not rows_hit.all():
        missing = data.temps[~rows_hit]
        raise ModelError(f"{data.device.name}: no point in the fit window at {missing[0]:g} C")
    return data.current[inside], temps[inside], gates[inside]


def fit(data):
    """Least squares of ln ID over the window by Levenberg-Marquardt, from a start that every device shares.

    The residual printed is that of VG by equation (4) over the operating currents, since VG is the output.
    """
    current, temps, gates = window(data)
    aspect = data.device.aspect
    parameters = numpy.array([0.5, -1e-3, 1.3, math.log(1e-7), -1.5])
    damping = 1e-3

    def residual(values):
        with numpy.errstate(invalid="ignore", over="ignore", divide="ignore"):
            return numpy.log(model(values, gates, temps, aspect)) - numpy.log(current)

    error = residual(parameters)
    cost = float(error @ error)
    for _ in range(ITERATIONS):
        steps = numpy.array([1e-4, 1e-7, 1e-4, 1e-4, 1e-4])
        jacobian = numpy.column_stack([(residual(parameters + numpy.eye(5)[k] * steps[k]) - error) / steps[k]
                                       for k in range(5)])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            change = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal)), -gradient)
            trial = parameters + change
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error) if numpy.all(numpy.isfinite(trial_error)) else math.inf
            if trial_cost < cost:
                parameters, error, cost, damping = trial, trial_error, trial_cost, max(damping / 10, 1e-12)
                break
            damping *= 10
            if damping > 1e12:
                break
        if damping > 1e12 or numpy.all(abs(change) < 1e-12 * (1 + abs(parameters))):
            break
    if not numpy.all(numpy.isfinite(error)):
        raise ModelError(f"{data.device.name}: the fit did not reach finite values")
    vt0, alpha_vt, n, log_isq, alpha_mu = parameters
    result = Fit(float(vt0), float(alpha_vt), float(n), math.exp(log_isq), float(alpha_mu), 0.0, 0.0, len(error))
    current, temps, gates = window(data, OPERATING_A)
    miss = result.gate(current, temps, aspect) - gates
    if not numpy.all(numpy.isfinite(miss)):
        raise ModelError(f"{data.device.name}: equation (4) gives no finite VG over the operating currents")
    result.rms_mv = float(numpy.sqrt(numpy.mean(miss ** 2)) * 1e3)
    result.worst_mv = float(numpy.max(abs(miss)) * 1e3)
    return result


def load(path):
    """The fits that main wrote, one per device."""
    try:
        data = json.loads(read(path))
        fits = {name: Fit(**data[name]) for name in data}
    except (json.JSONDecodeError, TypeError) as error:
        raise ModelError(f"{path}: not a table of fits ({error})") from None
    for name, result in fits.items():
        values = asdict(result).values()
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ModelError(f"{path}: the fit of {name} holds a value that is not a finite number")
    return fits


def main(argv):
    parser = arguments(__doc__, "analysis/sweeps")
    parser.add_argument("--out", default=str(ROOT / "build" / "analysis" / "fit.json"))
    args = parser.parse_args(argv[1:])
    try:
        fits = {}
        for device in DEVICES:
            data = read_sweep(Path(args.folder) / f"{device.name}.tsv", device)
            fits[device.name] = fit(data)
    except (ModelError, OSError) as error:
        print(f"fit: FAIL: {error}")
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps({name: asdict(result) for name, result in fits.items()}, indent=1) + "\n")
    print(f"Fit of the ACM model to ln ID for ID from {WINDOW_A[0] * 1e6:g} to {WINDOW_A[1] * 1e6:g} uA, "
          f"-40 to 125 C, tt. The residual is that of VG by equation (4) from {OPERATING_A[0] * 1e6:g} to "
          f"{OPERATING_A[1] * 1e6:g} uA.")
    print("device    VT0 V    aVT0 mV/K    n      ISQ nA   a_mu    rms mV  worst mV  points")
    for name, result in fits.items():
        print(f"{name:<9} {result.vt0_v:.4f}  {result.alpha_vt_v_per_k * 1e3:9.4f}  {result.n:6.4f}  "
              f"{result.isq_a * 1e9:7.2f}  {result.alpha_mu:6.3f}  {result.rms_mv:6.2f}  {result.worst_mv:8.2f}  "
              f"{result.points:6d}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
