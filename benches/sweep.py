"""Temperature, supply and AC sweeps of the reference, each from fresh ngspice operating points."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import card

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "benches" / "check.ctl"
TEMPS_C = tuple(range(-40, 126, 5))
SUPPLIES_V = tuple(round(1.6 + 0.05 * step, 2) for step in range(9))
T0_C = 27.0
OUTPUTS = ("svt", "lvt", "nvt")
# A smooth output bends by well under a millivolt between steps; a false point moves it by far more.
BEND_LIMIT_V = 1e-3
# Where a solve ends in a false state or overflows, a fresh run takes another path: a tighter tolerance,
# then ngspice's operating point by transient from every node at 0 V.
METHODS = ("", "option reltol=1e-5", "optran 0 0 0 100n 200u 0")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|out of range", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class SweepError(Exception):
    pass


def deck(header, netlist, celsius, supply, method):
    """One operating point at celsius and supply, printing the outputs only if it passes the check."""
    return "\n".join([
        f"* reference at {celsius:g} C and {supply:g} V", f".include {header}", f".include {netlist}",
        f"Vdd vdd 0 {supply:g}", "Xdut vdd 0 vref_svt vref_lvt vref_nvt pbias pcasc bias_ok ztcref",
        "Btemp temp_c 0 V=temper", ".control", "set num_threads=1", method, f"option temp = {celsius:g}", "op",
        "print all > nodes.txt", f"source {CHECK}", "if $?check_miss", "  echo point: no figures", "else",
        "  let svt = v(vref_svt)", "  let lvt = v(vref_lvt)", "  let nvt = v(vref_nvt)", "  let idd = -i(vdd)",
        "  print svt lvt nvt idd", "end", ".endc", ".end", ""])


def figures(log):
    """The printed outputs of one point, or None where the point printed none or ngspice failed."""
    if ERROR.search(log):
        return None
    found = dict(FIGURE.findall(log))
    if not found:
        return None
    if set(found) != {*OUTPUTS, "idd"}:
        raise SweepError(f"a point printed {sorted(found)}, not {[*OUTPUTS, 'idd']}")
    try:
        values = {name: float(text) for name, text in found.items()}
    except ValueError:
        raise SweepError(f"a point printed a figure that is not a number: {found}") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise SweepError(f"a point printed a figure that is not finite: {found}")
    return values


def run(ngspice, path):
    try:
        return subprocess.run([ngspice, "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                              timeout=600)
    except FileNotFoundError:
        raise SweepError(f"{ngspice} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SweepError(f"{path} ran past 600 s") from None


def solve(folder, header, netlist, celsius, supply, ngspice="ngspice"):
    """The outputs at one point, by each method in turn until one passes the check."""
    folder.mkdir(parents=True, exist_ok=True)
    for index, method in enumerate(METHODS):
        path = folder / f"point_{index}.sp"
        path.write_text(deck(header, netlist, celsius, supply, method))
        done = run(ngspice, path)
        log = done.stdout + done.stderr
        (folder / f"point_{index}.log").write_text(log)
        values = figures(log) if done.returncode == 0 else None
        if values:
            return values
    raise SweepError(f"no method solved the point at {celsius:g} C and {supply:g} V; see {folder}")


def nodes(path):
    """The node voltages of a solved point, from ngspice's print of every vector after op."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*([\w.#]+)\s*=\s*(\S+)\s*", line)
        if match and "#" not in match[1] and match[1] not in ("temp_c", "vdd"):
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SweepError(f"{path}: {match[1]} is {match[2]}, not a number") from None
    if "xdut.top" not in found:
        raise SweepError(f"{path}: no node voltages")
    return found


def ac_deck(header, netlist, supply, voltages):
    """The AC run on VDD, started from nodesets at the solved point, with the core checked at the point it used.

    The AC analysis solves its own operating point, and alone it can end in a false state. The sensing
    diodes keep that point's core figures in their state, where the control block reads them.
    """
    nodeset = [f"+ v({name})={value:.12g}" for name, value in voltages.items()]
    return "\n".join([
        f"* reference supply rejection at {supply:g} V", f".include {header}", f".include {netlist}",
        f"Vdd vdd 0 dc {supply:g} ac 1", "Xdut vdd 0 vref_svt vref_lvt vref_nvt pbias pcasc bias_ok ztcref",
        "Bcore 0 sense_core I=1e-6*(V(xdut.top)-V(xdut.xcore.e8))/(ln(8)*1.380649e-23*(temper+273.15)/1.602176634e-19)",
        "Dcore sense_core 0 sensor", "Boffset 0 sense_offset I=1e-9+1e-3*abs(V(xdut.top)-V(xdut.e1))",
        "Doffset sense_offset 0 sensor", ".model sensor d", ".nodeset", *nodeset,
        ".control", "set num_threads=1", "ac dec 10 10 100meg",
        "let core = @dcore[id]/1e-6", "let offset = (@doffset[id] - 1e-9)/1e-3", "print core offset",
        *(f"meas ac psr{frequency}_{output}_db find vdb(vref_{output}) at={hertz}"
          for frequency, hertz in (("100", "100"), ("10m", "10meg")) for output in OUTPUTS),
        ".endc", ".end", ""])


