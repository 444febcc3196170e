"""Unit tests of benches/sweep.py, with a stand-in for ngspice."""
import importlib.util
import os
import re
import sys
from pathlib import Path

import leaves
import pytest
from test_leaves import extracted, schematic

SPEC = importlib.util.spec_from_file_location("sweep", Path(__file__).resolve().parents[1] / "benches" / "sweep.py")
sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep)
SweepError = sweep.SweepError
CASES = Path(__file__).resolve().parent / "cases" / "card"

PRELUDE = r'''
import re
import sys
from pathlib import Path

deck = Path(sys.argv[2]).read_text()
lines = deck.splitlines()
method = lines[lines.index("set num_threads=1") + 1]
ac = "ac dec" in deck
startup = " uic" in deck
nominal = Path(re.search(r"^\.include (\S+)$", deck, re.M)[1]).name == "nominal.spice"
if not ac:
    celsius, supply = map(float, re.match(r"\* reference (?:start-up )?at (\S+) C and (\S+) V", deck).groups())


def print_nodes():
    """Write the node voltages of an operating point deck as ngspice's print all does."""
    if "print all > nodes.txt" in lines:
        top = 0.653 + celsius / 1000 + (supply - 1.8) / 10
        Path("nodes.txt").write_text(
            f"temp_c = {celsius:e}\nvdd = {supply:e}\nvdd#branch = -2.000000e-06\nxdut.top = {top:e}\n"
            f"xdut.e1 = {top - 4e-4:e}\nxdut.xcore.e8 = {top - 0.055:e}\nxdut.xmirror.d1 = {supply - 0.6:e}\n")


def point(volts=1.2, idd=2e-6):
    print(f"svt = {volts!r}\nlvt = {0.9 * volts!r}\nnvt = {0.8 * volts!r}\nidd = {idd!r}")


def data():
    return Path(re.search(r"^wrdata (\S+) ", deck, re.M)[1])


def start(rows, high=0.1, low=-0.42, back=0.05, share=0.2, omit=None, written=True):
    """Write rows of time and the three outputs as wrdata does, and print the rail figures and the release share."""
    if written:
        data().write_text("".join(f" {t!r} {s!r} {t!r} {l!r} {t!r} {n!r}\n" for t, s, l, n in rows))
    for name, value in (("check_high", high), ("check_low", low), ("back_ua", back), ("release_share", share)):
        if name != omit:
            print(f"{name} = {value}")


def garble(row, change):
    """Apply change to the fields of one row of the wrdata file."""
    rows = data().read_text().splitlines()
    rows[row] = " ".join(change(rows[row].split()))
    data().write_text("\n".join(rows) + "\n")


def rewrite(change):
    """Apply change to the text of the node voltages."""
    Path("nodes.txt").write_text(change(Path("nodes.txt").read_text()))


'''
NODES = "temp_c = 2.7e+01\nvdd = 1.8e+00\nvdd#branch = -2.0e-06\nxdut.top = 6.5e-01\nxdut.e1 = 6.5e-01\n"
PSR = {f"psr{frequency}_{output}_db": -60.0 - index
       for index, (frequency, output) in enumerate((f, o) for f in ("100", "10m") for o in sweep.OUTPUTS)}
GOOD = "svt = 1.2\nlvt = 1.1\nnvt = 1.0\nidd = 2e-06\n"
# Headers as sign-off writes them, less the kit's model files
PLAIN = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1\n.temp -40\n.param vdd=1.8\n"
MISMATCH = "* tt_sample_3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=3\n.temp -40\n.param vdd=1.8\n"


def fake(tmp_path, body, printed="True"):
    """A stand-in for ngspice that reads its deck, prints the node voltages of an operating point where printed
    holds, and runs body in Python; returns its path."""
    path = tmp_path / "ngspice"
    path.write_text(f"#!{sys.executable} -S\n{PRELUDE}if {printed}:\n    print_nodes()\n{body}\n")
    path.chmod(0o755)
    return str(path)


def solve(tmp_path, body):
    return sweep.solve(tmp_path / "point", "models.lib", "cells.sp", 27, 1.8, fake(tmp_path, body))


def run(tmp_path, kind, body, printed="True"):
    return sweep.sweep(kind, tmp_path / "run", "models.lib", "cells.sp", 27.0, 1.8, fake(tmp_path, body, printed))


# figures
def test_figures_of_a_good_log():
    assert sweep.figures("Note: done\n" + GOOD) == {"svt": 1.2, "lvt": 1.1, "nvt": 1.0, "idd": 2e-6}


@pytest.mark.parametrize("log", ["point: no figures\n", "Error: no convergence\n" + GOOD, "",
                                 GOOD + "simulation(s) aborted\n"], ids=["no figures", "error", "empty", "aborted"])
def test_figures_of_a_failed_point_are_none(log):
    assert sweep.figures(log) is None


@pytest.mark.parametrize("log, message", [
    ("svt = 1.2\nlvt = 1.1\nidd = 2e-06\n", r"printed \['idd', 'lvt', 'svt'\]"),
    (GOOD + "extra = 1\n", r"printed \['extra', "),
    (GOOD.replace("1.1", "1.1V"), "not a number"),
    (GOOD.replace("1.1", "nan"), "not finite"),
    (GOOD.replace("1.1", "inf"), "not finite"),
], ids=["subset", "extra", "garbled", "nan", "inf"])
def test_figures_of_a_garbled_log_fail(log, message):
    with pytest.raises(SweepError, match=message):
        sweep.figures(log)


# nodes
def test_nodes_skip_branches_and_sources(tmp_path):
    (tmp_path / "nodes.txt").write_text(NODES)
    assert sweep.nodes(tmp_path / "nodes.txt") == {"xdut.top": 0.65, "xdut.e1": 0.65}


