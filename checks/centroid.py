"""Prove each matched group of the matched table common-centroid in its GDS, from unit geometry and extracted nets."""
import math
import re
import sys
from collections import Counter
from decimal import Decimal
from fractions import Fraction

import klayout.db as db

from inputs import GDS_LAYERS, Verdict, command, gds_folder, judge_cells, open_cell, table_rows

HEADER = ("cell", "group", "kind", "devices")
# Terminals by kind, in the order a device is written in the table
KINDS = {"mos": ("D", "G", "S"), "pnp": ("E", "B"), "res": ("R1", "R2"), "mim": ("TOP", "BOTTOM")}
# The two terminals of a kind that form an unordered pair, by their place in the table
PAIRS = {"mos": (0, 2), "res": (0, 1)}
LABEL = re.compile(r"[^\s,]+")

DIFF, TAP, POLY, NWELL, NSDM = (GDS_LAYERS[name] for name in ("diff", "tap", "poly", "nwell", "nsdm"))
PNP_MARKER, POLY_RESISTOR, CAPM = (GDS_LAYERS[name] for name in ("pnp", "poly.res", "capm"))
METAL3, VIA3, METAL4 = (GDS_LAYERS[name] for name in ("met3", "via3", "met4"))
LICON = GDS_LAYERS["licon1"]
# Conductors and cuts from diffusion up, each cut joining the layers either side of it
STACK = [GDS_LAYERS[name] for name in ("licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4",
                                       "via4", "met5")]
# Where Magic's sky130A style writes the text of a label, by the conductor it names. The pin boxes on
# datatype 16 carry no text, and a port label on tap goes on the tap layer itself.
LABELS = {GDS_LAYERS[f"{name}.label"]: GDS_LAYERS[name] for name in ("diff", "tap", "poly", "li1", "met1", "met2",
                                                                     "met3", "met4", "met5")}
LABELS[TAP] = TAP


class CentroidError(Exception):
    pass


def parse_table(path):
    """Rows of the matched table as (where, cell, group, kind, devices), in file order."""
    return table_rows(path, HEADER, CentroidError, "matched table", parse_row, lambda row: f"{row[1]} {row[2]}",
                      "no groups after the header")


def parse_row(fields, where):
    """One row of the matched table, checked field by field."""
    cell, group, kind, devices = fields
    if not re.fullmatch(r"\w+", cell):
        raise CentroidError(f"{where}: cell name '{cell}' is not a plain name")
    if not re.fullmatch(r"\w+", group):
        raise CentroidError(f"{where}: {cell}: group name '{group}' is not a plain name")
    if kind not in KINDS:
        raise CentroidError(f"{where}: {cell} {group}: kind '{kind}' is not implemented, expected {', '.join(KINDS)}")
    terminals = KINDS[kind]
    spelled = devices.split()
    if len(spelled) < 2:
        raise CentroidError(f"{where}: {cell} {group}: a group needs two or more devices")
    parsed = []
    for device in spelled:
        labels = tuple(device.split(","))
        if len(labels) != len(terminals) or not all(LABEL.fullmatch(label) for label in labels):
            raise CentroidError(f"{where}: {cell} {group}: device '{device}' is not written as {','.join(terminals)}")
        if any(other in spellings(kind, labels) for other in parsed):
            raise CentroidError(f"{where}: {cell} {group}: device '{device}' is named twice")
        parsed.append(labels)
    return where, cell, group, kind, parsed


def spellings(kind, terminals):
    """The ways of writing one device of KIND, its unordered pair taken either way round."""
    if kind not in PAIRS:
        return [tuple(terminals)]
    first, second = PAIRS[kind]
    swapped = list(terminals)
    swapped[first], swapped[second] = terminals[second], terminals[first]
    return [tuple(terminals), tuple(swapped)]


def read_flat(path, cell):
    """The cell flattened into a new layout, with the labels of its own top cell only, and its grid step in dbu."""
    layout, top, per_step = open_cell(path, cell, CentroidError)
    # The leaves carry labels of their own (D, G, S, B), which must not name the nets of the cell.
    flat = db.Layout()
    flat.dbu = layout.dbu
    flat_top = flat.create_cell(cell)
    for layer in [DIFF, TAP, POLY, NWELL, NSDM, PNP_MARKER, POLY_RESISTOR, CAPM] + STACK:
        index = layout.find_layer(*layer)
        if index is not None:
            flat_top.shapes(flat.layer(*layer)).insert(db.Region(top.begin_shapes_rec(index)))
    for layer in set(LABELS):
        index = layout.find_layer(*layer)
        if index is not None:
            flat_top.shapes(flat.layer(*layer)).insert(top.shapes(index), db.Shapes.STexts)
    return flat, per_step


