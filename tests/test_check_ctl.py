"""The operating-point check of the reference's benches, on a stand-in of fixed node voltages."""
import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PHIT_LN8 = 1.380649e-23 * 300.15 / 1.602176634e-19 * math.log(8)
GOOD = {"top": 0.68, "e1": 0.68, "e8": 0.68 - PHIT_LN8, "high": 1.2, "low": 0.01}

STAND_IN = """* stand-in of the reference, every checked node held by a source
.subckt core VSS
V1 e8 VSS {{e8}}
.ends
.subckt mirror VSS
V1 d1 VSS {{high}}
V2 d2 0 1.2
V3 d3 0 1.2
V4 d4 0 1.2
V5 d5 0 1.2
.ends
.subckt opamp VSS
V1 load VSS 0.8
V2 miller 0 0.8
V3 tail 0 0.26
.ends
.subckt startup VSS
V1 kick VSS {{low}}
.ends
.subckt ztcref VDD VSS svt lvt nvt pbias pcasc ok
Vtop top 0 {{top}}
Ve1 e1 0 {{e1}}
Vnbias nbias 0 0.52
Vstage1 stage1 0 0.79
Vpbias pbias 0 0.75
Vpcasc pcasc 0 0.015
Vok ok 0 1.8
Vsvt svt 0 0.69
Vlvt lvt 0 0.58
Vnvt nvt 0 0.22
Xcore 0 core
Xmirror 0 mirror
Xopamp 0 opamp
Xstartup 0 startup
.ends
.param {parameters}
Vdd vdd 0 1.8
Xdut vdd 0 vref_svt vref_lvt vref_nvt pbias pcasc bias_ok ztcref
Btemp temp_c 0 V=temper
.temp 27
.control
setcs sourcepath = ( $sourcepath {root} )
{limits}
op
source {check}
if $?check_miss
  echo result: miss
else
  echo result: pass
end
.endc
.end
"""


def verdict(tmp_path, stand_in, values, limits=""):
    """Whether the check passed the stand-in; fails the test unless it gave a verdict."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = tmp_path / "check.sp"
    deck.write_text(stand_in.format(parameters=" ".join(f"{name}={value!r}" for name, value in values.items()),
                                    check=ROOT / "benches" / "check.ctl", root=ROOT, limits=limits))
    done = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert "result: pass" in done.stdout or "result: miss" in done.stdout, done.stdout + done.stderr
    return "result: pass" in done.stdout


def check(tmp_path, **changes):
    return verdict(tmp_path, STAND_IN, GOOD | changes)


def test_a_running_core_passes(tmp_path):
    assert check(tmp_path)


@pytest.mark.parametrize("ratio, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False),
                                           (0.0, False)])
def test_the_core_holds_five_percent(tmp_path, ratio, passes):
    assert check(tmp_path, e8=GOOD["top"] - PHIT_LN8 * ratio) is passes


@pytest.mark.parametrize("offset, passes", [(0.99e-3, True), (1.01e-3, False), (-0.99e-3, True),
                                            (-1.01e-3, False)])
def test_the_offset_holds_a_millivolt(tmp_path, offset, passes):
    assert check(tmp_path, e1=GOOD["top"] - offset, e8=GOOD["top"] - PHIT_LN8) is passes


@pytest.mark.parametrize("volts, passes", [(2.09, True), (2.11, False)])
def test_a_node_above_the_supply_fails(tmp_path, volts, passes):
    assert check(tmp_path, high=volts) is passes


@pytest.mark.parametrize("volts, passes", [(-0.29, True), (-0.31, False)])
def test_a_node_below_ground_fails(tmp_path, volts, passes):
    assert check(tmp_path, low=volts) is passes


def test_a_missing_node_fails(tmp_path):
    assert not verdict(tmp_path, STAND_IN.replace("V2 miller 0 0.8\n", ""), GOOD)


# The start-up bench's limits, set by the deck before the check
WIDE = "set check_core_limit = 0.5\nset check_offset_limit = 20e-3"


@pytest.mark.parametrize("ratio, passes", [(1.49, True), (1.51, False), (0.51, True), (0.49, False)])
def test_a_deck_widens_the_core_limit(tmp_path, ratio, passes):
    values = GOOD | {"e8": GOOD["top"] - PHIT_LN8 * ratio}
    assert verdict(tmp_path, STAND_IN, values, WIDE) is passes


@pytest.mark.parametrize("offset, passes", [(19.9e-3, True), (20.1e-3, False), (-19.9e-3, True), (-20.1e-3, False)])
def test_a_deck_widens_the_offset_limit(tmp_path, offset, passes):
    values = GOOD | {"e1": GOOD["top"] - offset, "e8": GOOD["top"] - PHIT_LN8}
    assert verdict(tmp_path, STAND_IN, values, WIDE) is passes


def test_wide_limits_still_fail_a_dead_core(tmp_path):
    assert not verdict(tmp_path, STAND_IN, GOOD | {"e8": GOOD["top"]}, WIDE)