def psr(folder, header, netlist, temp_c, vdd, ngspice="ngspice"):
    """Supply rejection of each output at 100 Hz and 10 MHz, on the operating point that solve() found."""
    point = folder / "psr"
    solve(point, header, netlist, temp_c, vdd, ngspice)
    path = point / "ac.sp"
    path.write_text(ac_deck(header, netlist, vdd, nodes(point / "nodes.txt")))
    done = run(ngspice, path)
    log = done.stdout + done.stderr
    (point / "ac.log").write_text(log)
    if done.returncode or ERROR.search(log):
        raise SweepError(f"the AC run failed; see {point / 'ac.log'}")
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)\s*$", log, re.M)}
    if "core" not in found or "offset" not in found:
        raise SweepError(f"the AC run printed no core figures; see {point / 'ac.log'}")
    if abs(found["core"] - 1) >= 0.05 or found["offset"] >= 1e-3:
        raise SweepError(f"the AC run solved a false point: core {found['core']:.4g}, offset {found['offset']:.4g} V")
    names = [f"psr{frequency}_{output}_db" for frequency in ("100", "10m") for output in OUTPUTS]
    if missing := [name for name in names if name not in found]:
        raise SweepError(f"the AC run printed no {' '.join(missing)}")
    return {name: found[name] for name in names}


def bend(values):
    """The largest second difference of a swept output."""
    if len(values) < 3:
        raise SweepError(f"a sweep of {len(values)} points has no second difference")
    return max(abs(values[k + 1] - 2 * values[k] + values[k - 1]) for k in range(1, len(values) - 1))


def at(points, values, where):
    """Linear interpolation of values over increasing points."""
    for k in range(len(points) - 1):
        if points[k] <= where <= points[k + 1]:
            return values[k] + (where - points[k]) / (points[k + 1] - points[k]) * (values[k + 1] - values[k])
    raise SweepError(f"{where:g} lies outside the sweep {points[0]:g} to {points[-1]:g}")


def tc_eff_ppm(temps, volts, t0=T0_C):
    """Equation (10) of the ZTC paper: the spread over the range, over the range and the value at T0."""
    return 1e6 * (max(volts) - min(volts)) / ((temps[-1] - temps[0]) * at(temps, volts, t0))


def line_sensitivity_pct(supplies, volts):
    """Equation (11) with the sweep's end points, in %/V, as a magnitude."""
    return 100 * abs(volts[-1] - volts[0]) / ((supplies[-1] - supplies[0]) * volts[0])


def sweep(kind, folder, header, netlist, temp_c, vdd, ngspice="ngspice"):
    """The figures of one bench: TC_eff over temperature under either resistor law, line sensitivity over
    supply, or supply rejection."""
    if kind == "psr":
        return psr(folder, header, netlist, temp_c, vdd, ngspice)
    if kind == "card":
        netlist, _ = card.prepare(folder, header, netlist)
    over_temperature = kind in ("temp", "card")
    if over_temperature:
        points = [(celsius, vdd) for celsius in TEMPS_C]
    elif kind == "line":
        points = [(temp_c, supply) for supply in SUPPLIES_V]
    else:
        raise SweepError(f"no sweep named {kind}; it is temp, card, line or psr")
    results = [solve(folder / f"{kind}_{celsius:g}_{supply:g}", header, netlist, celsius, supply, ngspice)
               for celsius, supply in points]
    axis = [point[0] if over_temperature else point[1] for point in points]
    printed = {}
    for output in OUTPUTS:
        volts = [result[output] for result in results]
        if (largest := bend(volts)) > BEND_LIMIT_V:
            raise SweepError(f"vref_{output} bends by {largest * 1e3:.3f} mV between steps, a false point")
        if over_temperature:
            printed[f"tc_{output}_ppm"] = tc_eff_ppm(axis, volts)
        else:
            printed[f"ls_{output}_pct"] = line_sensitivity_pct(axis, volts)
    if over_temperature:
        printed["idd125_ua"] = 1e6 * results[-1]["idd"]
    return printed


def main(argv):
    if len(argv) != 2:
        print("usage: sweep.py temp|card|line|psr (run by signoff, which sets SIGNOFF_HEADER, _NETLIST, _DIR, _TEMP, _VDD)")
        return 2
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SweepError(f"{' '.join(missing)} not set")
        try:
            temp_c, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise SweepError("SIGNOFF_TEMP and SIGNOFF_VDD must be numbers") from None
        printed = sweep(argv[1], Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                        os.environ["SIGNOFF_NETLIST"], temp_c, vdd)
    except (SweepError, card.CardError) as error:
        print(f"sweep: FAIL: {error}")
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