def loop_moments(points):
    """Twice the area and six times the first moments of one closed loop, as exact integers, counterclockwise."""
    area = moment_x = moment_y = 0
    for start, end in zip(points, points[1:] + points[:1]):
        cross = start.x * end.y - end.x * start.y
        area += cross
        moment_x += (start.x + end.x) * cross
        moment_y += (start.y + end.y) * cross
    sign = 1 if area >= 0 else -1
    return sign * area, sign * moment_x, sign * moment_y


def moments(region):
    """Twice the area and six times the first moments of a region's polygons, holes taken out."""
    total = [0, 0, 0]
    for polygon in region.each():
        loops = [(1, list(polygon.each_point_hull()))]
        loops += [(-1, list(polygon.each_point_hole(hole))) for hole in range(polygon.holes())]
        for sign, points in loops:
            for index, value in enumerate(loop_moments(points)):
                total[index] += sign * value
    return total


class Device:
    """One unit, a series chain or a parallel set, by its kind, its terminal nets in table order and its moments."""

    def __init__(self, kind, nets, unit_moments):
        self.kind = kind
        self.nets = tuple(nets)
        self.moments = unit_moments

    def ends(self):
        """The nets of the unordered pair, through which units chain in series."""
        return [self.nets[index] for index in PAIRS.get(self.kind, ())]

    def centroid(self):
        area, moment_x, moment_y = self.moments
        return Fraction(moment_x, 3 * area), Fraction(moment_y, 3 * area)


# Terminals of each unit extractor. The resistor's W terminal carries the body and no net of the table.
UNIT_TERMINALS = {"pnp": ("E", "B"), "res": ("R1", "R2", "W"), "mim": ("TOP", "BOTTOM")}
# What a unit is by kind, and the terminal whose shape on the unit layer is the unit itself
UNITS = {"mos": ("gate", "G"), "pnp": ("emitter", "E"), "res": ("body", "W"), "mim": ("plate", "TOP")}


class UnitExtractor(db.GenericDeviceExtractor):
    """One device for each PNP emitter, resistor body or MiM top plate, with its terminals placed by its kind."""

    def __init__(self, kind):
        self.kind = kind

    def setup(self):
        self.name = self.kind
        self.define_layer("unit", "emitter, resistor body or top plate")
        self.define_layer("beside", "n-well, poly ends or metal3")
        device_class = db.DeviceClass()
        device_class.name = self.kind
        for terminal in UNIT_TERMINALS[self.kind]:
            device_class.add_terminal(db.DeviceTerminalDefinition(terminal, terminal))
        self.register_device_class(device_class)

    def get_connectivity(self, layout, layers):
        connectivity = db.Connectivity()
        connectivity.connect(layers[0])
        connectivity.connect(layers[0], layers[1])
        return connectivity

    def extract_devices(self, geometry):
        units, beside = geometry[0].merged(), geometry[1].merged()
        for unit in units.each():
            placed = self.terminals(unit, beside)
            if isinstance(placed, str):
                self.error("unit", "unit", placed, unit)
                continue
            device = self.create_device()
            for terminal, (layer, shape) in enumerate(placed):
                self.define_terminal(device, terminal, layer, shape)

    def terminals(self, unit, beside):
        """(layer, shape) for each terminal of the unit, or why it has none."""
        alone = db.Region(unit)
        if self.kind == "pnp":
            if not (alone - beside).is_empty():
                return "PNP emitter does not lie in n-well"
            return [(0, unit), (1, unit)]
        if self.kind == "mim":
            if not (alone - beside).is_empty():
                return "capm does not lie on metal3"
            return [(0, unit), (1, unit)]
        ends = list(beside.interacting(alone).each())
        if len(ends) != 2:
            return f"resistor body touches {len(ends)} poly ends, expected 2"
        return [(1, ends[0]), (1, ends[1]), (0, unit)]


