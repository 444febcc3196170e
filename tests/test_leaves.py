"""The netlist of benches/leaves.py with Magic's extracted leaf cells in place of the leaf subcircuits."""
from pathlib import Path

import leaves
import pytest

PORTS = {leaf: "C B E" if leaf.startswith("pnp") else "R1 R2 B" if leaf.startswith("res") else
         "C1 C2" if leaf.startswith("cap") else "D G S B" for leaf in leaves.LEAVES}


def schematic(skip=None, twice=None):
    text = ["* block"]
    for leaf, ports in PORTS.items():
        for _ in range(2 if leaf == twice else 0 if leaf == skip else 1):
            text += [f".subckt {leaf} {ports}", f"XM1 {ports} kit_{leaf} w=2 l=2", f".ends {leaf}", ""]
    text += [".subckt block A B", "X1 A B B B pfet_01v8_unit", "X2 A B cap_mim_m3_1_unit", ".ends block"]
    return "\n".join(text) + "\n"


def extracted(folder, change=None):
    folder.mkdir(exist_ok=True)
    for leaf, ports in PORTS.items():
        text = f"* {leaf}, extracted by Magic\n.subckt {leaf} {ports}\nX0 {ports} kit_{leaf} w=2 l=2\n" \
               f"Cw0 {ports.split()[0]} untied_substrate 1e-15\nRsubstrate untied_substrate 0 1m\n.ends {leaf}\n"
        (folder / f"{leaf}.spice").write_text(change(leaf, text) if change else text)
    return folder


def test_every_leaf_takes_the_extracted_body(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(schematic())
    path = leaves.prepare(tmp_path / "run", netlist, extracted(tmp_path / "leaf"))
    text = path.read_text()
    assert text.count("extracted by Magic") == 0 and text.count("untied_substrate 1e-15") == len(leaves.LEAVES)
    assert "XM1" not in text
    # The rest of the netlist stays as it was.
    assert ".subckt block A B\nX1 A B B B pfet_01v8_unit\nX2 A B cap_mim_m3_1_unit\n.ends block" in text
    for leaf in leaves.LEAVES:
        assert text.count(f".subckt {leaf} ") == 1


def test_the_default_folder_is_the_one_make_writes():
    assert leaves.EXTRACTED == Path(leaves.__file__).resolve().parents[1] / "build" / "extracted" / "leaf"


@pytest.mark.parametrize("leaf", [leaves.LEAVES[0], leaves.LEAVES[-1]], ids=["first", "last"])
def test_a_leaf_missing_from_the_netlist_fails(tmp_path, leaf):
    with pytest.raises(leaves.LeavesError, match=f"defines no {leaf}"):
        leaves.replaced(schematic(skip=leaf), extracted(tmp_path / "leaf"))


def test_a_leaf_defined_twice_fails(tmp_path):
    with pytest.raises(leaves.LeavesError, match="res_xhigh_po_unit is defined twice"):
        leaves.replaced(schematic(twice="res_xhigh_po_unit"), extracted(tmp_path / "leaf"))


def test_a_missing_extracted_leaf_fails(tmp_path):
    folder = extracted(tmp_path / "leaf")
    (folder / "pnp_05v5_unit.spice").unlink()
    with pytest.raises(leaves.LeavesError, match="no extracted pnp_05v5_unit, from make extracted-leaves"):
        leaves.replaced(schematic(), folder)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(leaves.LeavesError, match="no netlist"):
        leaves.prepare(tmp_path / "run", tmp_path / "absent.spice", extracted(tmp_path / "leaf"))


@pytest.mark.parametrize("change, message", [
    (lambda leaf, text: text.replace("D G S B", "G D S B", 1) if leaf == "nfet_01v8_unit" else text,
     "has ports G D S B, the netlist D G S B"),
    (lambda leaf, text: text.replace("C1 C2", "C1", 1) if leaf.startswith("cap") else text,
     "has ports C1, the netlist C1 C2"),
    (lambda leaf, text: text.replace(f".subckt {leaf}", ".subckt other") if leaf.startswith("pnp") else text,
     r"defines \['other'\], not pnp_05v5_unit alone"),
    (lambda leaf, text: text + ".subckt more A\n.ends\n" if leaf.startswith("pfet") else text,
     "not pfet_01v8_unit alone"),
    (lambda leaf, text: text.replace(".ends", "*") if leaf.startswith("res") else text, "has no .ends"),
    (lambda leaf, text: "" if leaf.startswith("res") else text, "defines no subcircuit"),
], ids=["swapped ports", "fewer ports", "other name", "two subcircuits", "no ends", "empty"])
def test_a_garbled_extracted_leaf_fails(tmp_path, change, message):
    with pytest.raises(leaves.LeavesError, match=message):
        leaves.replaced(schematic(), extracted(tmp_path / "leaf", change))


def test_an_extracted_leaf_that_is_not_text_fails(tmp_path):
    folder = extracted(tmp_path / "leaf")
    (folder / "res_xhigh_po_unit.spice").write_bytes(b"\xff\xfe\x00")
    with pytest.raises(leaves.LeavesError, match="is not text"):
        leaves.replaced(schematic(), folder)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".ends block", ""), "block has no .ends"),
    (lambda text: text.replace(".ends block", ".ends block\n.ends"), ".ends with no .subckt"),
    (lambda text: text.replace("X1 A B B B", ".subckt inner X\nX1 A B B B"), "a .subckt inside another"),
    (lambda text: text.replace(".subckt nfet_01v8_unit D G S B", ".subckt nfet_01v8_unit D G\n+ S B"),
     "continued on the next"),
], ids=["no ends", "stray ends", "nested", "continued"])
def test_a_garbled_netlist_fails(tmp_path, change, message):
    with pytest.raises(leaves.LeavesError, match=message):
        leaves.replaced(change(schematic()), extracted(tmp_path / "leaf"))