def test_nodes_without_the_core_fail(tmp_path):
    (tmp_path / "nodes.txt").write_text(NODES.replace("xdut.top", "xdut.bottom"))
    with pytest.raises(SweepError, match="no node voltages"):
        sweep.nodes(tmp_path / "nodes.txt")


# bend
@pytest.mark.parametrize("values", [[0, 3, 0, 0, 1, 0], [0, 1, 0, 0, 3, 0], [0, -3, 0, 0, 1, 0], [0, 1, 0, 0, -3, 0]],
                         ids=["first", "last", "first falling", "last falling"])
def test_bend_is_the_largest_second_difference(values):
    assert sweep.bend(values) == 6


def test_bend_of_a_line_is_zero():
    assert sweep.bend([1.0, 2.0, 3.0]) == 0


@pytest.mark.parametrize("values", [[], [1.2], [1.2, 1.3]])
def test_bend_of_fewer_than_three_points_fails(values):
    with pytest.raises(SweepError, match="no second difference"):
        sweep.bend(values)


# interpolation
@pytest.mark.parametrize("where, value", [(-40, 1.0), (27, 1.2), (125, 0.5), (25, 1.1)])
def test_at_interpolates(where, value):
    assert sweep.at([-40, 25, 30, 125], [1.0, 1.1, 1.35, 0.5], where) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("where", [-40.001, 125.001])
def test_at_outside_the_range_fails(where):
    with pytest.raises(SweepError, match="outside the sweep"):
        sweep.at([-40, 25, 30, 125], [1.0, 1.1, 1.35, 0.5], where)


# TC_eff by hand
@pytest.mark.parametrize("volts", [[1.1683, 1.0, 1.05, 1.01], [1.01, 1.0, 1.05, 1.1683],
                                   [1.04, 1.0, 1.05, 0.8817], [0.8817, 1.0, 1.05, 1.04]],
                         ids=["greatest first", "greatest last", "least last", "least first"])
def test_tc_eff_by_hand(volts):
    # V(27) = 1.02, spread 0.1683 V over 165 K
    assert sweep.tc_eff_ppm([-40, 25, 30, 125], volts) == pytest.approx(1000, rel=1e-9)


# line sensitivity by hand
@pytest.mark.parametrize("end", [1.255, 1.245], ids=["rising", "falling"])
def test_line_sensitivity_by_hand(end):
    volts = [1.25 + (end - 1.25) * step / 8 for step in range(9)]
    assert sweep.line_sensitivity_pct(sweep.SUPPLIES_V, volts) == pytest.approx(1.0, rel=1e-9)


def test_the_sweeps_span_the_paper_ranges():
    assert (sweep.TEMPS_C[0], sweep.TEMPS_C[-1], sweep.SUPPLIES_V[0], sweep.SUPPLIES_V[-1]) == (-40, 125, 1.6, 2.0)
    assert {25, 30} <= set(sweep.TEMPS_C)


# retries
@pytest.mark.parametrize("solved", range(len(sweep.METHODS)))
def test_retry_takes_the_next_method(tmp_path, solved):
    body = f'if method == {sweep.METHODS[solved]!r}:\n    point(1.3)\nelse:\n    print("point: no figures")'
    assert solve(tmp_path, body) == {"svt": 1.3, "lvt": 0.9 * 1.3, "nvt": 0.8 * 1.3, "idd": 2e-6}
    for index, method in enumerate(sweep.METHODS[:solved + 1]):
        lines = (tmp_path / "point" / f"point_{index}.sp").read_text().splitlines()
        assert lines[lines.index("set num_threads=1") + 1] == method
    assert not (tmp_path / "point" / f"point_{solved + 1}.sp").exists()


@pytest.mark.parametrize("failure", ['print("point: no figures")', 'point(); sys.exit(1)',
                                     'print("Error: singular matrix")'], ids=["no figures", "exit 1", "error"])
def test_a_failed_first_method_is_retried(tmp_path, failure):
    body = f'if method == "":\n    {failure}\nelse:\n    point(1.3)'
    assert solve(tmp_path, body)["svt"] == 1.3


def test_every_method_failing_fails(tmp_path):
    with pytest.raises(SweepError, match="no method solved the point at 27 C and 1.8 V"):
        solve(tmp_path, 'print("point: no figures")')
    assert len(list((tmp_path / "point").glob("point_*.log"))) == len(sweep.METHODS)


def test_a_garbled_point_fails(tmp_path):
    with pytest.raises(SweepError, match="not a number"):
        solve(tmp_path, 'print("svt = 1.2\\nlvt = 1.1\\nnvt = oops\\nidd = 2e-06")')


def test_a_missing_ngspice_fails(tmp_path):
    with pytest.raises(SweepError, match="not on PATH"):
        sweep.solve(tmp_path, "models.lib", "cells.sp", 27, 1.8, str(tmp_path / "nowhere"))


# sweeps
def test_temperature_sweep(tmp_path):
    body = "point(1.2 + 1.2e-6 * (celsius - 27), 2e-6 if celsius == 125 else 1e-6)"
    printed = run(tmp_path, "temp", body)
    assert printed == pytest.approx({"tc_svt_ppm": 1.0, "tc_lvt_ppm": 1.0, "tc_nvt_ppm": 1.0, "idd125_ua": 2.0},
                                    rel=1e-9)


def card_header(tmp_path):
    (tmp_path / "kit.spice").write_text(".subckt sky130_fd_pr__res_xhigh_po r0 r1 sub w=1 l=1\n"
                                        "rbody r0 r1 resbody r = {rbody*(1+abs(v(r0,r1)))}\n"
                                        ".model resbody r tc1 = -2.47e-3 tc2 = 2.7e-6 tnom = 25\n.ends\n")
    (tmp_path / "header.spice").write_text(".include kit.spice\n")
    return str(tmp_path / "header.spice")


