"""ZTC points of the output devices as they are built, from ngspice sweeps of ID against VGS over temperature."""
import concurrent.futures
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from ngspice import arguments, simulate
from ptat import T0_C, TEMPERATURE_SWEEP, TEMPS_C, near_quadratic
from spice import ModelError, combined_library, corner_cards, read

ROOT = Path(__file__).resolve().parents[1]
STEP_V = 0.005
TOP_V = 1.8
POINTS = round(TOP_V / STEP_V) + 1
WORKERS = 2
COLUMNS = "temp_c\tvg_v\tid_a"
# The native devices reach weak inversion only below 0 V, where a diode-connected drain would forward-bias its
# junction, so the weak-inversion sweep holds the drain at a fixed voltage and takes the gate below 0 V.
WEAK_DRAIN_V = 0.2
WEAK_GATE_V = (-0.6, 1.0)


@dataclass(frozen=True)
class Device:
    """A diode-connected output device: units of W by L, `series` in each chain and `parallel` chains, bodies on VSS."""
    name: str
    kind: str
    model: str
    width: float
    length: float
    series: int = 1
    parallel: int = 1

    @property
    def aspect(self):
        return self.parallel * self.width / (self.series * self.length)

    def about(self):
        return (f"{self.model}, unit W {self.width:g} L {self.length:g}, {self.series} in series, "
                f"{self.parallel} in parallel")

    def lines(self, top, gate=None):
        """The units, each chain from top down to node 0, gates on top unless another gate node is given."""
        gate = gate or top
        lines = []
        for chain in range(self.parallel):
            for unit in range(self.series):
                drain = top if unit == 0 else f"{top}_{chain}_{unit}"
                source = "0" if unit == self.series - 1 else f"{top}_{chain}_{unit + 1}"
                lines.append(f"X{top}_{chain}_{unit} {drain} {gate} {source} 0 {self.model} "
                             f"w={self.width:g} l={self.length:g}")
        return lines


SVT = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
NVT = "sky130_fd_pr__nfet_03v3_nvt"
# The candidates that the sizing chooses from, each swept near the W/L at which it will be built.
DEVICES = (
    Device("svt_l4", "svt", SVT, 0.8, 4),
    Device("svt_l6", "svt", SVT, 1.2, 6),
    Device("svt_l8", "svt", SVT, 1.6, 8),
    Device("svt_l10", "svt", SVT, 2.0, 10),
    Device("lvt_l4", "lvt", LVT, 0.84, 4),
    *(Device(f"nvt_n{count}", "nvt", NVT, 0.7, 0.9, series=count) for count in (8, 12, 16, 20, 24)),
)


@dataclass(frozen=True)
class Grid:
    """The temperatures and gate voltages of a kind of sweep, and the bias that its file header names."""
    title: str
    bias: str
    temps: tuple
    first_v: float
    last_v: float

    @property
    def points(self):
        return round((self.last_v - self.first_v) / STEP_V) + 1

    @property
    def gate(self):
        return self.first_v + numpy.arange(self.points) * STEP_V


ZTC = Grid("ZTC sweep", "diode-connected", TEMPS_C, 0.0, TOP_V)
WEAK = Grid("weak-inversion sweep", f"drain at {WEAK_DRAIN_V:g} V", (T0_C,), *WEAK_GATE_V)


@dataclass
class Sweep:
    """ID at every temperature (rows) and gate voltage (columns) of one device."""
    device: Device
    temps: numpy.ndarray
    gate: numpy.ndarray
    current: numpy.ndarray
    process: str

    def at_t0(self):
        """ID at T0, interpolated in log between the temperatures either side."""
        upper = int(numpy.searchsorted(self.temps, T0_C))
        low, high = self.temps[upper - 1], self.temps[upper]
        share = (T0_C - low) / (high - low)
        with numpy.errstate(divide="ignore", invalid="ignore"):
            logs = numpy.log(numpy.clip(self.current[[upper - 1, upper]], 1e-30, None))
        return numpy.exp(logs[0] + share * (logs[1] - logs[0]))

    def slope_t0(self):
        """dID/dT at T0 at every gate voltage, from a quadratic through the four temperatures around it."""
        return near_quadratic(self.current, T0_C, self.temps)[1]


def deck(cards, device):
    lines = [f"* {ZTC.title} of {device.name}: {device.about()}, {ZTC.bias}", *cards,
             "Vgate top 0 0", *device.lines("top"),
             ".control", "set num_threads=1",
             f"dc vgate 0 {TOP_V:g} {STEP_V:g} {TEMPERATURE_SWEEP}",
             "wrdata sweep.txt -i(vgate)", ".endc", ".end", ""]
    return "\n".join(lines)


def weak_deck(cards, device):
    lines = [f"* {WEAK.title} of {device.name}: {device.about()}, {WEAK.bias}", *cards, f".temp {T0_C:g}",
             f"Vdrain top 0 {WEAK_DRAIN_V:g}", "Vgate gate 0 0", *device.lines("top", "gate"),
             ".control", "set num_threads=1",
             f"dc vgate {WEAK.first_v:g} {WEAK.last_v:g} {STEP_V:g}",
             "wrdata sweep.txt -i(vdrain)", ".endc", ".end", ""]
    return "\n".join(lines)


