import math
import os
import re
import shutil
from pathlib import Path

import pytest

import mismatch
import scripts
from scripts import fake_ngspice, figures

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "mismatch.py"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"

# Two-sided 99 % quantile of the normal distribution.
QUANTILE = 2.5758


def sigma_spread(samples, quantile=QUANTILE):
    """Bounds on the ratio of a sample sigma to the true sigma, from the chi-square law of (n-1) s^2 / sigma^2.

    The chi-square quantiles come from the Wilson-Hilferty cube, which is good to 0.1 % at 39 degrees.
    """
    degrees = samples - 1
    width = math.sqrt(2 / (9 * degrees))
    return tuple(math.sqrt((1 - 2 / (9 * degrees) + sign * quantile * width) ** 3) for sign in (-1, 1))


def within_spread(simulated, hand, samples):
    low, high = sigma_spread(samples)
    return low <= simulated / hand <= high


def run(folder, *args):
    return scripts.run(SCRIPT, folder, *args)


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    done = run(tmp_path_factory.mktemp("mismatch"))
    assert done.returncode == 0, done.stdout + done.stderr
    return figures(done.stdout)


@pytest.fixture(scope="module")
def samples():
    _, counts = mismatch.typical()
    return counts


def test_spread_holds_40_samples_and_catches_a_factor_of_two():
    low, high = sigma_spread(40)
    assert low == pytest.approx(0.716, abs=0.002) and high == pytest.approx(1.296, abs=0.002)
    assert 0.5 < low and high < 2


@pytest.mark.parametrize("ratio, inside", [(0.716 * 0.99, False), (0.716 * 1.01, True),
                                           (1.296 * 0.99, True), (1.296 * 1.01, False), (0.5, False), (2.0, False)])
def test_spread_just_past_each_bound(ratio, inside):
    assert within_spread(ratio, 1.0, 40) is inside


def test_pair_offset_sigma_matches_the_hand_figure(result, samples):
    assert samples["pair"] == 40
    assert within_spread(result["pair_offset_sigma_mv"], result["pair_offset_sigma_hand_mv"], samples["pair"])


def test_mirror_sigma_matches_the_hand_figure(result, samples):
    assert samples["mirror"] == 40
    assert within_spread(result["mirror_sigma"], result["mirror_sigma_hand"], samples["mirror"])


def test_samples_are_of_the_test_instances(result):
    assert result["pair_units_da"] == 4 and result["pair_units_db"] == 4
    assert result["mirror_units_d1"] == 4 and result["mirror_units_d3"] == 2
    assert result["mirror_ratio_mean"] == pytest.approx(0.5, abs=0.02)
    assert abs(result["pair_offset_mean_mv"]) < 3 * result["pair_offset_sigma_mv"] / math.sqrt(40)


@pytest.fixture(scope="module")
def kit():
    return mismatch.Kit(LIBRARY, "tt_mm")


@pytest.mark.parametrize("device", ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"])
def test_threshold_spread_follows_the_area(kit, device):
    constant = float(kit.parameters[f"sw_mm_vth0_{device}"])
    model = mismatch.Device(kit, device)
    for w, l, mult in ((2, 2, 1), (4, 1, 1), (1, 0.5, 1), (2, 2, 4)):
        expected = constant / math.sqrt(w * l * mult)
        assert model.sigma({"w": w, "l": l, "mult": mult}) == pytest.approx(expected, rel=1e-9)


def hand_library(tmp_path, name=None, edit=None):
    """A copy of the library file and of the files that its mismatch section includes, one of them edited."""
    library = tmp_path / "combined"
    _, files, _ = mismatch.section(LIBRARY / mismatch.LIBRARY_FILE, "tt_mm")
    for source in [LIBRARY / mismatch.LIBRARY_FILE, *files]:
        target = library / source.relative_to(LIBRARY)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)
    if name:
        path = library / name
        path.write_bytes(edit(path.read_bytes()))
    return library


def test_intact_copy_stops_only_at_the_simulation(tmp_path):
    library = hand_library(tmp_path)
    done = run(tmp_path / "run", "--library", str(library), "--ngspice", fake_ngspice(tmp_path, "exit 3"))
    assert done.returncode == 1
    assert "mismatch: FAIL: ngspice exited 3" in done.stdout


def test_missing_library_fails(tmp_path):
    done = run(tmp_path / "run", "--library", str(tmp_path / "empty"))
    assert done.returncode == 1
    assert "mismatch: FAIL: cannot read" in done.stdout


@pytest.mark.parametrize("name", ["continuous/models_fet.spice", "continuous/models_global.spice"])
def test_missing_model_file_fails(tmp_path, name):
    library = hand_library(tmp_path)
    (library / name).unlink()
    done = run(tmp_path / "run", "--library", str(library), "--ngspice", fake_ngspice(tmp_path, "exit 3"))
    assert done.returncode == 1
    assert f"{Path(name).name}: No such file" in done.stdout


