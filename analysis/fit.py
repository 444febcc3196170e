"""n of each output device from its weak-inversion gm/ID, then VT0, its temperature coefficient, ISQ and the mobility
exponent fitted to its ZTC sweep."""
import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy

from ngspice import arguments
from ptat import T0_C
from spice import BOLTZMANN, CHARGE, ZERO_C, ModelError, read
from ztc import DEVICES, WEAK, ZTC, read_sweep

ROOT = Path(__file__).resolve().parents[1]
# The currents that the outputs carry over temperature, resistor corner and both laws (0.34 to 1.0 uA), with margin.
OPERATING_A = (0.25e-6, 1e-6)
ITERATIONS = 100
NEWTON_STEPS = 60
# Below this the junctions' leakage bends gm/ID down, so the weak-inversion peak is read above it.
LEAKAGE_A = 1e-11
# The worst VG residual of equation (4) over the operating currents that a fit may leave. The native chains of eight
# and twelve units reach 27.5 and 20.7 mV at 125 C, where their VG bends away from the straight VT0 law of (4).
RESIDUAL_LIMIT_MV = 30.0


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


def slope_factor(data):
    """n = 1 / (phi_t max gm/ID), from the weak-inversion sweep at T0, above the leakage floor.

    A peak at either end of the sweep, or an n of 1 or less, is not a weak-inversion peak and fails."""
    current = data.current[0]
    usable = numpy.flatnonzero(current >= LEAKAGE_A)
    if len(usable) < 3 or not numpy.all(numpy.diff(usable) == 1):
        raise ModelError(f"{data.device.name}: the weak-inversion sweep has no unbroken run of currents above "
                         f"{LEAKAGE_A:g} A")
    with numpy.errstate(divide="ignore", invalid="ignore"):
        ratio = numpy.gradient(numpy.log(current[usable]), data.gate[usable])
    peak = int(numpy.argmax(ratio))
    if peak in (0, len(usable) - 1):
        raise ModelError(f"{data.device.name}: gm/ID peaks at the end of the weak-inversion sweep, "
                         f"{data.gate[usable[peak]]:.3f} V")
    factor = float(1 / (thermal(data.temps[0]) * ratio[peak]))
    if not factor > 1:
        raise ModelError(f"{data.device.name}: n = {factor:.4f} from the gm/ID peak, which must lie above 1")
    return factor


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
    iterations: int = 0

    def gate(self, current, temp_c, aspect):
        """VG of the diode-connected device, by equation (4) with the parameters moved to temp_c."""
        kelvin, t0 = numpy.asarray(temp_c) + ZERO_C, T0_C + ZERO_C
        specific = self.isq_a * aspect * (kelvin / t0) ** (self.alpha_mu + 2)
        return (self.vt0_v + self.alpha_vt_v_per_k * (kelvin - t0)
                + self.n * thermal(temp_c) * inversion_voltage(numpy.asarray(current) / specific))


def model(parameters, gate, temp_c, aspect, n):
    """ID of the diode-connected device in the ACM model, forward level less reverse level, drain on the gate."""
    vt0, alpha_vt, log_isq, alpha_mu = parameters
    kelvin, t0 = numpy.asarray(temp_c) + ZERO_C, T0_C + ZERO_C
    pinch = (gate - vt0 - alpha_vt * (kelvin - t0)) / n
    specific = math.exp(log_isq) * aspect * (kelvin / t0) ** (alpha_mu + 2)
    return specific * (inversion_level(pinch / thermal(temp_c)) - inversion_level((pinch - gate) / thermal(temp_c)))


def window(data, limits=OPERATING_A):
    """The points of the sweep whose current lies in the window, as flat arrays of current, temperature and VG."""
    temps = numpy.repeat(data.temps, len(data.gate)).reshape(data.current.shape)
    gates = numpy.tile(data.gate, (len(data.temps), 1))
    inside = (data.current >= limits[0]) & (data.current <= limits[1])
    rows_hit = inside.any(axis=1)
    if not rows_hit.all():
        missing = data.temps[~rows_hit]
        raise ModelError(f"{data.device.name}: no point in the fit window at {missing[0]:g} C")
    return data.current[inside], temps[inside], gates[inside]


def residual_mv(miss):
    """The rms and the largest magnitude of VG misses in V, both in mV."""
    miss = numpy.asarray(miss, dtype=float)
    return float(numpy.sqrt(numpy.mean(miss ** 2)) * 1e3), float(numpy.max(abs(miss)) * 1e3)


