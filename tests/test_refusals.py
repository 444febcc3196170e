import re

import pytest

from scripts import tcl

# Least spaces from midrib/rules.tcl. Magic's full DRC of the GDS fails one grid step below each, and the
# thick-oxide check fails the p-tap ring round a thick-oxide leaf there.
THIN = {"ptap": 0.27, "nwell": 0.20, "dnwell": 0.20}
THICK = {"ptap": 0.71, "nwell": 0.825, "dnwell": 0.825}
STEP = 0.005


def attempt(call):
    """(message or None, shapes painted, cells placed) of one call under the Magic stand-ins."""
    code, out, err = tcl(
        f"set failed [catch {{{call}}} message]\n"
        "puts \"FAILED $failed\"\n"
        "if {$failed} { puts \"MESSAGE $message\" }\n"
        "puts \"DRAWN [llength $painted] [llength $placed]\"\n")
    assert code == 0, err
    failed = re.search(r"^FAILED (\d)$", out, re.M).group(1) == "1"
    message = re.search(r"^MESSAGE (.*)$", out, re.M).group(1) if failed else None
    painted, placed = map(int, re.search(r"^DRAWN (\d+) (\d+)$", out, re.M).groups())
    return message, painted, placed


def refused(call, says):
    message, painted, placed = attempt(call)
    assert message is not None, f"{call} drew"
    assert says in message, message
    assert (painted, placed) == (0, 0), f"{call} drew {painted} shapes and {placed} cells before it stopped"


def drawn(call):
    message, painted, _ = attempt(call)
    assert message is None, message
    assert painted > 0


# Spaces one grid step below the least and at it

SPACED = {
    "ring ptap": ("midrib::ring ptap -enclose {{0 0 2 2}} -space {space}", "ptap", THIN),
    "ring nwell": ("midrib::ring nwell -enclose {{0 0 2 2}} -space {space}", "nwell", THIN),
    "ring dnwell": ("midrib::ring dnwell -enclose {{0 0 2 2}} -space {space}", "dnwell", THIN),
    "pair": ("midrib::pair nfet_01v8_lvt_unit -space {space}", "ptap", THIN),
    "pair in dnwell": ("midrib::pair nfet_01v8_unit -ring dnwell -space {space}", "dnwell", THIN),
    "native pair": ("midrib::pair nfet_03v3_nvt_unit -units 2 -space {space}", "ptap", THICK),
    "native pair in dnwell": ("midrib::pair nfet_03v3_nvt_unit -units 2 -ring dnwell -space {space}", "dnwell",
                              THICK),
    "mirror in nwell": ("midrib::mirror pfet_01v8_unit -ratios {{2 2}} -ring nwell -space {space}", "nwell", THIN),
    "native mirror": ("midrib::mirror nfet_03v3_nvt_unit -ratios {{2 2}} -space {space}", "ptap", THICK),
    "resistor array": ("midrib::res_array res_xhigh_po_unit -units 2 -space {space}", "ptap", THIN),
}


@pytest.mark.parametrize("call, kind, table", SPACED.values(), ids=SPACED.keys())
def test_space_one_grid_step_below_the_least_is_refused(call, kind, table):
    least = table[kind]
    below = f"{least - STEP:.3f}".rstrip("0")
    refused(call.format(space=below), f"-space {below} is below the least of {least:g} um that a {kind} ring needs")


@pytest.mark.parametrize("call, kind, table", SPACED.values(), ids=SPACED.keys())
def test_space_at_the_least_draws(call, kind, table):
    drawn(call.format(space=f"{table[kind]:g}"))


def ring_space(call):
    """The space between the enclosed box and the ring, from the returned dict."""
    code, out, err = tcl(f"set d [{call}]\nputs \"[dict get $d bbox] [dict get $d enclose]\"")
    assert code == 0, err
    values = [float(v) for v in out.split()]
    return round(values[4] - values[0] - 0.41, 3)


