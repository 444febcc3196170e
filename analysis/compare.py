"""Compare a regenerated sizing.json with the committed one: decisive fields exactly, other floats to a tolerance."""
import argparse
import json
import math
import sys

from spice import ModelError, read

# Floats move in their last digits with the CPU features that numpy and OpenBLAS pick on each machine, most in a
# difference of two close values such as vref_difference_mv. This tolerance leaves a wide margin above that.
TOLERANCE = 1e-6
# Fields that pick the layout or say how it was picked. Everything under one of them is compared exactly.
DECISIVE = {"leaf", "model", "unit_width_um", "unit_length_um", "series", "parallel", "units", "aspect", "rule",
            "at", "width_um", "length_um"}
SHOWN = 20


def refuse_constant(name):
    raise ValueError(f"{name} is not a JSON number")


def load(path):
    try:
        return json.loads(read(path), parse_constant=refuse_constant)
    except ValueError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None


def kind(value):
    if isinstance(value, bool):
        return "boolean"
    if isinstance(value, (int, float)):
        return "number"
    return {str: "string", list: "list", dict: "object", type(None): "null"}[type(value)]


def describe(value):
    if isinstance(value, dict):
        return f"an object of {len(value)} key{'' if len(value) == 1 else 's'}"
    if isinstance(value, list):
        return f"a list of {len(value)} item{'' if len(value) == 1 else 's'}"
    return f"the {kind(value)} {json.dumps(value)}"


def close(committed, regenerated):
    if not (math.isfinite(committed) and math.isfinite(regenerated)):
        return False
    return abs(committed - regenerated) <= TOLERANCE * max(abs(committed), abs(regenerated))


def differences(committed, regenerated, path="", exact=False):
    """Each place where the two trees disagree, as a line that names its path."""
    where = path or "the top level"
    if kind(committed) != kind(regenerated):
        return [f"{where}: {describe(committed)} against {describe(regenerated)}"]
    if isinstance(committed, dict):
        found = []
        for key in [*committed, *(key for key in regenerated if key not in committed)]:
            inner = f"{path}.{key}" if path else key
            if key not in regenerated:
                found.append(f"{inner}: only in the committed file")
            elif key not in committed:
                found.append(f"{inner}: only in the regenerated file")
            else:
                found += differences(committed[key], regenerated[key], inner, exact or key in DECISIVE)
        return found
    if isinstance(committed, list):
        if len(committed) != len(regenerated):
            return [f"{where}: {len(committed)} items against {len(regenerated)}"]
        found = []
        for index, (first, second) in enumerate(zip(committed, regenerated)):
            found += differences(first, second, f"{path}[{index}]", exact)
        return found
    if committed == regenerated:
        return []
    # Two ints are counts and must match. A float outside a decisive field may move within the tolerance.
    if (kind(committed) == "number" and not exact and float in (type(committed), type(regenerated))
            and close(committed, regenerated)):
        return []
    return [f"{where}: {json.dumps(committed)} against {json.dumps(regenerated)}"]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("committed")
    parser.add_argument("regenerated")
    args = parser.parse_args(argv[1:])
    try:
        found = differences(load(args.committed), load(args.regenerated))
    except ModelError as error:
        print(f"compare: FAIL: {error}")
        return 1
    if found:
        for line in found[:SHOWN]:
            print(line)
        if len(found) > SHOWN:
            print(f"and {len(found) - SHOWN} more differences, {len(found)} in all")
        return 1
    print(f"{args.regenerated} agrees with {args.committed}: decisive fields exactly, "
          f"other numbers within {TOLERANCE:g} relative")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