def extract(flat):
    """The units of a flat layout and the labels of each net, keyed by cluster id."""
    top = flat.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))

    def layer(pair):
        return l2n.make_polygon_layer(flat.layer(*pair), f"{pair[0]}/{pair[1]}")

    def derived(region, name):
        l2n.register(region, name)
        return region

    diff, tap, poly_drawn = layer(DIFF), layer(TAP), layer(POLY)
    nwell, nsdm, marker, poly_resistor, capm = (layer(pair) for pair in (NWELL, NSDM, PNP_MARKER, POLY_RESISTOR, CAPM))
    conductors = {pair: layer(pair) for pair in STACK}
    gate = derived(poly_drawn & diff, "gate")
    source_drain = derived(diff - gate, "source_drain")
    # The resistor body is left out of the nets, so that it does not join the two ends of its resistor.
    body = derived(poly_drawn & poly_resistor, "body")
    poly = derived(poly_drawn - poly_resistor, "poly")
    emitter = derived((diff & marker) - poly_drawn, "emitter")
    ntap = derived(tap & nsdm, "ntap")
    # A via3 on capm joins the top plate to metal4 and never reaches the metal3 under it.
    plate_via = derived(conductors[VIA3].overlapping(capm), "plate_via")
    conductors[VIA3] = derived(conductors[VIA3].not_overlapping(capm), "via3")
    # With a poly layer given, the extractor puts the gate terminal on poly unless told otherwise.
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"),
                        {"SD": source_drain, "G": gate, "P": poly, "tG": gate})
    l2n.extract_devices(UnitExtractor("pnp"), {"unit": emitter, "beside": nwell})
    l2n.extract_devices(UnitExtractor("res"), {"unit": body, "beside": poly})
    l2n.extract_devices(UnitExtractor("mim"), {"unit": capm, "beside": conductors[METAL3]})
    stack = [source_drain] + list(conductors.values())
    for region in stack + [tap, poly, gate, body, emitter, nwell, ntap, capm, plate_via]:
        l2n.connect(region)
    licon = conductors[LICON]
    l2n.connect(tap, licon)
    l2n.connect(poly, licon)
    l2n.connect(gate, poly)
    l2n.connect(emitter, source_drain)
    # Only a tap under nsdm ties the n-well, so a p-tap that overlaps the well stays apart from it.
    l2n.connect(ntap, tap)
    l2n.connect(ntap, nwell)
    l2n.connect(capm, plate_via)
    l2n.connect(plate_via, conductors[METAL4])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    # KLayout drops a gate that does not touch two diffusion regions with a warning only.
    severe = (db.LogEntryData.Warning, db.LogEntryData.Error)
    errors = [describe(entry) for entry in l2n.each_log_entry() if entry.severity in severe]
    if errors:
        raise CentroidError(f"extraction: {'; '.join(sorted(set(errors)))}")
    labels = {}
    conductors.update({DIFF: source_drain, TAP: tap, POLY: poly})
    for text_layer, conductor in LABELS.items():
        for text in db.Texts(top.begin_shapes_rec(flat.layer(*text_layer))).each():
            net = l2n.probe_net(conductors[conductor], text.position())
            if net is not None:
                labels.setdefault(net.cluster_id, set()).add(text.string)
    units = []
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        return units, labels
    unit_layers = {"mos": gate, "pnp": emitter, "res": body, "mim": capm}
    for device in circuit.each_device():
        kind = device.device_class().name.lower()
        unit_layer = l2n.layer_of(unit_layers[kind])
        nets = [device.net_for_terminal(terminal).cluster_id for terminal in KINDS[kind]]
        name, terminal = UNITS[kind]
        shapes = l2n.shapes_of_terminal(device.terminal_ref(terminal)).get(unit_layer, db.Region())
        unit = Device(kind, nets, moments(shapes))
        if unit.moments[0] <= 0:
            raise CentroidError(f"extraction: device {device.expanded_name()} has no {name} area")
        units.append(unit)
    return units, labels


def describe(entry):
    """A log entry of the extraction, with the place of the unit for our own extractors."""
    if entry.category_name != "unit":
        return entry.message
    corner = entry.geometry.bbox().p1
    return f"{entry.message} at ({corner.x:.3f}, {corner.y:.3f}) um"


