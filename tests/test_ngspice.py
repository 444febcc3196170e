import pytest

import ngspice
from scripts import fake_ngspice
from spice import ModelError

BODY = ["Xdut a b pair_lvt", "Ibias a 0 1u", ".control", "op", "print v(a)", ".endc"]


def test_deck_in_sign_off_order():
    text = ngspice.deck("bench", [".param x=1", ".include models"], 27.0, ["leaf.spice", "cell.spice"], BODY,
                        ["print v(b)"], vdd=1.8, seed=7)
    assert text.splitlines() == ["* bench", ".param x=1", ".include models", ".option seed=7", ".temp 27",
                                 ".param vdd=1.8", ".include leaf.spice", ".include cell.spice", "Xdut a b pair_lvt",
                                 "Ibias a 0 1u", ".control", "op", "print v(a)", "print v(b)", ".endc", ".end"]


def test_deck_has_a_fixed_seed_and_no_supply_unless_given():
    lines = ngspice.deck("unit", [], -40.0, [], BODY).splitlines()
    assert ".option seed=1" in lines and ".temp -40" in lines
    assert not any(line.startswith(".param vdd") for line in lines)


@pytest.mark.parametrize("body", [BODY[:-1], BODY + [".control", ".endc"]], ids=["no .endc", "two .endc"])
def test_deck_needs_one_control_block(body):
    with pytest.raises(ModelError, match="bench.sp: expected one .endc"):
        ngspice.deck("bench", [], 27.0, [], body, where="bench.sp")


def bench(tmp_path, text):
    (tmp_path / "benches").mkdir(exist_ok=True)
    (tmp_path / "benches" / "demo.sp").write_text(text)
    return ngspice.BenchDeck("demo", tmp_path)


def test_bench_drops_its_title_and_end_and_finds_its_instances(tmp_path):
    found = bench(tmp_path, "* demo\nXone a b pair_lvt\nxtwo c d PAIR_LVT\nXthree e f pair_lvt_big\n.end\n")
    assert found.body == ["Xone a b pair_lvt", "xtwo c d PAIR_LVT", "Xthree e f pair_lvt_big"]
    assert found.instances("pair_lvt") == [["Xone", "a", "b", "pair_lvt"], ["xtwo", "c", "d", "PAIR_LVT"]]


@pytest.mark.parametrize("line", [".include models.spice", ".lib x tt", ".subckt own a b", ".temp 85",
                                  ".OPTION seed=3"])
def test_bench_with_its_own_models_or_conditions_fails(tmp_path, line):
    with pytest.raises(ModelError, match="the analysis runs the deck as it stands"):
        bench(tmp_path, f"* demo\n{line}\n.end\n")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read .*demo.sp: No such file"):
        ngspice.BenchDeck("demo", tmp_path)


OUTPUT = "Circuit: demo\n  offset_mv = 1.25\ngain = 4e+01\ntwice = 1\ntwice = 2\nword = high\nbad = nan\n"
PRINTED = {
    "missing": ("absent", "ngspice printed 0 values of absent, see run.log"),
    "twice": ("twice", "ngspice printed 2 values of twice, see run.log"),
    "a word": ("word", "ngspice printed word = high, not a number, see run.log"),
    "nan": ("bad", "ngspice printed bad = nan, not a finite number, see run.log"),
}


def test_printed_reads_one_number():
    assert ngspice.printed(OUTPUT, "offset_mv", "run.log") == 1.25
    assert ngspice.printed(OUTPUT, "GAIN", "run.log") == 40.0
    assert ngspice.printed_word(OUTPUT, "word", "run.log") == "high"


@pytest.mark.parametrize("name, says", PRINTED.values(), ids=PRINTED.keys())
def test_printed_fails_on_anything_else(name, says):
    with pytest.raises(ModelError) as error:
        ngspice.printed(OUTPUT, name, "run.log")
    assert str(error.value) == says


def test_simulate_runs_in_its_own_folder_on_one_thread(tmp_path):
    # The stand-in prints its start-up file, so the test sees what ngspice would read.
    ngspice_path = fake_ngspice(tmp_path, 'cat "$SPICE_USERINIT_DIR/.spiceinit"; pwd; cat "$2"')
    text, log = ngspice.simulate(ngspice_path, tmp_path / "run", "demo", "* the deck\n.end\n")
    assert "set num_threads=1" in text.splitlines()
    assert str(tmp_path / "run") in text.splitlines()
    assert "* the deck" in text
    assert log == tmp_path / "run" / "demo.log" and log.read_text() == text


@pytest.mark.parametrize("body, says", [("exit 3", "ngspice exited 3, see"),
                                         ("echo 'Error: no such subcircuit'", "ngspice reported 'Error'"),
                                         ("echo 'Unable to open input file x' >&2", "ngspice reported 'Unable")])
def test_simulate_fails_on_a_failed_run(tmp_path, body, says):
    with pytest.raises(ModelError, match=says):
        ngspice.simulate(fake_ngspice(tmp_path, body), tmp_path / "run", "demo", "* deck\n")


def test_simulate_without_ngspice_fails(tmp_path):
    with pytest.raises(ModelError, match="ngspice did not run"):
        ngspice.simulate(str(tmp_path / "none"), tmp_path / "run", "demo", "* deck\n")


def test_typical_corner_of_the_limits():
    corner, samples = ngspice.typical()
    assert corner.process == "tt" and corner.temp == 27.0
    assert samples["pair"] == 40


LIMITS = {
    "garbled": ("[[corner]\nname = 'tt'\n", "primitives.limits.toml: "),
    "no typical corner": ("[[corner]]\nname = 'ss'\nprocess = 'ss'\nvdd = 1.62\ntemp = 125\n",
                          "no typical corner with a name, vdd and temp"),
    "typical corner without a supply": ("[[corner]]\nname = 'tt'\nprocess = 'tt'\ntemp = 27\n",
                                        "no typical corner with a name, vdd and temp"),
}


@pytest.mark.parametrize("text, says", LIMITS.values(), ids=LIMITS.keys())
def test_garbled_limits_fail(tmp_path, text, says):
    path = tmp_path / "primitives.limits.toml"
    path.write_text(text)
    with pytest.raises(ModelError, match=says):
        ngspice.typical(path)
