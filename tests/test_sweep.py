"""Unit tests of benches/sweep.py, with a stand-in for ngspice."""
import importlib.util
import sys
from pathlib import Path

import pytest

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
if not ac:
    celsius, supply = map(float, re.match(r"\* reference at (\S+) C and (\S+) V", deck).groups())


def point(volts=1.2, idd=2e-6):
    print(f"svt = {volts!r}\nlvt = {0.9 * volts!r}\nnvt = {0.8 * volts!r}\nidd = {idd!r}")


'''
NODES = "temp_c = 2.7e+01\nvdd = 1.8e+00\nvdd#branch = -2.0e-06\nxdut.top = 6.5e-01\nxdut.e1 = 6.5e-01\n"
PSR = {f"psr{frequency}_{output}_db": -60.0 - index
       for index, (frequency, output) in enumerate((f, o) for f in ("100", "10m") for o in sweep.OUTPUTS)}
GOOD = "svt = 1.2\nlvt = 1.1\nnvt = 1.0\nidd = 2e-06\n"


def fake(tmp_path, body):
    """A stand-in for ngspice that reads its deck and runs body in Python; returns its path."""
    path = tmp_path / "ngspice"
    path.write_text(f"#!{sys.executable} -S\n{PRELUDE}{body}\n")
    path.chmod(0o755)
    return str(path)


def solve(tmp_path, body):
    return sweep.solve(tmp_path / "point", "models.lib", "cells.sp", 27, 1.8, fake(tmp_path, body))


def run(tmp_path, kind, body):
    return sweep.sweep(kind, tmp_path / "run", "models.lib", "cells.sp", 27.0, 1.8, fake(tmp_path, body))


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