def combine(units, labels):
    """Units merged through unlabelled series nets, then in parallel, as the devices of the cell."""
    touching = Counter(net for unit in units for net in unit.nets)
    chains = list(units)
    for net, count in touching.items():
        if count != 2 or net in labels:
            continue
        pair = [chain for chain in chains if net in chain.ends()]
        # Both terminals on the net must be series ends of two chains of one kind, under one gate for MOS.
        if len(pair) != 2 or not joinable(*pair):
            continue
        first, second = pair
        nets = list(first.nets)
        for index, end in zip(PAIRS[first.kind], (other_end(first, net), other_end(second, net))):
            nets[index] = end
        merged = Device(first.kind, nets, [a + b for a, b in zip(first.moments, second.moments)])
        chains = [chain for chain in chains if chain is not first and chain is not second] + [merged]
    parallel = {}
    for chain in chains:
        key = (chain.kind, min(spellings(chain.kind, chain.nets)))
        if key in parallel:
            kept = parallel[key]
            kept.moments = [a + b for a, b in zip(kept.moments, chain.moments)]
        else:
            parallel[key] = Device(chain.kind, chain.nets, list(chain.moments))
    return list(parallel.values())


def joinable(first, second):
    """True if two chains may merge in series, being of one kind and alike but for their ends."""
    if first.kind != second.kind:
        return False
    ends = PAIRS[first.kind]
    return all(a == b for index, (a, b) in enumerate(zip(first.nets, second.nets)) if index not in ends)


def other_end(chain, net):
    first, second = chain.ends()
    return second if first == net else first


def matches(device, spelled, labels):
    return any(all(label in labels.get(net, set()) for label, net in zip(spelling, device.nets))
               for spelling in spellings(device.kind, spelled))


def find(devices, kind, spelled, labels):
    found = [device for device in devices if device.kind == kind and matches(device, spelled, labels)]
    name = ",".join(spelled)
    if not found:
        raise CentroidError(f"device {name} is not found")
    if len(found) > 1:
        raise CentroidError(f"device {name} is found {len(found)} times, on nets that are not joined")
    return found[0]


def worst_offset(centroids, spelled):
    """The largest x or y offset from the first device, its axis and the device that gave it."""
    first_x, first_y = centroids[0]
    candidates = []
    for (x, y), device in zip(centroids[1:], spelled[1:]):
        for axis, offset in (("x", abs(x - first_x)), ("y", abs(y - first_y))):
            candidates.append((offset, axis, ",".join(device)))
    # Largest offset first, then by name, so that the order of the table does not choose among equal offsets.
    return min(candidates, key=lambda candidate: (-candidate[0], candidate[2], candidate[1]))


def um(offset, dbu):
    """An offset in dbu as um, rounded up to 0.1 nm so that a failing offset never prints as one grid step."""
    tenths_of_nm = math.ceil(offset * Fraction(Decimal(repr(dbu))) * 10000)
    return f"{Decimal(tenths_of_nm) / 10000:.4f}"


def judge(row, devices, labels, per_step, dbu):
    """One line on a group, and True if it passes."""
    where, cell, group, kind, spelled = row
    found = [find(devices, kind, device, labels) for device in spelled]
    for index, device in enumerate(found):
        if device in found[:index]:
            first = spelled[found.index(device)]
            raise CentroidError(f"{','.join(spelled[index])} is the same device as {','.join(first)}")
    centroids = [device.centroid() for device in found]
    offset, axis, device = worst_offset(centroids, spelled)
    verdict = "pass" if offset <= per_step else "FAIL"
    return (f"{cell} {group}: {verdict}, worst offset {um(offset, dbu)} um in {axis}, "
            f"{device} against {','.join(spelled[0])}"), offset <= per_step


def check(table, folder):
    rows = parse_table(table)
    folder = gds_folder(folder, CentroidError)

    def read(cell):
        flat, per_step = read_flat(folder / f"{cell}.gds", cell)
        units, labels = extract(flat)
        return combine(units, labels), labels, per_step, flat.dbu

    def judge_groups(opened, groups):
        for row in groups:
            try:
                line, passed = judge(row, *opened)
            except CentroidError as error:
                line, passed = f"{row[1]} {row[2]}: FAIL, {error}", False
            yield line, passed

    lines, failed, cells = judge_cells(rows, lambda row: row[1], read, judge_groups, CentroidError)
    if failed:
        return Verdict(False, f"{failed} of {len(rows)} groups not proved matched", lines)
    return Verdict(True, f"{len(rows)} groups matched in {cells} cells", lines)


def main(argv):
    return command(argv, "centroid.py MATCHED_TSV GDS_DIR", CentroidError, check)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