def fit(data, n, iterations=None, limit_mv=None):
    """VT0, aVT0, ISQ and a_mu by Levenberg-Marquardt least squares of ln ID over the window, with n given.

    The residual is that of VG by equation (4) over the same points, since VG is the output. A fit that does not
    settle within the iterations, or leaves a residual past limit_mv, fails. Both default to the module's."""
    iterations = ITERATIONS if iterations is None else iterations
    limit_mv = RESIDUAL_LIMIT_MV if limit_mv is None else limit_mv
    current, temps, gates = window(data)
    aspect = data.device.aspect
    parameters = numpy.array([0.5, -1e-3, math.log(1e-7), -1.5])
    steps = numpy.array([1e-4, 1e-7, 1e-4, 1e-4])
    damping = 1e-3

    def residual(values):
        with numpy.errstate(invalid="ignore", over="ignore", divide="ignore"):
            return numpy.log(model(values, gates, temps, aspect, n)) - numpy.log(current)

    error = residual(parameters)
    cost = float(error @ error)
    settled = False
    for count in range(1, iterations + 1):
        jacobian = numpy.column_stack([(residual(parameters + numpy.eye(4)[k] * steps[k]) - error) / steps[k]
                                       for k in range(4)])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        # No downhill step at any damping means a stationary point, as far as the floating point can tell.
        while damping <= 1e12:
            change = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal)), -gradient)
            trial = parameters + change
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error) if numpy.all(numpy.isfinite(trial_error)) else math.inf
            if trial_cost < cost:
                break
            damping *= 10
        else:
            settled = True
            break
        settled = cost - trial_cost <= 1e-12 * cost or numpy.all(abs(change) <= 1e-10 * (1 + abs(parameters)))
        parameters, error, cost, damping = trial, trial_error, trial_cost, max(damping / 10, 1e-12)
        if settled:
            break
    if not numpy.all(numpy.isfinite(error)):
        raise ModelError(f"{data.device.name}: the fit did not reach finite values")
    if not settled:
        raise ModelError(f"{data.device.name}: the fit did not settle within {iterations} iterations")
    vt0, alpha_vt, log_isq, alpha_mu = parameters
    result = Fit(float(vt0), float(alpha_vt), float(n), math.exp(log_isq), float(alpha_mu), 0.0, 0.0, len(error),
                 count)
    miss = result.gate(current, temps, aspect) - gates
    if not numpy.all(numpy.isfinite(miss)):
        raise ModelError(f"{data.device.name}: equation (4) gives no finite VG over the operating currents")
    result.rms_mv, result.worst_mv = residual_mv(miss)
    if result.worst_mv > limit_mv:
        raise ModelError(f"{data.device.name}: equation (4) misses VG by {result.worst_mv:.1f} mV, past the "
                         f"{limit_mv:g} mV that a fit may leave")
    return result


def fit_device(folder, device):
    """The fit of a device from its two sweep files in folder."""
    weak = read_sweep(Path(folder) / f"{device.name}_weak.tsv", device, WEAK)
    return fit(read_sweep(Path(folder) / f"{device.name}.tsv", device, ZTC), slope_factor(weak))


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
            fits[device.name] = fit_device(args.folder, device)
    except (ModelError, OSError) as error:
        print(f"fit: FAIL: {error}")
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps({name: asdict(result) for name, result in fits.items()}, indent=1) + "\n")
    print(f"n from the peak of gm/ID at {T0_C:g} C above {LEAKAGE_A:g} A, then the ACM model fitted to ln ID for ID "
          f"from {OPERATING_A[0] * 1e6:g} to {OPERATING_A[1] * 1e6:g} uA, -40 to 125 C, tt. The residual is that of "
          f"VG by equation (4) over the same points, limit {RESIDUAL_LIMIT_MV:g} mV.")
    print("device    VT0 V    aVT0 mV/K    n      ISQ nA   a_mu    rms mV  worst mV  points  iterations")
    for name, result in fits.items():
        print(f"{name:<9} {result.vt0_v:.4f}  {result.alpha_vt_v_per_k * 1e3:9.4f}  {result.n:6.4f}  "
              f"{result.isq_a * 1e9:7.2f}  {result.alpha_mu:6.3f}  {result.rms_mv:6.2f}  {result.worst_mv:8.2f}  "
              f"{result.points:6d}  {result.iterations:10d}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
