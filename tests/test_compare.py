import copy
import json

import pytest

import compare

TREE = {"temperatures_c": [-40, 125],
        "outputs": {"svt": {"rule": "least worst case", "unit_width_um": 1.215, "series": 1,
                            "fit": {"n": 1.16, "points": 1801}, "vref_agrees": True}}}


def changed(path, value):
    tree = copy.deepcopy(TREE)
    *parents, last = path
    place = tree
    for key in parents:
        place = place[key]
    if value is None:
        del place[last]
    else:
        place[last] = value
    return tree


def paths(found):
    return [line.split(":")[0] for line in found]


def test_identical_trees_agree():
    assert compare.differences(TREE, copy.deepcopy(TREE)) == []


@pytest.mark.parametrize("larger", ["committed", "regenerated"])
@pytest.mark.parametrize("share, agrees", [(0.99, True), (1.01, False)], ids=["inside", "past"])
def test_float_against_the_tolerance(larger, share, agrees):
    moved = changed(("outputs", "svt", "fit", "n"), 1.16 * (1 - share * compare.TOLERANCE))
    pair = (TREE, moved) if larger == "committed" else (moved, TREE)
    assert paths(compare.differences(*pair)) == ([] if agrees else ["outputs.svt.fit.n"])


@pytest.mark.parametrize("path, value", [
    (("outputs", "svt", "unit_width_um"), 1.2150000001),
    (("outputs", "svt", "rule"), "flat law"),
    (("outputs", "svt", "series"), None),
    (("outputs", "svt", "parallel"), 1),
    (("temperatures_c",), [-40, 27, 125]),
    (("outputs", "svt", "fit", "n"), "1.16"),
], ids=["decisive float", "rule", "missing key", "extra key", "list length", "number to string"])
def test_a_change_fails(path, value):
    assert paths(compare.differences(TREE, changed(path, value))) == [".".join(path)]


def test_main_exits_0_on_agreement(tmp_path, capsys):
    (tmp_path / "a.json").write_text(json.dumps(TREE))
    assert compare.main(["compare.py", str(tmp_path / "a.json"), str(tmp_path / "a.json")]) == 0
    assert "agrees" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [(None, "cannot read"), ('{"n": 1.16', "is not JSON")],
                         ids=["missing", "garbled"])
def test_main_exits_1_on_an_unreadable_file(tmp_path, capsys, text, message):
    good, other = tmp_path / "good.json", tmp_path / "other.json"
    good.write_text(json.dumps(TREE))
    if text is not None:
        other.write_text(text)
    assert compare.main(["compare.py", str(good), str(other)]) == 1
    assert message in capsys.readouterr().out