def test_card_sweep_runs_on_the_card_netlist(tmp_path):
    body = ("assert f'.include {Path.cwd().parent / \"card.spice\"}' in lines, lines\n"
            "point(1.2 + 1.2e-6 * (celsius - 27), 2e-6 if celsius == 125 else 1e-6)")
    printed = sweep.sweep("card", tmp_path / "run", card_header(tmp_path), str(CASES / "units.spice"), 27.0, 1.8,
                          fake(tmp_path, body))
    assert printed == pytest.approx({"tc_svt_ppm": 1.0, "tc_lvt_ppm": 1.0, "tc_nvt_ppm": 1.0, "idd125_ua": 2.0},
                                    rel=1e-9)
    assert "card_res_xhigh_po_1p41" in (tmp_path / "run" / "card.spice").read_text()


def test_card_sweep_on_a_netlist_without_the_resistor_fails(monkeypatch, capsys, tmp_path):
    for variable, value in {"SIGNOFF_HEADER": card_header(tmp_path),
                            "SIGNOFF_NETLIST": str(CASES / "no_resistor.spice"), "SIGNOFF_DIR": str(tmp_path / "run"),
                            "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(variable, value)
    assert sweep.main(["sweep.py", "card"]) == 1
    assert "sweep: FAIL:" in capsys.readouterr().out and not (tmp_path / "run" / "card_-40_1.8").exists()


def test_line_sweep(tmp_path):
    printed = run(tmp_path, "line", "point(1.25 + 0.0125 * (supply - 1.6))")
    assert printed == pytest.approx({"ls_svt_pct": 1.0, "ls_lvt_pct": 1.0, "ls_nvt_pct": 1.0}, rel=1e-9)


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)], ids=["inside", "past"])
def test_bend_against_the_limit(tmp_path, share, passes):
    # bend twice the bump
    bump = share * sweep.BEND_LIMIT_V / 2
    body = f"point(1.25 + ({bump!r} if supply == 1.8 else 0))"
    if passes:
        assert run(tmp_path, "line", body)["ls_svt_pct"] == pytest.approx(0)
    else:
        with pytest.raises(SweepError, match="vref_svt bends by 1.010 mV"):
            run(tmp_path, "line", body)


def test_an_unknown_sweep_fails(tmp_path):
    with pytest.raises(SweepError, match="no sweep named dc"):
        run(tmp_path, "dc", "point()")


# supply rejection
def psr_body(core="1.0", offset="1e-05", drop=None):
    log = f"core = {core}\noffset = {offset}\n" + "".join(
        f"{name} = {value}\n" for name, value in PSR.items() if name != drop)
    return f'if ac:\n    print({log!r})\nelse:\n    Path("nodes.txt").write_text({NODES!r})\n    point()'


def test_psr_returns_the_six_figures(tmp_path):
    assert run(tmp_path, "psr", psr_body()) == PSR
    assert "+ v(xdut.top)=0.65" in (tmp_path / "run" / "psr" / "ac.sp").read_text().splitlines()


@pytest.mark.parametrize("core, offset", [("0.5", "1e-05"), ("1.06", "1e-05"), ("1.0", "2e-03")],
                         ids=["low core", "high core", "offset"])
def test_psr_on_a_false_point_fails(tmp_path, core, offset):
    with pytest.raises(SweepError, match="false point"):
        run(tmp_path, "psr", psr_body(core, offset))


def test_psr_without_a_figure_fails(tmp_path):
    with pytest.raises(SweepError, match="printed no psr10m_nvt_db"):
        run(tmp_path, "psr", psr_body(drop="psr10m_nvt_db"))


def test_psr_without_core_figures_fails(tmp_path):
    with pytest.raises(SweepError, match="no core figures"):
        run(tmp_path, "psr", psr_body(core="nan"))


# supply rejection on the extracted leaf cells
def test_psr_extracted_runs_on_the_extracted_leaves(monkeypatch, tmp_path):
    monkeypatch.setattr(leaves, "EXTRACTED", extracted(tmp_path / "leaf"))
    (tmp_path / "cells.sp").write_text(schematic())
    body = "assert any(line.endswith('/run/leaves.spice') for line in lines), lines\n" + psr_body()
    printed = sweep.sweep("psr_extracted", tmp_path / "run", "models.lib", str(tmp_path / "cells.sp"), 27.0, 1.8,
                          fake(tmp_path, body))
    assert printed == PSR
    assert "untied_substrate" in (tmp_path / "run" / "leaves.spice").read_text()


def kit_resistor(leaf, text):
    """The extracted resistor leaf calling the kit's subcircuit, as Magic writes it, and the rest unchanged."""
    return text.replace(f"kit_{leaf}", "sky130_fd_pr__res_xhigh_po_1p41 l=9.115") if leaf.startswith("res") else text


def test_psr_extracted_card_runs_on_the_card_netlist_of_the_extracted_leaves(monkeypatch, tmp_path):
    monkeypatch.setattr(leaves, "EXTRACTED", extracted(tmp_path / "leaf", kit_resistor))
    (tmp_path / "cells.sp").write_text(schematic())
    body = "assert any(line.endswith('/run/card.spice') for line in lines), lines\n" + psr_body()
    printed = sweep.sweep("psr_extracted_card", tmp_path / "run", card_header(tmp_path), str(tmp_path / "cells.sp"),
                          27.0, 1.8, fake(tmp_path, body))
    assert printed == PSR
    card = (tmp_path / "run" / "card.spice").read_text()
    assert "untied_substrate" in card and "card_res_xhigh_po_1p41 l=9.115" in card