def test_native_leaf_takes_one_micron_by_default():
    assert ring_space("midrib::pair nfet_03v3_nvt_unit -units 2") == 1.0
    assert ring_space("midrib::mirror nfet_03v3_nvt_unit -ratios {2 2}") == 1.0
    assert ring_space("midrib::pair nfet_01v8_unit") == 0.5


def test_space_of_no_ring_is_not_held_to_a_least():
    drawn("midrib::pair nfet_01v8_unit -ring none -space 0")
    refused("midrib::pair nfet_01v8_unit -ring none -space wide", "-space: 'wide' is not a number")


# Options of the wrong type

TYPES = {
    "pair space": ("midrib::pair nfet_01v8_unit -space wide",
                   "midrib::pair nfet_01v8_unit: -space: 'wide' is not a number"),
    "mirror space": ("midrib::mirror pfet_01v8_unit -ratios {2 2} -ring nwell -space wide",
                     "-space: 'wide' is not a number"),
    "resistor space": ("midrib::res_array res_xhigh_po_unit -space wide", "-space: 'wide' is not a number"),
    "ring space": ("midrib::ring ptap -enclose {0 0 1 1} -space wide", "-space: 'wide' is not a number"),
    "ring box": ("midrib::ring ptap -enclose {0 0 one 1}", "midrib::ring ptap: -enclose: 'one' is not a number"),
    "pair space off the grid": ("midrib::pair nfet_01v8_unit -space 0.501",
                                "-space: 0.501 um is off the 0.005 um grid"),
    "capacitor place off the grid": ("midrib::cap_array cap_mim_m3_1_unit -counts {2 2} -at {0 0.001}",
                                     "-at: 0.001 um is off the 0.005 um grid"),
    "pair units": ("midrib::pair nfet_01v8_unit -units four", "-units is a whole number of at least 2"),
    "mirror rows": ("midrib::mirror pfet_01v8_unit -ratios {2 2} -rows two", "-rows is a whole number of at least 1"),
    "mirror ratio": ("midrib::mirror pfet_01v8_unit -ratios {2 x}", "-ratios is a whole number of at least 1"),
    "mirror cascode": ("midrib::mirror pfet_01v8_unit -ratios {2 2} -cascode yes", "-cascode is 0 or 1"),
    "resistor units": ("midrib::res_array res_xhigh_po_unit -units 1.5", "-units is a whole number of at least 1"),
    "capacitor rows": ("midrib::cap_array cap_mim_m3_1_unit -counts {2 2} -rows x",
                       "-rows is a whole number of at least 1"),
    "pnp place": ("midrib::pnp_array pnp_05v5_unit -at {x 0}", "-at: 'x' is not a number"),
}


@pytest.mark.parametrize("call, says", TYPES.values(), ids=TYPES.keys())
def test_option_of_the_wrong_type_is_refused(call, says):
    refused(call, says)


def test_place_that_is_not_a_number_names_at():
    refused("midrib::res_array res_xhigh_po_unit -at {a b}",
            "midrib::res_array res_xhigh_po_unit: -at: 'a' is not a number")


# Calls without a leaf, or without a kind for the ring

USAGES = {
    "midrib::pair": "usage: midrib::pair leaf ?-option value ...?, with options -name, -at, -ring, -space, -units,"
                    " -series",
    "midrib::mirror": "usage: midrib::mirror leaf ?-option value ...?, with options -name, -at, -ring, -space, -ratios,"
                      " -units, -rows, -cascode",
    "midrib::pnp_array": "usage: midrib::pnp_array leaf ?-option value ...?, with options -name, -at, -ring",
    "midrib::res_array": "usage: midrib::res_array leaf ?-option value ...?, with options -name, -at, -ring, -space,"
                         " -units, -connect",
    "midrib::cap_array": "usage: midrib::cap_array leaf ?-option value ...?, with options -counts, -rows, -dummies,"
                         " -name, -at",
    "midrib::ring": "usage: midrib::ring kind ?-option value ...?, with options -enclose, -space, -fill",
}