def write(path, device, process, temps, gate, current, grid=ZTC):
    rows = [f"# {grid.title} of {device.name}: {device.about()}, {grid.bias}, {process}",
            f"# rows {len(temps) * len(gate)}", COLUMNS]
    for row, temp in enumerate(temps):
        rows += [f"{temp:g}\t{vg:.4f}\t{value:.9e}" for vg, value in zip(gate, current[row])]
    Path(path).write_text("\n".join(rows) + "\n")


def read_sweep(path, device, grid=ZTC):
    """A sweep file as write leaves it. A missing, truncated or garbled file, or one with a NaN, fails."""
    text = read(path)
    lines = text.splitlines()
    if len(lines) < 3 or not lines[0].startswith(f"# {grid.title} of {device.name}: {device.about()}, {grid.bias}, ") \
            or lines[2] != COLUMNS:
        raise ModelError(f"{path}: not a {grid.title} of {device.name}, {device.about()}")
    # A file cut inside its last number would still parse, so the last line must be whole.
    if not text.endswith("\n"):
        raise ModelError(f"{path}: the last line is cut off")
    try:
        declared = int(lines[1].removeprefix("# rows "))
        table = numpy.array([[float(word) for word in line.split("\t")] for line in lines[3:]])
    except ValueError:
        raise ModelError(f"{path}: a line is not three numbers") from None
    size = len(grid.temps) * grid.points
    if table.ndim != 2 or table.shape != (declared, 3) or declared != size:
        raise ModelError(f"{path}: expected {size} rows of three numbers, found {len(lines) - 3}")
    if not numpy.all(numpy.isfinite(table)):
        raise ModelError(f"{path}: a value is not a finite number")
    temps = table[::grid.points, 0]
    gate = table[:grid.points, 1]
    if not (numpy.allclose(temps, grid.temps) and numpy.allclose(table[:, 0], numpy.repeat(temps, grid.points))
            and numpy.allclose(table[:, 1], numpy.tile(gate, len(temps)))
            and numpy.allclose(gate, grid.gate, rtol=0, atol=1e-9)):
        raise ModelError(f"{path}: the rows do not follow the grid of temperatures and gate voltages")
    process = lines[0].rsplit(", ", 1)[-1]
    return Sweep(device, temps, gate, table[:, 2].reshape(len(temps), grid.points), process)


def points(path, log, grid=ZTC):
    """The gate voltages and currents that ngspice's wrdata wrote, every row two numbers."""
    size = len(grid.temps) * grid.points
    rows = [line.split() for line in read(path).splitlines() if line.strip()]
    if len(rows) != size or any(len(row) != 2 for row in rows):
        raise ModelError(f"{path}: expected {size} points of the sweep, see {log}")
    try:
        return numpy.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise ModelError(f"{path}: a value is not a number, see {log}") from None


def sweep(library, ngspice, folder, device, process="tt", grid=ZTC):
    """The device's sweep of one kind, run by ngspice and kept as a file beside the others."""
    suffix, write_deck = ("", deck) if grid == ZTC else ("_weak", weak_deck)
    run = Path(folder) / "runs" / f"{device.name}{suffix}"
    _, log = simulate(ngspice, run, "sweep", write_deck(corner_cards(library, process, "nom"), device))
    values = points(run / "sweep.txt", log, grid)
    path = Path(folder) / f"{device.name}{suffix}.tsv"
    write(path, device, process, grid.temps, values[:grid.points, 0],
          values[:, 1].reshape(len(grid.temps), grid.points), grid)
    return read_sweep(path, device, grid)


def sweeps(library, ngspice, folder, device, process="tt"):
    """The ZTC sweep and the weak-inversion sweep of a device."""
    return tuple(sweep(library, ngspice, folder, device, process, grid) for grid in (ZTC, WEAK))


def ztc_point(data):
    """V_GZ where dID/dT at T0 changes sign from rising to falling, and J_DZ, ID there per square."""
    slope = data.slope_t0()
    current = data.at_t0()
    lit = data.gate > 0.05
    crossings = [k for k in range(len(slope) - 1) if lit[k] and slope[k] > 0 >= slope[k + 1]]
    if len(crossings) != 1:
        raise ModelError(f"{data.device.name}: expected one ZTC point in the sweep, found {len(crossings)}")
    k = crossings[0]
    share = slope[k] / (slope[k] - slope[k + 1])
    gate = data.gate[k] + share * (data.gate[k + 1] - data.gate[k])
    density = math.exp(math.log(current[k]) + share * math.log(current[k + 1] / current[k])) / data.device.aspect
    return gate, density


def main(argv):
    args = arguments(__doc__, "analysis/sweeps").parse_args(argv[1:])
    try:
        library = combined_library(args.library)
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            jobs = [pool.submit(sweeps, library, args.ngspice, args.folder, device) for device in DEVICES]
            found = [job.result()[0] for job in jobs]
        crossings = [ztc_point(data) for data in found]
    except (ModelError, OSError) as error:
        print(f"ztc: FAIL: {error}")
        return 1
    print("device    W/L      V_GZ V   J_DZ uA/sq   device")
    for data, (gate, density) in zip(found, crossings):
        print(f"{data.device.name:<9} {data.device.aspect:.4f}  {gate:.4f}  {density * 1e6:10.3f}   "
              f"{data.device.about()}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