@pytest.mark.parametrize("kind", ["psr_extracted", "psr_extracted_card"])
def test_psr_extracted_without_the_extracted_leaves_fails(monkeypatch, capsys, tmp_path, kind):
    monkeypatch.setattr(leaves, "EXTRACTED", tmp_path / "absent")
    (tmp_path / "cells.sp").write_text(schematic())
    for variable, value in {"SIGNOFF_HEADER": card_header(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "cells.sp"),
                            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(variable, value)
    assert sweep.main(["sweep.py", kind]) == 1
    assert "sweep: FAIL: no extracted nfet_01v8_unit, from make extracted-leaves" in capsys.readouterr().out
    assert not (tmp_path / "run" / "psr").exists()


# start-up
RUNNING = (1.2, 0.9 * 1.2, 0.8 * 1.2)


def wave(*points):
    """Rows of time in seconds and the three outputs, from points of time in us and each output's error."""
    return [(time * 1e-6, *(volts * (1 + error) for volts, error in zip(RUNNING, errors)))
            for time, *errors in points]


SETTLED = wave((0, -1, -1, -1), (5, -0.3, -0.2, -0.4), (30, 0.001, -0.002, 0.003), (210, 0.001, -0.002, 0.003))


# A nominal point off the decks' usual nodeset, with one node more
NOMINAL = ("temp_c = -4.0e+01\nvdd = 1.8e+00\nvdd#branch = -1.9e-06\nxdut.top = 6.6e-01\nxdut.e1 = 6.59e-01\n"
           "xdut.xcore.e8 = 6.0e-01\nxdut.xmirror.d1 = 1.2e+00\n")
NOMINAL_VOLTS = {"xdut.top": 0.66, "xdut.e1": 0.659, "xdut.xcore.e8": 0.6, "xdut.xmirror.d1": 1.2}


def startup_body(rows=SETTLED, after="pass", running="point()",
                 nominal=f"Path('nodes.txt').write_text({NOMINAL!r}); point()", **options):
    arguments = "".join(f", {name}={value!r}" for name, value in options.items())
    return (f"if startup:\n    start({rows!r}{arguments})\n    {after}\nelif nominal:\n    {nominal}\n"
            f"else:\n    {running}")


def nodeset(lines):
    """The node voltages of a deck's .nodeset lines, or none."""
    assert lines.count(".nodeset") <= 1, lines
    if ".nodeset" not in lines:
        return {}
    found = {}
    for line in lines[lines.index(".nodeset") + 1:]:
        if not (match := re.fullmatch(r"\+ v\((\S+)\)=(\S+)", line)):
            break
        found[match[1]] = float(match[2])
    return found


def write_header(tmp_path, text):
    """The header in the run folder, where sign-off writes it."""
    path = tmp_path / "run" / "header.spice"
    path.parent.mkdir(exist_ok=True)
    path.write_text(text)
    return str(path)


# The start-up's sense and the mirror's e1 branch, as the reference draws them
STARTUP = """.subckt startup PBIAS PCASC STAGE1 NBIAS BIAS_OK VDD VSS
X1 OK PBIAS VDD VDD pfet_01v8_unit
X2 OK NBIAS SENSE VSS nfet_01v8_unit
X3 KICK OK VDD VDD pfet_01v8_unit
X11 SENSE NBIAS VSS VSS nfet_01v8_unit
X12 OK PBIAS HOLD VDD pfet_01v8_unit
.ends
.subckt ztcref VDD VSS vref_svt vref_lvt vref_nvt pbias pcasc bias_ok
Xmirror e1 top vref_svt vref_lvt vref_nvt pbias pcasc VDD mirror
Xstartup pbias pcasc stage1 nbias bias_ok VDD VSS startup
.ends
"""
FIGURES = {"final_err_pct": 0.3, "settle_us": 5, "release_share": 0.2}


def netlist(tmp_path, text=STARTUP):
    path = tmp_path / "cells.sp"
    path.write_text(text)
    return str(path)


def start(tmp_path, body, header=PLAIN):
    return sweep.sweep("startup", tmp_path / "run", write_header(tmp_path, header), netlist(tmp_path), -40.0, 1.8,
                       fake(tmp_path, body))


def test_startup_figures(tmp_path):
    assert start(tmp_path, startup_body()) == pytest.approx(FIGURES, rel=1e-9)


def test_startup_decks(tmp_path):
    start(tmp_path, startup_body())
    running = (tmp_path / "run" / "running" / "point_0.sp").read_text().splitlines()
    source = running.index(f"source {sweep.CHECK}")
    assert running[source - 3:source] == ["set check_core_limit = 0.5", "set check_offset_limit = 0.02",
                                          f"setcs sourcepath = ( $sourcepath {sweep.ROOT} )"]
    transient = (tmp_path / "run" / "startup.sp").read_text().splitlines()
    assert {"Vdd vdd 0 pwl(0 0 10u 1.8)", "set num_threads=1", "option temp = -40", "option reltol=1e-5",
            "tran 20n 210u 0 100n uic", f"source {sweep.RAILS}",
            "meas tran sense_current find i(v.xdut.xstartup.vsense_current) at=210u",
            "meas tran branch_current find i(v.xdut.vbranch_current) at=210u",
            "let release_share = 4*sense_current/branch_current"} <= set(transient)
    assert f".include {tmp_path / 'run' / 'sensed.spice'}" in transient
    assert not [line for line in transient if line.lower().startswith((".nodeset", ".ic", "+")) or "limit" in line]
    run(tmp_path, "temp", "point(1.2 + 1.2e-6 * (celsius - 27))")
    temperature = (tmp_path / "run" / "temp_-40_1.8" / "point_0.sp").read_text()
    assert f"source {sweep.CHECK}" in temperature and "limit" not in temperature


@pytest.mark.parametrize("final, worst", [((0.005, 0.001, -0.002), 0.5), ((0.002, -0.001, -0.007), 0.7),
                                          ((-0.001, 0.006, 0.002), 0.6)], ids=["svt", "nvt", "lvt"])
def test_startup_takes_the_worst_output(tmp_path, final, worst):
    rows = wave((0, -1, -1, -1), (5, 0, 0, 0), (210, *final))
    assert start(tmp_path, startup_body(rows))["final_err_pct"] == pytest.approx(worst, rel=1e-9)


@pytest.mark.parametrize("points, settle", [
    (((15, 0.05, 0, 0), (16, 0, 0, 0), (150, 0, 0, 0.005)), 15),
    (((15, 0.005, 0, 0), (16, 0, 0, 0), (150, 0, 0, 0.02), (151, 0, 0, 0)), 150),
], ids=["early", "late"])
def test_startup_settles_after_the_last_excursion(tmp_path, points, settle):
    rows = wave((0, -1, -1, -1), *points, (210, 0, 0, 0))
    assert start(tmp_path, startup_body(rows))["settle_us"] == pytest.approx(settle, rel=1e-9)


@pytest.mark.parametrize("error, settle", [(0.0101, 40), (0.0099, 10), (-0.0101, 40), (-0.0099, 10)],
                         ids=["past", "inside", "past below", "inside below"])
def test_startup_against_the_settle_line(tmp_path, error, settle):
    rows = wave((0, -1, -1, -1), (10, 0.02, 0, 0), (40, 0, error, 0), (41, 0, 0, 0), (210, 0, 0, 0))
    assert start(tmp_path, startup_body(rows))["settle_us"] == pytest.approx(settle, rel=1e-9)


def test_startup_inside_the_line_throughout_settles_at_0(tmp_path):
    rows = wave((0, 0.009, 0, 0), (100, 0, -0.009, 0), (210, 0, 0, 0.009))
    expected = FIGURES | {"final_err_pct": 0.9, "settle_us": 0}
    assert start(tmp_path, startup_body(rows)) == pytest.approx(expected, rel=1e-9)


def test_startup_that_never_settles(tmp_path):
    rows = wave((0, -1, -1, -1), (100, 0, 0, 0), (210, 0, -0.05, 0))
    expected = FIGURES | {"final_err_pct": 5, "settle_us": 210}
    assert start(tmp_path, startup_body(rows)) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("rails, passes", [
    ({"high": 0.299}, True), ({"high": 0.3}, False), ({"high": 0.301}, False), ({"high": 2.5e4}, False),
    ({"low": -0.999}, True), ({"low": -1.0}, False), ({"low": -1.001}, False), ({"low": -3.1e4}, False),
    ({"back": 0.999}, True), ({"back": 1.0}, False), ({"back": 1.001}, False),
], ids=["high inside", "high at", "high past", "high trap", "low inside", "low at", "low past", "low trap",
        "back inside", "back at", "back past"])
def test_startup_against_the_false_state_limits(tmp_path, rails, passes):
    if passes:
        assert start(tmp_path, startup_body(**rails))["final_err_pct"] == pytest.approx(0.3, rel=1e-9)
    else:
        with pytest.raises(SweepError, match="reached a false state"):
            start(tmp_path, startup_body(**rails))


@pytest.mark.parametrize("change, message", [
    ({"written": False}, "the transient wrote no"),
    ({"rows": []}, "is empty"),
    ({"after": "garble(2, lambda fields: fields[:-1])"}, "holds 5 values, not 6"),
    ({"after": "garble(2, lambda fields: fields + ['1.2'])"}, "holds 7 values, not 6"),
    ({"after": "garble(2, lambda fields: fields[:3] + ['1.2V'] + fields[4:])"}, "not a number"),
    ({"after": "garble(2, lambda fields: fields[:3] + ['nan'] + fields[4:])"}, "not finite"),
    ({"rows": wave((0, -1, -1, -1), (100, 0, 0, 0))}, "stopped at 100 us, not 210 us"),
    ({"omit": "check_high"}, "printed no check_high"),
    ({"omit": "check_low"}, "printed no check_low"),
    ({"omit": "back_ua"}, "printed no back_ua"),
    ({"omit": "release_share"}, "printed no release_share"),
    ({"share": 0}, "release share is 0, not positive"),
    ({"share": -0.2}, "release share is -0.2, not positive"),
    ({"share": "nan"}, "not finite"),
    ({"high": "0.1V"}, "not a number"),
    ({"low": "nan"}, "not finite"),
    ({"after": 'print("Error: timestep too small")'}, "the transient failed"),
    ({"after": "sys.exit(1)"}, "the transient failed"),
    ({"running": 'print("point: no figures")'}, "no method solved the point at -40 C and 1.8 V"),
    ({"running": "point(0.0)"}, "an output at 0 V"),
], ids=["no data", "empty data", "short row", "long row", "garbled row", "nan row", "short run", "no high", "no low",
        "no back", "no share", "zero share", "negative share", "nan share", "garbled print", "nan print", "error",
        "exit 1", "no running point", "dead running point"])
def test_a_failed_startup_fails(tmp_path, change, message):
    # a good file from an earlier run must not stand in
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "startup.txt").write_text("".join(
        f" {t!r} {s!r} {t!r} {l!r} {t!r} {n!r}\n" for t, s, l, n in SETTLED))
    with pytest.raises(SweepError, match=message):
        start(tmp_path, startup_body(**change))


