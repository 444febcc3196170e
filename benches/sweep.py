"""Temperature, supply, AC and start-up benches of the reference, each from fresh ngspice operating points."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import card
import leaves

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "benches" / "check.ctl"
RAILS = ROOT / "benches" / "rails.ctl"
TEMPS_C = tuple(range(-40, 126, 5))
SUPPLIES_V = tuple(round(1.6 + 0.05 * step, 2) for step in range(9))
T0_C = 27.0
OUTPUTS = ("svt", "lvt", "nvt")
STARTUPS = ("startup", "startup_extracted_card", "startup_offset_extracted_card")
KINDS = ("temp", "card", "line", "psr", "psr_extracted", "psr_extracted_card", *STARTUPS)
# A smooth output bends by well under a millivolt between steps; a false point moves it by far more.
BEND_LIMIT_V = 1e-3
# Where a solve ends in a false state or overflows, a fresh run takes another path: a tighter tolerance,
# then ngspice's operating point by transient from every node at 0 V.
METHODS = ("", "option reltol=1e-5", "optran 0 0 0 100n 200u 0")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|out of range", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
# Near the running state at tt and 27 C, as in the op bench, so that a solve does not wander into a false state
# of the kit's resistor.
RUNNING = {"xdut.top": 0.68, "xdut.e1": 0.68, "xdut.xcore.e8": 0.625, "pbias": 0.755, "pcasc": 0.015,
           "xdut.nbias": 0.525, "xdut.stage1": 0.79, "xdut.xstartup.kick": 0.0, "vref_svt": 0.69, "vref_lvt": 0.58,
           "vref_nvt": 0.22}
# The start-up bench checks its running state with wider limits, because mismatch moves the op-amp offset by
# several millivolts. A dead core still gives a core figure near 1, and the resistor's false states kilovolts.
WIDE_CORE_LIMIT = 0.5
WIDE_OFFSET_LIMIT = 20e-3
RAMP_US = 10
HOLD_US = 200
# The error is the largest over the run's last 100 us, so that an output that still swings fails.
FINAL_US = 100
# Mirror units in each core branch. The release share is the start-up sense's current over one unit's.
BRANCH_UNITS = 4
STEP_NS = 20
MAX_STEP_NS = 100
SETTLE_LIMIT = 0.01
HIGH_LIMIT_V = 0.3
# Coupling through the cascode gates takes pcasc about 0.42 V below VSS for a moment at -40 C in a normal
# start, which is no false state. The kit's resistor trap gives tens of kilovolts.
LOW_LIMIT_V = -1.0
BACK_LIMIT_UA = 1.0
# Sign-off's header draws mismatch with this switch; the nominal copy sets it off.
MISMATCH_ON, MISMATCH_OFF = ".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0"


class SweepError(Exception):
    pass


def deck(header, netlist, celsius, supply, method, wide=False, nodeset=None):
    """One operating point at celsius and supply, printing the outputs only if it passes the check, which wide
    sets to the start-up bench's limits. The solve starts near the running state, or near nodeset where given."""
    limits = [f"set check_core_limit = {WIDE_CORE_LIMIT:g}",
              f"set check_offset_limit = {WIDE_OFFSET_LIMIT:g}"] if wide else []
    return "\n".join([
        f"* reference at {celsius:g} C and {supply:g} V", f".include {header}", f".include {netlist}",
        f"Vdd vdd 0 {supply:g}", "Xdut vdd 0 vref_svt vref_lvt vref_nvt pbias pcasc bias_ok ztcref",
        "Btemp temp_c 0 V=temper", *nodeset_lines(RUNNING | (nodeset or {})), ".control", "set num_threads=1", method,
        f"option temp = {celsius:g}", "op",
        "print all > nodes.txt", *limits, f"setcs sourcepath = ( $sourcepath {ROOT} )",
        f"source {CHECK}", "if $?check_miss", "  echo point: no figures", "else",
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


def solve(folder, header, netlist, celsius, supply, ngspice="ngspice", wide=False, nodeset=None):
    """The outputs at one point, by each method in turn until one passes the check."""
    folder.mkdir(parents=True, exist_ok=True)
    for index, method in enumerate(METHODS):
        (folder / "nodes.txt").unlink(missing_ok=True)
        path = folder / f"point_{index}.sp"
        path.write_text(deck(header, netlist, celsius, supply, method, wide, nodeset))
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
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([\w.#]+)\s*=\s*(\S+)\s*", line)
        if match and "#" not in match[1] and match[1] not in ("temp_c", "vdd"):
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SweepError(f"{path}: {match[1]} is {match[2]}, not a number") from None
    if "xdut.top" not in found:
        raise SweepError(f"{path}: no node voltages")
    return found


def nodeset_lines(voltages):
    return [".nodeset", *(f"+ v({name})={value:.12g}" for name, value in voltages.items())] if voltages else []


def ac_deck(header, netlist, supply, voltages):
    """The AC run on VDD, started from nodesets at the solved point, with the core checked at the point it used.

    The AC analysis solves its own operating point, and alone it can end in a false state. The sensing
    diodes keep that point's core figures in their state, where the control block reads them.
    """
    return "\n".join([
        f"* reference supply rejection at {supply:g} V", f".include {header}", f".include {netlist}",
        f"Vdd vdd 0 dc {supply:g} ac 1", "Xdut vdd 0 vref_svt vref_lvt vref_nvt pbias pcasc bias_ok ztcref",
        "Bcore 0 sense_core I=1e-6*(V(xdut.top)-V(xdut.xcore.e8))/(ln(8)*1.380649e-23*(temper+273.15)/1.602176634e-19)",
        "Dcore sense_core 0 sensor", "Boffset 0 sense_offset I=1e-9+1e-3*abs(V(xdut.top)-V(xdut.e1))",
        "Doffset sense_offset 0 sensor", ".model sensor d", *nodeset_lines(voltages),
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


def startup_deck(header, netlist, celsius, supply, data):
    """The transient from every node at 0 V up the supply ramp, printing the rail figures and the release share at
    its end, and writing the outputs into data. The netlist holds the sensors of sensed().

    ngspice starts a uic transient from any .nodeset values, so the deck holds none. It integrates by Gear's
    method at a tighter tolerance than sign-off's, because under the trapezoidal rule some samples' transients
    jumped into the false state of the kit's resistor at the moment the start-up let go, and under Gear's at
    sign-off's tolerance one did during the ramp.
    """
    end = RAMP_US + HOLD_US
    return "\n".join([
        f"* reference start-up at {celsius:g} C and {supply:g} V", f".include {header}", f".include {netlist}",
        f"Vdd vdd 0 pwl(0 0 {RAMP_US:g}u {supply:g})",
        "Xdut vdd 0 vref_svt vref_lvt vref_nvt pbias pcasc bias_ok ztcref", "Btemp temp_c 0 V=temper", ".control",
        "set num_threads=1", f"option temp = {celsius:g}", "option method=gear", "option reltol=1e-5",
        f"tran {STEP_NS:g}n {end:g}u 0 {MAX_STEP_NS:g}n uic", f"source {RAILS}",
        "let back_ua = 1e6*vecmax(i(vdd))",
        f"meas tran sense_current find i(v.xdut.xstartup.vsense_current) at={end:g}u",
        f"meas tran branch_current find i(v.xdut.vbranch_current) at={end:g}u",
        f"let release_share = {BRANCH_UNITS}*sense_current/branch_current",
        "print check_high check_low back_ua release_share",
        f"wrdata {data} v(vref_svt) v(vref_lvt) v(vref_nvt)", ".endc", ".end", ""])


def rewired(found, lines, name, pattern, replacement, source, missing, where):
    """Applies pattern to each line of the subcircuit name and adds source before its .ends, in place."""
    if name not in found:
        raise SweepError(f"{where} defines no {name} subcircuit")
    first, last, _ = found[name]
    count = 0
    for number in range(first + 1, last):
        lines[number], hits = pattern.subn(replacement, lines[number])
        count += hits
    if not count:
        raise SweepError(f"the {name} subcircuit of {where} has {missing}")
    lines.insert(last, source)


def copy(folder, name, lines, heading):
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {heading}, written by benches/sweep.py\n" + "\n".join(lines) + "\n")
    return path


def sensed(folder, netlist):
    """The netlist with a 0 V source in the drain of each start-up sense unit on OK and one in the mirror's e1
    branch, whose currents give the release share."""
    found, lines = leaves.blocks(leaves.read(netlist, "netlist"), netlist)
    sensors = [("startup", r"^(X\S+\s+)OK(\s+NBIAS\s+\S+\s+\S+\s+nfet_\w+\s*)$", r"\1OK_SENSE\2",
                "Vsense_current OK OK_SENSE 0", "no nfet on NBIAS that pulls OK down"),
               ("ztcref", r"^(Xmirror\s+)e1(\s.*\smirror\s*)$", r"\1e1_branch\2", "Vbranch_current e1_branch e1 0",
                "no Xmirror on e1")]
    # The later block first, so that the earlier one's lines keep their numbers
    sensors.sort(key=lambda sensor: found.get(sensor[0], (0,))[0], reverse=True)
    for name, pattern, replacement, source, missing in sensors:
        rewired(found, lines, name, re.compile(pattern, re.I), replacement, source, missing, netlist)
    return copy(folder, "sensed.spice", lines, f"{netlist} with current sensors for the release share")


def rail_figures(log, where):
    """The highest node above VDD, the lowest node, the current back into VDD and the release share that the
    transient printed."""
    found = dict(FIGURE.findall(log))
    names = ("check_high", "check_low", "back_ua", "release_share")
    if missing := [name for name in names if name not in found]:
        raise SweepError(f"the transient printed no {' '.join(missing)}; see {where}")
    try:
        values = [float(found[name]) for name in names]
    except ValueError:
        raise SweepError(f"the transient printed a figure that is not a number; see {where}") from None
    if not all(math.isfinite(value) for value in values):
        raise SweepError(f"the transient printed a figure that is not finite; see {where}")
    return values


def waveform(path):
    """Time in microseconds and the three outputs, from a wrdata file of three time and value pairs a row."""
    if not path.exists():
        raise SweepError(f"the transient wrote no {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}:{number} holds a value that is not a number") from None
        if len(values) != 2 * len(OUTPUTS):
            raise SweepError(f"{path}:{number} holds {len(values)} values, not {2 * len(OUTPUTS)}")
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number} holds a value that is not finite")
        rows.append((1e6 * values[0], values[1::2]))
    if not rows:
        raise SweepError(f"{path} is empty")
    return rows


def nominal_nodes(folder, header, netlist, temp_c, vdd, ngspice="ngspice"):
    """The node voltages of the point without mismatch, where the header draws mismatch, and otherwise none.

    The solve of a mismatch sample from source stepping alone ends in a dead core or a false state of the
    kit's resistor in some samples at -40 C, and from these nodesets it goes straight to its running state.
    The copy keeps the header's includes, which sign-off writes as absolute paths.
    """
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise SweepError(f"the header {header} cannot be read: {error.strerror}") from None
    if MISMATCH_ON not in text:
        return None
    folder.mkdir(parents=True, exist_ok=True)
    nominal = folder / "nominal.spice"
    nominal.write_text(text.replace(MISMATCH_ON, MISMATCH_OFF))
    solve(folder / "nominal", str(nominal), netlist, temp_c, vdd, ngspice)
    return nodes(folder / "nominal" / "nodes.txt")


def startup(folder, header, netlist, temp_c, vdd, ngspice="ngspice"):
    """The largest output error against the running state over the end of the start-up transient, the time it
    last stood above the settle limit, and the release share at the end, on a netlist that sensed() wrote."""
    running = solve(folder / "running", header, netlist, temp_c, vdd, ngspice, wide=True,
                    nodeset=nominal_nodes(folder, header, netlist, temp_c, vdd, ngspice))
    if not all(running[output] for output in OUTPUTS):
        raise SweepError(f"the running state has an output at 0 V: {running}")
    path, data = folder / "startup.sp", folder / "startup.txt"
    data.unlink(missing_ok=True)
    path.write_text(startup_deck(header, netlist, temp_c, vdd, data.name))
    done = run(ngspice, path)
    log = done.stdout + done.stderr
    (folder / "startup.log").write_text(log)
    if done.returncode or ERROR.search(log):
        raise SweepError(f"the transient failed; see {folder / 'startup.log'}")
    high, low, back, share = rail_figures(log, folder / "startup.log")
    if high >= HIGH_LIMIT_V or low <= LOW_LIMIT_V or back >= BACK_LIMIT_UA:
        raise SweepError(f"the transient reached a false state: a node {high:.4g} V above VDD, the lowest at "
                         f"{low:.4g} V, {back:.4g} uA back into VDD")
    rows = waveform(data)
    if not math.isclose(rows[-1][0], RAMP_US + HOLD_US, rel_tol=1e-6):
        raise SweepError(f"the transient stopped at {rows[-1][0]:g} us, not {RAMP_US + HOLD_US:g} us")
    errors = [(time, max(abs(volts / running[output] - 1) for output, volts in zip(OUTPUTS, values)))
              for time, values in rows]
    unsettled = [time for time, error in errors if error > SETTLE_LIMIT]
    # A picosecond's slack, because times come back in seconds
    final = max(error for time, error in errors if time >= RAMP_US + HOLD_US - FINAL_US - 1e-6)
    if not share > 0:
        raise SweepError(f"the release share is {share:.4g}, not positive; see {folder / 'startup.log'}")
    return {"final_err_pct": 100 * final, "settle_us": unsettled[-1] if unsettled else 0.0, "release_share": share}


def offset_sense(folder, header, netlist):
    """The netlist with a source of sense_offset volts, a parameter of the header, in series with the gate of
    each nfet on NBIAS in the start-up, which raises the sense's current as a mismatch would."""
    try:
        defined = re.search(r"^\.param\s+sense_offset\s*=", Path(header).read_text(), re.M | re.I)
    except OSError as error:
        raise SweepError(f"the header {header} cannot be read: {error.strerror}") from None
    if not defined:
        raise SweepError("the header sets no sense_offset, which the row's at must give")
    found, lines = leaves.blocks(leaves.read(netlist, "netlist"), netlist)
    rewired(found, lines, "startup", re.compile(r"^(X\S+\s+\S+\s+)NBIAS(\s+\S+\s+\S+\s+nfet_\w+\s*)$", re.I),
            r"\1SENSE_GATE\2", "Vsense_offset SENSE_GATE NBIAS {sense_offset}", "no nfet on NBIAS", netlist)
    return copy(folder, "offset.spice", lines, f"{netlist} with an offset on the start-up's sense")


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
    supply, supply rejection on the leaf subcircuits or on Magic's extracted leaf cells, or start-up on the leaf
    subcircuits or, under the card's law, on the extracted leaf cells with or without an offset on its sense."""
    if kind == "psr":
        return psr(folder, header, netlist, temp_c, vdd, ngspice)
    if kind in ("psr_extracted", "psr_extracted_card"):
        netlist = leaves.prepare(folder, netlist)
        if kind == "psr_extracted_card":
            netlist, _ = card.prepare(folder, header, netlist)
        return psr(folder, header, netlist, temp_c, vdd, ngspice)
    if kind in STARTUPS:
        extracted = kind != "startup"
        if extracted:
            netlist = leaves.prepare(folder, netlist)
        netlist = sensed(folder, netlist)
        if kind == "startup_offset_extracted_card":
            netlist = offset_sense(folder, header, netlist)
        if extracted:
            netlist, _ = card.prepare(folder, header, netlist)
        return startup(folder, header, netlist, temp_c, vdd, ngspice)
    if kind == "card":
        netlist, _ = card.prepare(folder, header, netlist)
    over_temperature = kind in ("temp", "card")
    if over_temperature:
        points = [(celsius, vdd) for celsius in TEMPS_C]
    elif kind == "line":
        points = [(temp_c, supply) for supply in SUPPLIES_V]
    else:
        raise SweepError(f"no sweep named {kind}; it is {', '.join(KINDS[:-1])} or {KINDS[-1]}")
    # Each point starts from the node voltages of the one before, which keeps the solve off the resistor's
    # false states where the typical nodesets alone do not.
    results, nodeset = [], None
    for celsius, supply in points:
        point = folder / f"{kind}_{celsius:g}_{supply:g}"
        results.append(solve(point, header, netlist, celsius, supply, ngspice, nodeset=nodeset))
        nodeset = nodes(point / "nodes.txt")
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
        print(f"usage: sweep.py {'|'.join(KINDS)} "
              "(run by signoff, which sets SIGNOFF_HEADER, _NETLIST, _DIR, _TEMP, _VDD)")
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
    except (SweepError, card.CardError, leaves.LeavesError) as error:
        print(f"sweep: FAIL: {error}")
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
