"""The card-law netlist of benches/card.py: its rewriting, and its resistor against the kit and the card's formula."""
import re
import subprocess
from pathlib import Path

import pytest

import card
from spice import combined_library, corner_cards

CASES = Path(__file__).resolve().parent / "cases" / "card"
# The unit of the leaf cell, and the kit's effective length and width for it
WIDTH_UM, LENGTH_UM = 1.41, 9.115
SHEET_OHMS = {"low": 1700.0, "nom": 2000.0, "high": 2300.0}
CURRENT_A = 1.5e-6


# netlist
def test_each_unit_calls_the_card_copy():
    text, count = card.card_netlist((CASES / "units.spice").read_text())
    assert count == 2
    assert "XR1 TOP R12 VSS card_res_xhigh_po_1p41 l=9.115" in text
    assert "XR2 R12 MID VSS card_res_xhigh_po w=1.41 l=9.115" in text
    assert "XM1 MID MID VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1" in text
    assert "sky130_fd_pr__res_xhigh_po" not in text


@pytest.mark.parametrize("case, message", [
    ("no_resistor", "holds no sky130_fd_pr__res_xhigh_po"),
    ("two_terminals", "XR1 has 2 terminals, not r0 r1 sub"),
    ("truncated", "has no .ends"),
    ("stray_word", "a garbled instance"),
])
def test_a_netlist_that_cannot_be_rewritten_fails(case, message):
    with pytest.raises(card.CardError, match=message):
        card.card_netlist((CASES / f"{case}.spice").read_text(), case)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(card.CardError, match="no netlist at"):
        card.prepare(tmp_path, CASES / "units.spice", tmp_path / "missing.spice")


def test_a_netlist_that_is_not_text_fails(tmp_path):
    (tmp_path / "binary.spice").write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(card.CardError, match="is not text"):
        card.prepare(tmp_path, CASES / "units.spice", tmp_path / "binary.spice")


@pytest.mark.parametrize("text, message", [
    ("+ l=1\n", "a continuation with no line to continue"),
    (".include other.spice\n", "includes other files"),
    (".ends\n", ".ends with no .subckt"),
    (".subckt sky130_fd_pr__res_xhigh_po_1p41 r0 r1 b\n.ends\n", "defines its own"),
])
def test_a_garbled_netlist_fails(text, message):
    with pytest.raises(card.CardError, match=message):
        card.card_netlist(text)


# models
KIT_SUBCKT = """.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub w=1 l=1
.param rbody = {2000*l/w} rhead = 100
rend1 r0 t1 reshead r = {rhead}
rbody t1 t2 resbody r = {rbody*(1+abs(v(t1,t2))*0.01)}
rend2 t2 r1 reshead r = {rhead}
.model resbody r tc1 = {-1.47e-3-5e-7*2000} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
"""


def models(tmp_path, subckt):
    (tmp_path / "kit.spice").write_text(subckt)
    (tmp_path / "header.spice").write_text("* corner\n.include kit.spice\n")
    return card.card_models(tmp_path / "header.spice")


def test_the_body_becomes_a_plain_resistor_of_the_same_model(tmp_path):
    text = models(tmp_path, KIT_SUBCKT)
    assert "rbody t1 t2 resbody r = {rbody}" in text
    assert ".subckt card_res_xhigh_po r0 r1 sub" in text
    assert "abs(v(" not in text
    assert text.count("tnom = 25") == 2


@pytest.mark.parametrize("subckt, message", [
    (KIT_SUBCKT.replace("tc2 = 2.7e-6 ", ""), "no single .model resbody r with tc1, tc2 and tnom"),
    (KIT_SUBCKT.replace("r = {rbody*", "r = {2*rbody*"), "0 body lines"),
    (KIT_SUBCKT.replace(".ends sky130_fd_pr__res_xhigh_po\n", ""), "has no .ends"),
    (KIT_SUBCKT.replace("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_high_po"), "reaches no subcircuit"),
    (KIT_SUBCKT + KIT_SUBCKT, "defined a second time"),
], ids=["no tc2", "changed law", "no ends", "no subcircuit", "twice"])
def test_a_kit_that_does_not_match_fails(tmp_path, subckt, message):
    with pytest.raises(card.CardError, match=message):
        models(tmp_path, subckt)


# against the kit and the card
def header(folder, res):
    path = folder / f"header_{res}.spice"
    path.write_text("\n".join(["* tt", *corner_cards(combined_library(None), "tt", res)]) + "\n")
    return path


def measure(folder, res, temps):
    """The whole kit unit and the card unit at each temperature, and the card unit's body, in ohms."""
    path = header(folder, res)
    (folder / f"card_{res}.spice").write_text(card.card_models(path))
    lines = [f"* resistor unit at res {res}", f".include {path}", f".include card_{res}.spice",
             "Vkit kit 0 0.68", f"Xkit kit kit_end 0 sky130_fd_pr__res_xhigh_po_1p41 l={LENGTH_UM}",
             f"Ikit kit_end 0 {CURRENT_A}", "Vcard card 0 0.68",
             f"Xcard card card_end 0 card_res_xhigh_po_1p41 l={LENGTH_UM}", f"Icard card_end 0 {CURRENT_A}",
             ".control", "set num_threads=1"]
    for celsius in temps:
        lines += [f"option temp = {celsius}", "op",
                  f"print (v(kit)-v(kit_end))/{CURRENT_A} (v(card)-v(card_end))/{CURRENT_A}"
                  f" (v(xcard.x0.t1)-v(xcard.x0.t2))/{CURRENT_A}"]
    (folder / f"unit_{res}.sp").write_text("\n".join([*lines, ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", f"unit_{res}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    values = [float(value) for value in re.findall(r"^\S+ = (\S+)$", done.stdout, re.M)]
    assert len(values) == 3 * len(temps), done.stdout
    return {celsius: values[3 * k:3 * k + 3] for k, celsius in enumerate(temps)}


def card_body_ohms(res, celsius):
    """The body by the card: rs (l - 0.0592) / (w - 0.056), times its quadratic about tnom 25 C, at tt."""
    sheet = SHEET_OHMS[res]
    tc1, tc2, shift = -1.47e-3 - 5e-7 * sheet, 2.7e-6, celsius - 25.0
    return sheet * (LENGTH_UM - 0.0592) / (WIDTH_UM - 0.056) * (1 + tc1 * shift + tc2 * shift * shift)


def test_the_card_unit_equals_the_kit_unit_at_tnom(tmp_path):
    kit, whole, _ = measure(tmp_path, "nom", (25,))[25]
    assert whole == pytest.approx(kit, rel=1e-3)


@pytest.mark.parametrize("res", ["low", "nom", "high"])
def test_the_card_body_follows_the_card_formula(tmp_path, res):
    found = measure(tmp_path, res, (-40, 25, 125))
    for celsius, (_, _, body) in found.items():
        assert body == pytest.approx(card_body_ohms(res, celsius), rel=2e-4), f"{celsius} C"