# the error over the last 100 us
@pytest.mark.parametrize("time, final", [(109.9, 0.1), (110, 3)], ids=["before the window", "at its start"])
def test_startup_takes_the_error_over_the_last_100_us(tmp_path, time, final):
    rows = wave((0, -1, -1, -1), (5, 0, 0, 0), (time, 0.03, 0, 0), (time + 0.1, 0, 0, 0), (210, 0, 0.001, 0))
    assert start(tmp_path, startup_body(rows))["final_err_pct"] == pytest.approx(final, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.02, -0.04), (-0.04, 0.02)], ids=["larger later", "larger first"])
def test_startup_takes_the_largest_swing_in_the_window(tmp_path, first, second):
    rows = wave((0, -1, -1, -1), (5, 0, 0, 0), (120, 0, first, 0), (150, 0, 0, second), (210, 0, 0, 0))
    assert start(tmp_path, startup_body(rows))["final_err_pct"] == pytest.approx(4, rel=1e-9)


# current sensors of the release share
def test_the_sensors_sit_in_the_sense_and_the_e1_branch(tmp_path):
    path = sweep.sensed(tmp_path / "run", netlist(tmp_path))
    assert path.read_text().splitlines()[1:] == [
        ".subckt startup PBIAS PCASC STAGE1 NBIAS BIAS_OK VDD VSS", "X1 OK PBIAS VDD VDD pfet_01v8_unit",
        "X2 OK_SENSE NBIAS SENSE VSS nfet_01v8_unit", "X3 KICK OK VDD VDD pfet_01v8_unit",
        "X11 SENSE NBIAS VSS VSS nfet_01v8_unit", "X12 OK PBIAS HOLD VDD pfet_01v8_unit",
        "Vsense_current OK OK_SENSE 0", ".ends",
        ".subckt ztcref VDD VSS vref_svt vref_lvt vref_nvt pbias pcasc bias_ok",
        "Xmirror e1_branch top vref_svt vref_lvt vref_nvt pbias pcasc VDD mirror",
        "Xstartup pbias pcasc stage1 nbias bias_ok VDD VSS startup", "Vbranch_current e1_branch e1 0", ".ends"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("subckt startup", "subckt start"), "defines no startup subcircuit"),
    (lambda text: text.replace("subckt ztcref", "subckt reference"), "defines no ztcref subcircuit"),
    (lambda text: text.replace("X2 OK NBIAS", "X2 OK PBIAS"), "has no nfet on NBIAS that pulls OK down"),
    (lambda text: text.replace("Xmirror e1 ", "Xmirror e2 "), "has no Xmirror on e1"),
    (lambda text: text.replace(".ends\n.subckt ztcref", ".subckt ztcref"), "a .subckt inside another"),
], ids=["no start-up", "no block", "no sense", "no branch", "garbled"])
def test_sensors_that_cannot_be_placed_fail(tmp_path, change, message):
    with pytest.raises((SweepError, leaves.LeavesError), match=message):
        sweep.sensed(tmp_path / "run", netlist(tmp_path, change(STARTUP)))
    assert not (tmp_path / "run" / "sensed.spice").exists()