@pytest.mark.parametrize("command, usage", USAGES.items(), ids=USAGES.keys())
def test_call_without_arguments_gives_the_usage(command, usage):
    message, painted, placed = attempt(command)
    assert message == usage
    assert (painted, placed) == (0, 0)


@pytest.mark.parametrize("call, command", [
    ("midrib::pnp_array -at {0 0}", "midrib::pnp_array"),
    ("midrib::cap_array -counts {2 2}", "midrib::cap_array"),
    ("midrib::ring -enclose {0 0 1 1}", "midrib::ring"),
])
def test_options_without_the_leaf_give_the_usage(call, command):
    message, _, _ = attempt(call)
    assert message == USAGES[command]


# Leaves of the wrong kind

KINDS = {
    "resistor to pair": ("midrib::pair res_xhigh_po_unit",
                         "leaf res_xhigh_po_unit has no pin D on metal1, which a MOS leaf needs (D G S B)"),
    "PNP to mirror": ("midrib::mirror pnp_05v5_unit -ratios {2 2}",
                      "leaf pnp_05v5_unit has no pin D on metal1, which a MOS leaf needs (D G S B)"),
    "MiM to pair": ("midrib::pair cap_mim_m3_1_unit", "leaf cap_mim_m3_1_unit has no pin D on metal1"),
    "NMOS to PNP array": ("midrib::pnp_array nfet_01v8_unit",
                          "leaf nfet_01v8_unit has no pin C on metal1, which a PNP leaf needs (C B E)"),
    "NMOS to resistor array": ("midrib::res_array nfet_01v8_unit",
                               "leaf nfet_01v8_unit has no pin R1 on metal1, which a resistor leaf needs (R1 R2 B)"),
    "PNP to resistor array": ("midrib::res_array pnp_05v5_unit", "leaf pnp_05v5_unit has no pin R1 on metal1"),
    "NMOS to MiM array": ("midrib::cap_array nfet_01v8_unit -counts {2 2}",
                          "leaf nfet_01v8_unit has no pin C1 on metal4, which a MiM leaf needs (C1 C2)"),
    "missing leaf": ("midrib::res_array nokit_unit", "nokit_unit.mag is not on Magic's search path"),
}


@pytest.mark.parametrize("call, says", KINDS.values(), ids=KINDS.keys())
def test_leaf_of_the_wrong_kind_is_refused(call, says):
    refused(call, says)


# Rings that cannot hold the leaf clean at any space

def test_nwell_ring_over_nmos_units_is_refused():
    refused("midrib::pair nfet_01v8_unit -ring nwell", "-ring nwell fills its well over the units")
    refused("midrib::mirror nfet_03v3_nvt_unit -ratios {2 2} -ring nwell", "so it takes PMOS leaves only")


def test_dnwell_ring_around_pmos_units_is_refused():
    refused("midrib::mirror pfet_01v8_unit -ratios {2 2} -ring dnwell",
            "-ring dnwell isolates a p-well for NMOS leaves, and pfet_01v8_unit brings its own n-well")


# One port shape for every primitive

@pytest.mark.parametrize("kind", ["ptap", "nwell", "dnwell"])
def test_ring_ports_carry_their_layer(kind):
    code, out, err = tcl(f"set ring [midrib::ring {kind} -enclose {{0 0 2 2}}]\n"
                         "dict for {port place} [dict get $ring ports] { puts \"$port [lindex $place 0]\" }\n"
                         "midrib::label_ports $ring \"\"\nputs labelled")
    assert code == 0, err
    lines = out.splitlines()
    assert lines[-1] == "labelled"
    ports = dict(line.split() for line in lines[:-1])
    assert ports == ({"VSS": "metal1"} if kind == "ptap" else {"VDD": "metal1", "VSS": "metal1"})