FET = "continuous/models_fet.spice"
GLOBAL = "continuous/models_global.spice"
LIB = mismatch.LIBRARY_FILE
LVT_MATCHING = rb"\+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = [^\n]*\n"
LVT_THRESHOLD = b"MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n\n\n\n\n.model nlowvt"
LVT_GARBLED = b"+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03)\n"
LVT_DRAWN = b"+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = {5.456e-03*agauss(1,0.1,1)}\n"
MM_SECTION = b".lib tt_mm\n.param MC_MM_SWITCH="
GARBLED = {
    "empty": (FET, lambda text: b"", "expected one file that defines sky130_fd_pr__nfet_01v8_lvt"),
    "not text": (FET, lambda text: bytes(range(128, 256)) * 4, "not a text file"),
    "truncated": (FET, lambda text: text[:text.index(b".subckt  sky130_fd_pr__nfet_01v8_lvt") + 200], "has no .ends"),
    "broken expression": (FET, lambda text: text.replace(LVT_THRESHOLD, LVT_THRESHOLD.replace(b"sqrt(", b"sqrt((")),
                          "cannot read the expression"),
    "random term dropped": (FET, lambda text: text.replace(LVT_THRESHOLD, LVT_THRESHOLD.replace(b"*AGAUSS(0,1.0,1)", b"")),
                            "delvto has no random term"),
    "mobility term added": (FET, lambda text: text.replace(b"* + mulu0  = sw_u0_sky130_fd_pr__nfet_01v8_lvt",
                                                           b"+ mulu0 = {1+0.01*AGAUSS(0,1.0,1)}"),
                            "mulu0 carries a random term"),
    "matching constant deleted": (GLOBAL, lambda text: re.sub(LVT_MATCHING, b"", text),
                                  "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt is not defined"),
    "matching constant garbled": (GLOBAL, lambda text: re.sub(LVT_MATCHING, LVT_GARBLED, text),
                                  "cannot read the expression"),
    "matching constant drawn": (GLOBAL, lambda text: re.sub(LVT_MATCHING, LVT_DRAWN, text),
                                "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt carries a random term"),
    "mismatch switched off": (LIB, lambda text: text.replace(MM_SECTION + b"1", MM_SECTION + b"0"), "has no spread"),
    "section missing": (LIB, lambda text: text.replace(b".lib tt_mm\n", b".lib tt_xx\n"), "expected one section tt_mm"),
    "section unclosed": (LIB, lambda text: text.replace(b".endl tt_mm", b"* endl tt_mm"), "has no .endl"),
}


@pytest.mark.parametrize("name, edit, says", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_model_fails(tmp_path, name, edit, says):
    library = hand_library(tmp_path, name, edit)
    before = (library / name).read_bytes()
    assert before != (LIBRARY / name).read_bytes()
    done = run(tmp_path / "run", "--library", str(library), "--ngspice", fake_ngspice(tmp_path, "exit 3"))
    assert done.returncode == 1, done.stdout
    assert "mismatch: FAIL" in done.stdout and says in done.stdout, done.stdout
    assert not figures(done.stdout)


def operating_point():
    """What a good operating-point run of the pair bench prints."""
    _, units = mismatch.units(mismatch.PAIR)
    return "; ".join(f"echo 'gm_{device}_{unit} = 8e-7'; echo 'id_{device}_{unit} = 3e-8'".lower()
                     for device, names in units.items() for unit in names)


FAKE_NGSPICE = {
    "prints nothing": ("exit 0", "printed 0 values of gm_da_x2"),
    "prints nan": ("echo 'gm_da_x2 = nan'", "not a finite number"),
    "exits with an error": ("echo 'gm_da_x2 = 8e-7'; exit 1", "ngspice exited 1"),
    "reports an error": ("echo 'Error: no such subcircuit'; exit 0", "ngspice reported"),
    "samples print no figure": (f'case "$2" in *_op.sp) {operating_point()};; esac', "printed 0 values of offset_mv"),
    "samples print nan": (f'case "$2" in *_op.sp) {operating_point()};; *) echo "offset_mv = nan";; esac',
                          "offset_mv = nan, not a finite number"),
    "a device does not conduct": (operating_point().replace("id_da_x2 = 3e-8", "id_da_x2 = 0"), "unit x2 of DA has gm"),
}


@pytest.mark.parametrize("body, says", FAKE_NGSPICE.values(), ids=FAKE_NGSPICE.keys())
def test_bad_ngspice_run_fails(tmp_path, body, says):
    done = run(tmp_path / "run", "--ngspice", fake_ngspice(tmp_path, body))
    assert done.returncode == 1, done.stdout
    assert "mismatch: FAIL" in done.stdout and says in done.stdout, done.stdout
    assert not figures(done.stdout)


def test_no_ngspice_fails(tmp_path):
    done = run(tmp_path / "run", "--ngspice", str(tmp_path / "none"))
    assert done.returncode == 1
    assert "mismatch: FAIL: ngspice did not run" in done.stdout