def test_sensors_without_a_netlist_fail(tmp_path):
    with pytest.raises(leaves.LeavesError, match="no netlist"):
        sweep.sensed(tmp_path / "run", tmp_path / "absent.sp")


# offset on the start-up's sense
SENSED = """.subckt opamp INP INN OUT NBIAS VDD VSS
X13 TAIL NBIAS VSS VSS nfet_01v8_unit
.ends
""" + STARTUP
OFFSET = PLAIN + ".param sense_offset=0.02\n"


def offset(tmp_path, netlist=SENSED, header=OFFSET):
    (tmp_path / "cells.sp").write_text(netlist)
    return sweep.offset_sense(tmp_path / "run", write_header(tmp_path, header), tmp_path / "cells.sp")


def test_the_offset_moves_every_sense_gate_of_the_start_up(tmp_path):
    lines = offset(tmp_path).read_text().splitlines()
    assert lines[1:] == [
        ".subckt opamp INP INN OUT NBIAS VDD VSS", "X13 TAIL NBIAS VSS VSS nfet_01v8_unit", ".ends",
        ".subckt startup PBIAS PCASC STAGE1 NBIAS BIAS_OK VDD VSS", "X1 OK PBIAS VDD VDD pfet_01v8_unit",
        "X2 OK SENSE_GATE SENSE VSS nfet_01v8_unit", "X3 KICK OK VDD VDD pfet_01v8_unit",
        "X11 SENSE SENSE_GATE VSS VSS nfet_01v8_unit", "X12 OK PBIAS HOLD VDD pfet_01v8_unit",
        "Vsense_offset SENSE_GATE NBIAS {sense_offset}", ".ends", *STARTUP.splitlines()[7:]]


@pytest.mark.parametrize("netlist, header, message", [
    (SENSED, PLAIN, "the header sets no sense_offset"),
    (SENSED.replace("subckt startup", "subckt start"), OFFSET, "defines no startup subcircuit"),
    (SENSED.replace("OK NBIAS SENSE", "OK BIAS SENSE").replace("SENSE NBIAS VSS", "SENSE BIAS VSS"), OFFSET,
     "has no nfet on NBIAS"),
    (SENSED.replace(".ends\n.subckt startup", ".subckt startup"), OFFSET, "a .subckt inside another"),
], ids=["no parameter", "no start-up", "no sense", "garbled"])
def test_an_offset_that_cannot_be_placed_fails(tmp_path, netlist, header, message):
    with pytest.raises((SweepError, leaves.LeavesError), match=message):
        offset(tmp_path, netlist, header)
    assert not (tmp_path / "run" / "offset.spice").exists()


@pytest.mark.parametrize("missing, message", [("header", "the header .* cannot be read"), ("netlist", "no netlist")])
def test_an_offset_without_its_files_fails(tmp_path, missing, message):
    header = str(tmp_path / "absent.spice") if missing == "header" else write_header(tmp_path, OFFSET)
    netlist = tmp_path / ("absent.sp" if missing == "netlist" else "cells.sp")
    (tmp_path / "cells.sp").write_text(SENSED)
    with pytest.raises((SweepError, leaves.LeavesError), match=message):
        sweep.offset_sense(tmp_path / "run", header, netlist)


@pytest.mark.parametrize("kind, netlists", [
    ("startup_extracted_card", ("leaves.spice", "sensed.spice", "card.spice")),
    ("startup_offset_extracted_card", ("leaves.spice", "sensed.spice", "offset.spice", "card.spice")),
], ids=["mismatch", "offset"])
def test_extracted_startups_run_on_the_card_netlist_of_the_extracted_leaves(monkeypatch, tmp_path, kind, netlists):
    monkeypatch.setattr(leaves, "EXTRACTED", extracted(tmp_path / "leaf", kit_resistor))
    (tmp_path / "cells.sp").write_text(schematic() + SENSED)
    header = card_header(tmp_path)
    Path(header).write_text(Path(header).read_text() + OFFSET)
    body = "assert any(line.endswith('/run/card.spice') for line in lines), lines\n" + startup_body()
    printed = sweep.sweep(kind, tmp_path / "run", header, str(tmp_path / "cells.sp"), -40.0, 1.8, fake(tmp_path, body))
    assert printed == pytest.approx(FIGURES, rel=1e-9)
    assert sorted(path.name for path in (tmp_path / "run").glob("*.spice")) == sorted(netlists)
    card = (tmp_path / "run" / "card.spice").read_text()
    assert "untied_substrate" in card and "card_res_xhigh_po_1p41 l=9.115" in card
    assert ("Vsense_offset SENSE_GATE NBIAS {sense_offset}" in card) == (kind == "startup_offset_extracted_card")


# nominal point under mismatch
def test_a_mismatch_header_solves_the_nominal_point_first(tmp_path):
    # the running state solves only from the nominal point
    body = startup_body(running="point() if '+ v(xdut.top)=0.66' in lines else print('point: no figures')")
    assert start(tmp_path, body, MISMATCH) == pytest.approx(FIGURES, rel=1e-9)
    header, copy = tmp_path / "run" / "header.spice", tmp_path / "run" / "nominal.spice"
    assert copy.read_text() == MISMATCH.replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0")
    nominal = (tmp_path / "run" / "nominal" / "point_0.sp").read_text().splitlines()
    assert nominal[0] == "* reference at -40 C and 1.8 V"
    assert f".include {copy}" in nominal and f".include {header}" not in nominal
    assert nodeset(nominal) == sweep.RUNNING and not [line for line in nominal if "limit" in line]
    running = (tmp_path / "run" / "running" / "point_0.sp").read_text().splitlines()
    assert f".include {header}" in running and f".include {copy}" not in running
    assert nodeset(running) == sweep.RUNNING | NOMINAL_VOLTS
    assert running.index(".nodeset") < running.index(".control")


def test_every_running_method_starts_from_the_nominal_point(tmp_path):
    body = startup_body(running=f"point() if method == {sweep.METHODS[-1]!r} else print('point: no figures')")
    start(tmp_path, body, MISMATCH)
    for index in range(len(sweep.METHODS)):
        running = (tmp_path / "run" / "running" / f"point_{index}.sp").read_text().splitlines()
        assert nodeset(running) == sweep.RUNNING | NOMINAL_VOLTS


@pytest.mark.parametrize("header", [PLAIN, PLAIN.replace(".param MC_MM_SWITCH=0\n", "")],
                         ids=["switch off", "no switch"])
def test_a_header_without_mismatch_solves_no_nominal_point(tmp_path, header):
    start(tmp_path, startup_body(nominal="sys.exit(3)"), header)
    assert not (tmp_path / "run" / "nominal").exists() and not (tmp_path / "run" / "nominal.spice").exists()
    running = (tmp_path / "run" / "running" / "point_0.sp").read_text().splitlines()
    assert nodeset(running) == sweep.RUNNING


def test_a_missing_header_fails(tmp_path):
    with pytest.raises(SweepError, match="the header .*missing.spice cannot be read: No such file or directory"):
        sweep.sweep("startup", tmp_path / "run", str(tmp_path / "missing.spice"), netlist(tmp_path), -40.0, 1.8,
                    fake(tmp_path, startup_body()))
    assert not (tmp_path / "run" / "running").exists()


def test_an_unsolved_nominal_point_fails_the_startup(tmp_path):
    with pytest.raises(SweepError, match=r"no method solved the point at -40 C and 1.8 V; see \S*nominal$"):
        start(tmp_path, startup_body(nominal="print('point: no figures')"), MISMATCH)
    assert len(list((tmp_path / "run" / "nominal").glob("point_*.log"))) == len(sweep.METHODS)
    assert not (tmp_path / "run" / "running").exists() and not (tmp_path / "run" / "startup.sp").exists()


@pytest.mark.parametrize("text, message", [
    (NOMINAL + "xdut.e8 = 6.0e-0x1\n", "xdut.e8 is 6.0e-0x1, not a number"),
    (NOMINAL.replace("xdut.top", "xdut.bottom"), "no node voltages"),
], ids=["garbled", "no core"])
def test_garbled_nominal_nodes_fail(tmp_path, text, message):
    body = startup_body(nominal=f"Path('nodes.txt').write_text({text!r}); point()")
    with pytest.raises(SweepError, match=message):
        start(tmp_path, body, MISMATCH)
    assert not (tmp_path / "run" / "running").exists() and not (tmp_path / "run" / "startup.sp").exists()


def test_the_transient_integrates_by_gear(tmp_path):
    start(tmp_path, startup_body(), MISMATCH)
    transient = (tmp_path / "run" / "startup.sp").read_text().splitlines()
    assert f".include {tmp_path / 'run' / 'header.spice'}" in transient
    assert transient.index(".control") < transient.index("option method=gear") < transient.index(
        "tran 20n 210u 0 100n uic")
    assert not [line for line in transient if line.lower().startswith((".nodeset", ".ic", "+"))]


# check source path
def test_point_decks_set_the_source_path_of_the_check(tmp_path):
    run(tmp_path, "temp", "point(1.2 + 1.2e-6 * (celsius - 27))")
    lines = (tmp_path / "run" / "temp_-40_1.8" / "point_0.sp").read_text().splitlines()
    assert lines.index(f"setcs sourcepath = ( $sourcepath {sweep.ROOT} )") < lines.index(f"source {sweep.CHECK}")
    assert nodeset(lines) == sweep.RUNNING
    # check.ctl names rails.ctl from the root
    for name in re.findall(r"^source (\S+)$", sweep.CHECK.read_text(), re.M):
        assert (sweep.ROOT / name).is_file(), name


# nodesets along a sweep
def written(folder):
    """The node voltages that the stand-in printed at a point, read apart from sweep.nodes()."""
    text = (folder / "nodes.txt").read_text()
    return {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", text, re.M)
            if name not in ("temp_c", "vdd") and "#" not in name}


def deck_nodeset(folder, index=0):
    return nodeset((folder / f"point_{index}.sp").read_text().splitlines())


@pytest.mark.parametrize("kind, points, first", [
    ("temp", [(celsius, 1.8) for celsius in sweep.TEMPS_C],
     {"xdut.top": 0.613, "xdut.e1": 0.6126, "xdut.xcore.e8": 0.558, "xdut.xmirror.d1": 1.2}),
    ("line", [(27, supply) for supply in sweep.SUPPLIES_V],
     {"xdut.top": 0.66, "xdut.e1": 0.6596, "xdut.xcore.e8": 0.605, "xdut.xmirror.d1": 1.0}),
], ids=["temp", "line"])
def test_each_point_starts_from_the_point_before(tmp_path, kind, points, first):
    # the second point solves by its second method only, which must start from the same nodes
    body = ("print('point: no figures') if not method and (celsius, supply) in ((-35, 1.8), (27, 1.65)) "
            "else point(1.2 + 1.2e-6 * (celsius - 27) + 0.0125 * (supply - 1.6))")
    run(tmp_path, kind, body)
    folders = [tmp_path / "run" / f"{kind}_{celsius:g}_{supply:g}" for celsius, supply in points]
    assert deck_nodeset(folders[0]) == sweep.RUNNING
    assert written(folders[0]) == first
    assert deck_nodeset(folders[1], 0) == deck_nodeset(folders[1], 1) == sweep.RUNNING | first
    assert not (folders[2] / "point_1.sp").exists()
    for before, folder in zip(folders, folders[1:]):
        assert written(before) != written(folder)
        assert deck_nodeset(folder) == sweep.RUNNING | written(before)


@pytest.mark.parametrize("printed, change, message", [
    ("True", "rewrite(lambda text: text + 'xdut.e8 = 6.0e-0x1\\n')", "xdut.e8 is 6.0e-0x1, not a number"),
    ("True", "rewrite(lambda text: text.replace('xdut.top', 'xdut.bottom'))", "no node voltages"),
    ("celsius != -40", "pass", r"temp_-40_1\.8/nodes\.txt: No such file or directory"),
], ids=["garbled", "no core", "missing"])
def test_a_point_without_good_nodes_fails_the_sweep(tmp_path, printed, change, message):
    # a good file from an earlier run must not stand in
    (tmp_path / "run" / "temp_-40_1.8").mkdir(parents=True)
    (tmp_path / "run" / "temp_-40_1.8" / "nodes.txt").write_text(NODES)
    body = f"if celsius == -40:\n    {change}\npoint(1.2 + 1.2e-6 * (celsius - 27))"
    with pytest.raises(SweepError, match=message):
        run(tmp_path, "temp", body, printed)
    assert not (tmp_path / "run" / "temp_-35_1.8").exists()


def startup_main(monkeypatch, tmp_path, body):
    fake(tmp_path, body)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    for variable, value in {"SIGNOFF_HEADER": write_header(tmp_path, PLAIN), "SIGNOFF_NETLIST": netlist(tmp_path),
                            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_TEMP": "-40", "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(variable, value)
    return sweep.main(["sweep.py", "startup"])


def test_main_prints_the_startup_figures(monkeypatch, capsys, tmp_path):
    assert startup_main(monkeypatch, tmp_path, startup_body()) == 0
    assert capsys.readouterr().out == "final_err_pct = 0.3\nsettle_us = 5\nrelease_share = 0.2\n"


def test_main_fails_a_false_start(monkeypatch, capsys, tmp_path):
    assert startup_main(monkeypatch, tmp_path, startup_body(low=-3.1e4)) == 1
    assert capsys.readouterr().out.startswith("sweep: FAIL: the transient reached a false state")


# command line
@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"])
def test_main_without_a_variable_fails(monkeypatch, capsys, tmp_path, name):
    for variable, value in {"SIGNOFF_HEADER": "models.lib", "SIGNOFF_NETLIST": "cells.sp",
                            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(variable, value)
    monkeypatch.delenv(name)
    assert sweep.main(["sweep.py", "temp"]) == 1
    assert f"sweep: FAIL: {name} not set" in capsys.readouterr().out


def test_main_without_a_kind_fails(capsys):
    assert sweep.main(["sweep.py"]) == 2
    assert "usage" in capsys.readouterr().out


def test_main_with_a_garbled_temperature_fails(monkeypatch, capsys, tmp_path):
    for variable, value in {"SIGNOFF_HEADER": "models.lib", "SIGNOFF_NETLIST": "cells.sp",
                            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "hot", "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(variable, value)
    assert sweep.main(["sweep.py", "temp"]) == 1
    assert "must be numbers" in capsys.readouterr().out


def test_nodes_with_a_garbled_value_fail(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(NODES + "xdut.e8 = 6.0e-0x1\n")
    with pytest.raises(SweepError, match="not a number"):
        sweep.nodes(path)


def test_a_point_past_its_time_fails(tmp_path, monkeypatch):
    def late(*args, **kwargs):
        raise sweep.subprocess.TimeoutExpired(args[0], 600)
    monkeypatch.setattr(sweep.subprocess, "run", late)
    with pytest.raises(SweepError, match="ran past"):
        sweep.solve(tmp_path / "point", "header.spice", "cells.spice", 27, 1.8)


def test_the_running_nodesets_equal_the_op_bench():
    text = (Path(__file__).resolve().parents[1] / "benches" / "op.sp").read_text()
    found = {name: float(value) for name, value in re.findall(r"v\(([\w.]+)\)=([-\d.]+)",
                                                             " ".join(re.findall(r"^\.nodeset (.*)$", text, re.M)))}
    assert found == sweep.RUNNING
