from pathlib import Path

import klayout.db as db
import pytest

import centroid

CELL = "pair_under_test"
HEADER = "cell\tgroup\tkind\tdevices\n"
PAIR = "DA,GA,S DB,GB,S"
STEP = 5

# One unit in nm, its channel along x: source, gates in series, drain.
END, LENGTH, GAP, WIDTH = 600, 500, 400, 1000
RAIL_Y, RAIL_PITCH, RAIL_WIDTH = 3000, 600, 300
LAYERS = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20)}
LABEL = (68, 5)


class Row:
    """MOS units on diff, poly, licon and li, each terminal taken up on li to a labelled metal1 rail of its net."""

    def __init__(self):
        self.shapes = {layer: db.Region() for layer in LAYERS}
        self.stubs = {}
        self.labels = db.Texts()

    def rect(self, layer, box, trans=db.Trans()):
        self.shapes[layer].insert(box.transformed(trans))

    def unit(self, spelled, x, y=0, gates=1, rotated=False):
        """A unit of GATES gates in series at (x, y), turned by 90 degrees if ROTATED. Returns its box."""
        trans = db.Trans(1 if rotated else 0, False, x, y)
        span = 2 * END + gates * LENGTH + (gates - 1) * GAP
        self.rect("diff", db.Box(0, 0, span, WIDTH), trans)
        pins = []
        for gate in range(gates):
            left = END + gate * (LENGTH + GAP)
            self.rect("poly", db.Box(left, -150, left + LENGTH, WIDTH + 600), trans)
            self.rect("licon", db.Box(left + 165, WIDTH + 300, left + 335, WIDTH + 470), trans)
            pins.append((1, db.Box(left + 80, WIDTH + 250, left + 420, WIDTH + 520)))
        for terminal, left in ((2, 150), (0, span - 450)):
            self.rect("licon", db.Box(left + 65, 415, left + 235, 585), trans)
            pins.append((terminal, db.Box(left, 300, left + 300, 700)))
        box = db.Region(db.Box(0, -150, span, WIDTH + 600)).transformed(trans).bbox()
        for terminal, pad in pins:
            pad = pad.transformed(trans)
            self.rect("li", pad)
            if spelled is None:
                continue
            net = spelled.split(",")[terminal]
            # Turned, the source pad lies under the drain, so its stub leaves to the right of the unit first.
            if rotated and terminal == 2:
                self.rect("li", db.Box(pad.left, pad.bottom, box.right + 435, pad.top))
                self.stubs.setdefault(net, []).append((box.right + 350, pad.bottom))
            else:
                self.stubs.setdefault(net, []).append((pad.center().x, pad.top))
        return box

    def write(self, folder, name=CELL, split=()):
        """Write FOLDER/NAME.gds. A net in SPLIT gets two rails, apart, each with its own label."""
        for index, (net, stubs) in enumerate(self.stubs.items()):
            bottom = RAIL_Y + index * RAIL_PITCH
            for x, y in stubs:
                self.rect("li", db.Box(x - 85, y, x + 85, bottom + RAIL_WIDTH))
                self.rect("mcon", db.Box(x - 85, bottom + 65, x + 85, bottom + 235))
            xs = sorted(x for x, _ in stubs)
            rails = [(xs[0] - 500, xs[-1] + 500)]
            if net in split:
                middle = (xs[0] + xs[-1]) // 2
                rails = [(xs[0] - 500, middle - 100), (middle + 100, xs[-1] + 500)]
            for left, right in rails:
                self.rect("met1", db.Box(left, bottom, right, bottom + RAIL_WIDTH))
                self.labels.insert(db.Text(net, left + 100, bottom + RAIL_WIDTH // 2))
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        for layer, shapes in self.shapes.items():
            top.shapes(layout.layer(*LAYERS[layer])).insert(shapes)
        top.shapes(layout.layer(*LABEL)).insert(self.labels)
        path = Path(folder) / f"{name}.gds"
        layout.write(str(path))
        return path


def abba(shift=(0, 0), order="ABBA"):
    """D ABBA D at a 3 um pitch, with the B units moved by SHIFT."""
    row = Row()
    row.unit(None, -3000)
    for index, device in enumerate(order):
        dx, dy = shift if device == "B" else (0, 0)
        row.unit(f"D{device},G{device},S", index * 3000 + dx, dy)
    row.unit(None, 3000 * len(order))
    return row


def table(folder, rows):
    path = Path(folder) / "matched.tsv"
    path.write_text(HEADER + "".join("\t".join(row) + "\n" for row in rows))
    return path


def run(folder, capsys, rows=((CELL, "input", "mos", PAIR),), table_path=None):
    path = table_path or table(folder, rows)
    code = centroid.main(["centroid.py", str(path), str(folder)])
    return code, capsys.readouterr().out


def test_abba_pair_passes(tmp_path, capsys):
    abba().write(tmp_path)
    code, out = run(tmp_path, capsys)
    assert code == 0
    assert out.splitlines() == [
        f"centroid: {CELL} input: pass, worst offset 0.0000 um in x, DB,GB,S against DA,GA,S",
        "centroid: PASS: 1 groups matched in 1 cells",
    ]


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("steps, code", [(1, 0), (2, 1)], ids=["one step", "two steps"])
def test_offset_of_grid_steps(tmp_path, capsys, axis, steps, code):
    shift = (steps * STEP, 0) if axis == "x" else (0, steps * STEP)
    abba(shift).write(tmp_path)
    result, out = run(tmp_path, capsys)
    verdict = "pass" if code == 0 else "FAIL"
    assert result == code
    assert f"{verdict}, worst offset {steps * 0.005:.4f} um in {axis}, DB,GB,S against DA,GA,S" in out


def test_offset_between_one_and_two_steps_fails(tmp_path, capsys):
    row = Row()
    for index, device in enumerate("ABBA"):
        row.unit(f"D{device},G{device},S", index * 3000 + (3 * STEP if index == 2 else 0))
    row.write(tmp_path)
    code, out = run(tmp_path, capsys)
    assert code == 1
    assert "FAIL, worst offset 0.0075 um in x, DB,GB,S against DA,GA,S" in out


def test_swapped_unit_fails(tmp_path, capsys):
    abba(order="ABAB").write(tmp_path)
    code, out = run(tmp_path, capsys)
    assert code == 1
    assert f"{CELL} input: FAIL, worst offset 3.0000 um in x" in out
    assert "centroid: FAIL: 1 of 1 groups not proved matched" in out


@pytest.mark.parametrize("gates", [2, 3])
def test_series_chains_count_once(tmp_path, capsys, gates):
    row = Row()
    for index, device in enumerate("ABBA"):
        row.unit(f"D{device},G{device},S", index * 4000, gates=gates)
    row.write(tmp_path)
    code, out = run(tmp_path, capsys)
    assert code == 0, out


def test_rotated_unit_counts_by_its_gate(tmp_path, capsys):
    # A turned unit's gate lies off its box centre, placed so that the gates match and the boxes do not.
    row = Row()
    boxes = {"A": [row.unit("DA,GA,S", 0)], "B": [row.unit("DB,GB,S", 3000), row.unit("DB,GB,S", 6000)]}
    boxes["A"].append(row.unit("DA,GA,S", 10350, -350, rotated=True))
    row.write(tmp_path)
    middle = {device: (sum(box.center().x for box in found) / 2, sum(box.center().y for box in found) / 2)
              for device, found in boxes.items()}
    assert abs(middle["A"][0] - middle["B"][0]) > 20 * STEP and abs(middle["A"][1] - middle["B"][1]) > 20 * STEP
    code, out = run(tmp_path, capsys)
    assert code == 0, out


@pytest.mark.parametrize("devices", ["DA,GA,S DB,GB,S DC,GC,S", "DA,GA,S DC,GC,S DB,GB,S"])
def test_worst_offset_does_not_depend_on_the_order(tmp_path, capsys, devices):
    row = Row()
    shifts = {"A": (0, 0), "B": (2 * STEP, 0), "C": (0, 3 * STEP)}
    for index, device in enumerate("ABCCBA"):
        dx, dy = shifts[device]
        row.unit(f"D{device},G{device},S", index * 3000 + dx, dy)
    row.write(tmp_path)
    code, out = run(tmp_path, capsys, [(CELL, "input", "mos", devices)])
    assert code == 1
    assert f"{CELL} input: FAIL, worst offset 0.0150 um in y, DC,GC,S against DA,GA,S" in out


def test_missing_layout_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys)
    assert code == 1
    assert f"centroid: {CELL}: {tmp_path / (CELL + '.gds')} does not exist" in out


def test_gds_without_the_named_cell_fails(tmp_path, capsys):
    abba().write(tmp_path, "other").rename(tmp_path / f"{CELL}.gds")
    code, out = run(tmp_path, capsys)
    assert code == 1
    assert f"has no cell {CELL}" in out


def test_device_not_in_the_layout_fails(tmp_path, capsys):
    abba().write(tmp_path)
    code, out = run(tmp_path, capsys, [(CELL, "input", "mos", "DA,GA,S DC,GB,S")])
    assert code == 1
    assert f"centroid: {CELL} input: FAIL, device DC,GB,S is not found" in out


def test_device_on_two_nets_of_one_name_fails(tmp_path, capsys):
    abba().write(tmp_path, split=("S",))
    code, out = run(tmp_path, capsys)
    assert code == 1
    assert "device DA,GA,S is found 2 times, on nets that are not joined" in out


# Units of the PNP, resistor and MiM leaves in nm, on the layers that Magic writes for them.
SHEET_LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_resistor": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44),
    "pnp_marker": (82, 44), "nsdm": (93, 44), "psdm": (94, 20), "urpm": (79, 20), "npc": (95, 20),
}
TEXT_LAYERS = {"met1": (68, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PNP_PITCH, RESISTOR_PITCH, CAPACITOR_PITCH = 6160, 2650, 11480
# The resistor's top and bottom heads, each as the y spans of its poly, its licon slots and its li and metal1 pad
HEADS = (((12145, 14225), (12145, 14145), (12065, 14225)), ((950, 3030), (1030, 3030), (950, 3110)))
# Stubs of units stacked in one column step right by this much per row, so that they never overlap.
SLOT = 300


class Sheet:
    """PNP, resistor and MiM units, each terminal taken by a metal2 stub up to a labelled metal1 rail of its net."""

    def __init__(self):
        self.shapes = {layer: db.Region() for layer in SHEET_LAYERS}
        self.ties = {}
        self.texts = []

    def rect(self, layer, left, bottom, right, top, x=0, y=0):
        self.shapes[layer].insert(db.Box(x + left, y + bottom, x + right, y + top))

    def ring(self, layer, outer_left, outer_right, width, x=0, y=0):
        outer = db.Region(db.Box(x + outer_left, y + outer_left, x + outer_right, y + outer_right))
        inner = db.Region(db.Box(x + outer_left + width, y + outer_left + width,
                                 x + outer_right - width, y + outer_right - width))
        self.shapes[layer].insert(outer - inner)

    def cut(self, layer, x, y, half=85):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def tie(self, net, x, y, via="via1"):
        """Take the pad under (x, y) to the rail of NET, through VIA1 from metal1 or VIA2 from metal3."""
        if net is not None:
            self.cut(via, x, y, 75)
            self.ties.setdefault(net, []).append((x, y))

    def pnp(self, emitter, base, x, y, slot=0, collector=None, well=(640, 5520)):
        """The PNP leaf at (x, y). WELL gives the n-well's edges, so that it can be grown over the collector."""
        self.rect("pnp_marker", 0, 0, PNP_PITCH, PNP_PITCH, x, y)
        if well:
            self.rect("nwell", well[0], well[0], well[1], well[1], x, y)
        self.rect("diff", 1380, 1380, 4780, 4780, x, y)
        self.rect("psdm", 1255, 1255, 4905, 4905, x, y)
        self.ring("tap", 820, 5340, 290, x, y)
        self.ring("nsdm", 695, 5465, 540, x, y)
        self.ring("tap", 0, PNP_PITCH, 370, x, y)
        self.ring("psdm", -125, PNP_PITCH + 125, 620, x, y)
        for layer in ("li", "met1"):
            self.rect(layer, 1400, 1400, 4760, 4760, x, y)
            self.ring(layer, 820, 5340, 290, x, y)
            self.ring(layer, 0, PNP_PITCH, 370, x, y)
        for cut_y in (3080, 965, 185):
            self.cut("licon", x + 3080, y + cut_y)
            self.cut("mcon", x + 3080, y + cut_y)
        self.tie(emitter, x + 1600 + slot * SLOT, y + 3080)
        self.tie(base, x + 3700 + slot * SLOT, y + 965)
        self.tie(collector, x + 4700 + slot * SLOT, y + 185)

    def resistor(self, top, bottom, x, y=0, ends=(True, True)):
        """The resistor leaf at (x, y), R1 on the top head and R2 on the bottom one. ENDS draws each head's poly."""
        self.rect("poly", 620, 3030, 2030, 12145, x, y)
        self.rect("poly_resistor", 620, 3030, 2030, 12145, x, y)
        self.rect("urpm", 420, 750, 2230, 14425, x, y)
        self.rect("npc", 525, 855, 2125, 14320, x, y)
        for drawn, (poly, licon, pad) in zip(ends, HEADS):
            if drawn:
                self.rect("poly", 620, poly[0], 2030, poly[1], x, y)
            for left in (875, 1585):
                self.rect("licon", left, licon[0], left + 190, licon[1], x, y)
            for layer in ("li", "met1"):
                self.rect(layer, 620, pad[0], 2030, pad[1], x, y)
            self.cut("mcon", x + 1325, y + sum(pad) // 2)
        for layer in ("tap", "li", "met1"):
            self.rect(layer, 0, 180, RESISTOR_PITCH, 470, x, y)
        self.rect("psdm", -125, 55, RESISTOR_PITCH + 125, 595, x, y)
        self.cut("licon", x + 1325, y + 325)
        self.tie(top, x + 900, y + 13145)
        self.tie(bottom, x + 1700, y + 2030)

    def capacitor(self, top, bottom, x, y, slot=0, on_metal3=True):
        """The MiM leaf at (x, y), its top plate led out on a metal4 tab through a via3 off the capm."""
        if on_metal3:
            self.rect("met3", 600, 600, 10880, 10880, x, y)
        self.rect("capm", 740, 740, 10740, 10740, x, y)
        self.rect("met4", 740, 740, 10740, 10740, x, y)
        for via_x in (3000, 8000):
            for via_y in (3000, 8000):
                self.rect("via3", via_x, via_y, via_x + 200, via_y + 200, x, y)
        tab = 1700 + slot * SLOT
        self.rect("met4", tab - 200, 200, tab + 200, 740, x, y)
        self.rect("via3", tab - 100, 250, tab + 100, 450, x, y)
        self.rect("met3", tab - 200, 200, tab + 200, 500, x, y)
        self.tie(top, x + tab, y + 350, "via2")
        self.tie(bottom, x + 6000 + slot * SLOT, y + 5740, "via2")

    def label(self, layer, text, x, y):
        self.texts.append((TEXT_LAYERS[layer], db.Text(text, x, y)))

    def write(self, folder, quiet=(), base=None):
        """Write FOLDER/CELL.gds, into the cell of BASE if given. Nets in QUIET get rails without labels."""
        rails_y = max(region.bbox().top for region in self.shapes.values() if not region.is_empty()) + 1000
        for index, (net, ties) in enumerate(self.ties.items()):
            bottom = rails_y + index * RAIL_PITCH
            for x, y in ties:
                self.rect("met2", x - 100, y - 100, x + 100, bottom + RAIL_WIDTH)
                self.cut("via1", x, bottom + RAIL_WIDTH // 2, 75)
            xs = sorted(x for x, _ in ties)
            self.rect("met1", xs[0] - 500, bottom, xs[-1] + 500, bottom + RAIL_WIDTH)
            if net not in quiet:
                self.label("met1", net, xs[0] - 400, bottom + RAIL_WIDTH // 2)
        layout = db.Layout()
        if base:
            layout.read(str(base))
        else:
            layout.dbu = 0.001
            layout.create_cell(CELL)
        top = layout.cell(CELL)
        for layer, shapes in self.shapes.items():
            top.shapes(layout.layer(*SHEET_LAYERS[layer])).insert(shapes)
        for layer, text in self.texts:
            top.shapes(layout.layer(*layer)).insert(text)
        path = Path(folder) / f"{CELL}.gds"
        layout.write(str(path))
        return path


def devices_of(folder, kind):
    """The devices of KIND that the check finds in FOLDER/CELL.gds, by the labels of their nets."""
    flat, _ = centroid.read_flat(Path(folder) / f"{CELL}.gds", CELL)
    units, labels = centroid.extract(flat)
    found = []
    for device in centroid.combine(units, labels):
        if device.kind == kind:
            names = [",".join(sorted(labels.get(net, ()))) for net in device.nets]
            found.append((tuple(sorted(names) if kind == "res" else names), device.moments[0]))
    return sorted(found)


# PNP: one unit at the centre of a 3x3 array and eight around it
PNP_GROUP = "E1,B E8,B"


def pnp_array(centre=(1, 1), shift=(0, 0), collector=False, well=(640, 5520)):
    sheet = Sheet()
    for row in range(3):
        for column in range(3):
            one = (column, row) == centre
            dx, dy = shift if one else (0, 0)
            sheet.pnp("E1" if one else "E8", "B", column * PNP_PITCH + dx, row * PNP_PITCH + dy, slot=row,
                      collector="C" if collector and (column, row) == (0, 0) else None, well=well)
    return sheet


def test_pnp_centre_and_eight_pass(tmp_path, capsys):
    pnp_array().write(tmp_path)
    code, out = run(tmp_path, capsys, [(CELL, "core", "pnp", PNP_GROUP)])
    assert code == 0
    assert out.splitlines() == [
        f"centroid: {CELL} core: pass, worst offset 0.0000 um in x, E8,B against E1,B",
        "centroid: PASS: 1 groups matched in 1 cells",
    ]


def test_pnp_eight_units_merge_in_parallel(tmp_path):
    pnp_array().write(tmp_path)
    emitter_area = 2 * 3400 * 3400
    assert devices_of(tmp_path, "pnp") == [(("E1", "B"), emitter_area), (("E8", "B"), 8 * emitter_area)]


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("steps, code", [(1, 0), (2, 1)], ids=["one step", "two steps"])
def test_pnp_offset_of_grid_steps(tmp_path, capsys, axis, steps, code):
    shift = (steps * STEP, 0) if axis == "x" else (0, steps * STEP)
    pnp_array(shift=shift).write(tmp_path)
    result, out = run(tmp_path, capsys, [(CELL, "core", "pnp", PNP_GROUP)])
    verdict = "pass" if code == 0 else "FAIL"
    assert result == code
    assert f"{verdict}, worst offset {steps * 0.005:.4f} um in {axis}, E8,B against E1,B" in out


def test_pnp_unit_in_a_corner_fails(tmp_path, capsys):
    pnp_array(centre=(0, 0)).write(tmp_path)
    code, out = run(tmp_path, capsys, [(CELL, "core", "pnp", PNP_GROUP)])
    assert code == 1
    assert f"{CELL} core: FAIL, worst offset 6.9300 um in x, E8,B against E1,B" in out


@pytest.mark.parametrize("devices", ["EA,B EB,B EC,B", "EA,B EC,B EB,B"])
def test_pnp_worst_offset_does_not_depend_on_the_order(tmp_path, capsys, devices):
    sheet = Sheet()
    shifts = {"A": (0, 0), "B": (2 * STEP, 0), "C": (0, 3 * STEP)}
    for index, device in enumerate("ABCCBA"):
        dx, dy = shifts[device]
        sheet.pnp(f"E{device}", "B", index * PNP_PITCH + dx, dy)
    sheet.write(tmp_path)
    code, out = run(tmp_path, capsys, [(CELL, "core", "pnp", devices)])
    assert code == 1
    assert f"{CELL} core: FAIL, worst offset 0.0150 um in y, EC,B against EA,B" in out


def test_pnp_device_not_in_the_layout_fails(tmp_path, capsys):
    pnp_array().write(tmp_path)
    code, out = run(tmp_path, capsys, [(CELL, "core", "pnp", "E1,B E9,B")])
    assert code == 1
    assert f"centroid: {CELL} core: FAIL, device E9,B is not found" in out


@pytest.mark.parametrize("base, code", [("B", 0), ("C", 1)])
def test_pnp_collector_over_the_well_stays_off_the_base(tmp_path, capsys, base, code):
    # The well is grown under the collector's p-tap, which must not join the base.
    pnp_array(collector=True, well=(200, 5960)).write(tmp_path)
    result, out = run(tmp_path, capsys, [(CELL, "core", "pnp", f"E1,{base} E8,{base}")])
    assert result == code, out
    if code:
        assert f"device E1,{base} is not found" in out


def test_pnp_emitter_outside_a_well_fails(tmp_path, capsys):
    sheet = Sheet()
    sheet.pnp("E1", "B", 0, 0)
    sheet.pnp("E2", "B", PNP_PITCH, 0, well=None)
    sheet.write(tmp_path)
    code, out = run(tmp_path, capsys, [(CELL, "core", "pnp", "E1,B E2,B")])
    assert code == 1
    assert f"centroid: {CELL}: extraction: PNP emitter does not lie in n-well at (7.540, 1.380) um" in out


# Resistors: units in a row with shorted dummies at both ends
def resistor_row(spelled, shift=(0, 0), moved="B"):
    """A row of resistor units, each written TOP,BOTTOM, the units whose name holds MOVED shifted by SHIFT."""
    sheet = Sheet()
    units = ["VSS,VSS"] + spelled + ["VSS,VSS"]
    for index, unit in enumerate(units):
        dx, dy = shift if moved in unit else (0, 0)
        sheet.resistor(*unit.split(","), index * RESISTOR_PITCH + dx, dy)
    return sheet


SERIES = ["A1,MA", "B1,MB", "MB,B2", "MA,A2"]


def test_resistor_series_chains_pass(tmp_path, capsys):
    resistor_row(SERIES).write(tmp_path, quiet=("MA", "MB"))
    code, out = run(tmp_path, capsys, [(CELL, "ptat", "res", "A1,A2 B2,B1")])
    assert code == 0
    assert out.splitlines() == [
        f"centroid: {CELL} ptat: pass, worst offset 0.0000 um in x, B2,B1 against A1,A2",
        "centroid: PASS: 1 groups matched in 1 cells",
    ]


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("steps, code", [(1, 0), (2, 1)], ids=["one step", "two steps"])
def test_resistor_offset_of_grid_steps(tmp_path, capsys, axis, steps, code):
    shift = (steps * STEP, 0) if axis == "x" else (0, steps * STEP)
    resistor_row(SERIES, shift).write(tmp_path, quiet=("MA", "MB"))
    result, out = run(tmp_path, capsys, [(CELL, "ptat", "res", "A1,A2 B1,B2")])
    verdict = "pass" if code == 0 else "FAIL"
    assert result == code
    assert f"{verdict}, worst offset {steps * 0.005:.4f} um in {axis}, B1,B2 against A1,A2" in out


def test_resistor_swapped_unit_fails(tmp_path, capsys):
    resistor_row(["A1,MA", "B1,MB", "MA,A2", "MB,B2"]).write(tmp_path, quiet=("MA", "MB"))
    code, out = run(tmp_path, capsys, [(CELL, "ptat", "res", "A1,A2 B1,B2")])
    assert code == 1
    assert f"{CELL} ptat: FAIL, worst offset 2.6500 um in x, B1,B2 against A1,A2" in out


def test_resistor_labelled_junction_stops_the_series_merge(tmp_path, capsys):
    resistor_row(SERIES).write(tmp_path, quiet=("MB",))
    code, out = run(tmp_path, capsys, [(CELL, "ptat", "res", "A1,A2 B1,B2")])
    assert code == 1
    assert f"{CELL} ptat: FAIL, device A1,A2 is not found" in out


def test_resistor_parallel_units_merge(tmp_path, capsys):
    resistor_row(["A1,A2", "B1,B2", "B2,B1", "A2,A1"]).write(tmp_path)
    body = 2 * 1410 * 9115
    assert devices_of(tmp_path, "res") == [(("A1", "A2"), 2 * body), (("B1", "B2"), 2 * body),
                                           (("VSS", "VSS"), 2 * body)]
    code, out = run(tmp_path, capsys, [(CELL, "ptat", "res", "A1,A2 B1,B2")])
    assert code == 0, out


def test_resistor_body_keeps_its_ends_apart(tmp_path, capsys):
    # Two resistors from one node would fall into one device if a body joined its two ends.
    resistor_row(["A,C", "B,C", "C,B", "C,A"]).write(tmp_path)
    code, out = run(tmp_path, capsys, [(CELL, "divider", "res", "A,C B,C")])
    assert code == 0, out


@pytest.mark.parametrize("devices", ["A1,A2 B1,B2 C1,C2", "A1,A2 C1,C2 B1,B2"])
def test_resistor_worst_offset_does_not_depend_on_the_order(tmp_path, capsys, devices):
    sheet = Sheet()
    shifts = {"A": (0, 0), "B": (2 * STEP, 0), "C": (0, 3 * STEP)}
    for index, device in enumerate("ABCCBA"):
        dx, dy = shifts[device]
        sheet.resistor(f"{device}1", f"{device}2", index * RESISTOR_PITCH + dx, dy)
    sheet.write(tmp_path)
    code, out = run(tmp_path, capsys, [(CELL, "ptat", "res", devices)])
    assert code == 1
    assert f"{CELL} ptat: FAIL, worst offset 0.0150 um in y, C1,C2 against A1,A2" in out


def test_resistor_device_not_in_the_layout_fails(tmp_path, capsys):
    resistor_row(SERIES).write(tmp_path, quiet=("MA", "MB"))
    code, out = run(tmp_path, capsys, [(CELL, "ptat", "res", "A1,A2 B1,A2")])
    assert code == 1
    assert f"centroid: {CELL} ptat: FAIL, device B1,A2 is not found" in out


def test_resistor_body_with_one_end_fails(tmp_path, capsys):
    sheet = Sheet()
    sheet.resistor("A1", "A2", 0)
    sheet.resistor("B1", "B2", RESISTOR_PITCH, ends=(True, False))
    sheet.write(tmp_path)
    code, out = run(tmp_path, capsys, [(CELL, "ptat", "res", "A1,A2 B1,B2")])
    assert code == 1
    assert f"extraction: resistor body touches 1 poly ends, expected 2 at (3.270, 3.030) um" in out


def test_mos_beside_resistors_and_pnp_keeps_its_line(tmp_path, capsys):
    base = abba().write(tmp_path)
    sheet = Sheet()
    for index, device in enumerate("ABBA"):
        sheet.resistor(f"{device}1", f"{device}2", 20000 + index * RESISTOR_PITCH)
        sheet.pnp(f"E{device}", "BASE", 20000 + index * PNP_PITCH, 20000)
    sheet.write(tmp_path, base=base)
    rows = [(CELL, "input", "mos", PAIR), (CELL, "ptat", "res", "A1,A2 B1,B2"),
            (CELL, "core", "pnp", "EA,BASE EB,BASE")]
    code, out = run(tmp_path, capsys, rows)
    assert code == 0, out
    assert out.splitlines()[0] == f"centroid: {CELL} input: pass, worst offset 0.0000 um in x, DB,GB,S against DA,GA,S"


# MiM: two capacitors cross-coupled in a 2x2 array
MIM_GROUP = "TA,BA TB,BB"


def cross_coupled(bottoms=("BA", "BB"), shift=(0, 0), pattern=("AB", "BA")):
    sheet = Sheet()
    for row, line in enumerate(pattern):
        for column, device in enumerate(line):
            dx, dy = shift if device == "B" else (0, 0)
            bottom = bottoms[device == "B"]
            sheet.capacitor(f"T{device}", bottom, column * CAPACITOR_PITCH + dx, row * CAPACITOR_PITCH + dy, slot=row)
    return sheet


def test_mim_cross_coupled_pass(tmp_path, capsys):
    cross_coupled().write(tmp_path)
    code, out = run(tmp_path, capsys, [(CELL, "filter", "mim", MIM_GROUP)])
    assert code == 0
    assert out.splitlines() == [
        f"centroid: {CELL} filter: pass, worst offset 0.0000 um in x, TB,BB against TA,BA",
        "centroid: PASS: 1 groups matched in 1 cells",
    ]


def test_mim_parallel_units_merge(tmp_path):
    cross_coupled().write(tmp_path)
    plate = 2 * 10000 * 10000
    assert devices_of(tmp_path, "mim") == [(("TA", "BA"), 2 * plate), (("TB", "BB"), 2 * plate)]


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("steps, code", [(1, 0), (2, 1)], ids=["one step", "two steps"])
def test_mim_offset_of_grid_steps(tmp_path, capsys, axis, steps, code):
    shift = (steps * STEP, 0) if axis == "x" else (0, steps * STEP)
    cross_coupled(shift=shift).write(tmp_path)
    result, out = run(tmp_path, capsys, [(CELL, "filter", "mim", MIM_GROUP)])
    verdict = "pass" if code == 0 else "FAIL"
    assert result == code
    assert f"{verdict}, worst offset {steps * 0.005:.4f} um in {axis}, TB,BB against TA,BA" in out


def test_mim_swapped_units_fail(tmp_path, capsys):
    cross_coupled(pattern=("AA", "BB")).write(tmp_path)
    code, out = run(tmp_path, capsys, [(CELL, "filter", "mim", MIM_GROUP)])
    assert code == 1
    assert f"{CELL} filter: FAIL, worst offset 11.4800 um in y, TB,BB against TA,BA" in out


def test_mim_top_plate_via_stays_off_metal3(tmp_path, capsys):
    # With one bottom plate for both, the two capacitors would fall into one device if a via3 on capm reached metal3.
    cross_coupled(bottoms=("B", "B")).write(tmp_path)
    code, out = run(tmp_path, capsys, [(CELL, "filter", "mim", "TA,B TB,B")])
    assert code == 0, out


def test_mim_labels_on_the_plates_name_the_nets(tmp_path, capsys):
    sheet = cross_coupled()
    for device, x in (("A", 0), ("B", CAPACITOR_PITCH)):
        sheet.label("met4", f"T{device}", x + 5740, 5740)
        sheet.label("met3", f"B{device}", x + 5740, 5740)
    sheet.write(tmp_path, quiet=("TA", "TB", "BA", "BB"))
    code, out = run(tmp_path, capsys, [(CELL, "filter", "mim", MIM_GROUP)])
    assert code == 0, out


@pytest.mark.parametrize("devices", ["TA,BA TB,BB TC,BC", "TA,BA TC,BC TB,BB"])
def test_mim_worst_offset_does_not_depend_on_the_order(tmp_path, capsys, devices):
    sheet = Sheet()
    shifts = {"A": (0, 0), "B": (2 * STEP, 0), "C": (0, 3 * STEP)}
    for index, device in enumerate("ABCCBA"):
        dx, dy = shifts[device]
        sheet.capacitor(f"T{device}", f"B{device}", index * CAPACITOR_PITCH + dx, dy)
    sheet.write(tmp_path)
    code, out = run(tmp_path, capsys, [(CELL, "filter", "mim", devices)])
    assert code == 1
    assert f"{CELL} filter: FAIL, worst offset 0.0150 um in y, TC,BC against TA,BA" in out


@pytest.mark.parametrize("devices, missing", [("TA,BA TC,BB", "TC,BB"), ("BA,TA TB,BB", "BA,TA")],
                         ids=["unknown plate", "plates swapped"])
def test_mim_device_not_in_the_layout_fails(tmp_path, capsys, devices, missing):
    cross_coupled().write(tmp_path)
    code, out = run(tmp_path, capsys, [(CELL, "filter", "mim", devices)])
    assert code == 1
    assert f"centroid: {CELL} filter: FAIL, device {missing} is not found" in out


@pytest.mark.parametrize("missing, code", [(None, 0), ((1, 1), 1), ((0, 1), 1)],
                         ids=["every via4", "no via4 on one A unit", "no via4 on one B unit"])
def test_mim_top_plates_joined_on_metal5(tmp_path, capsys, missing, code):
    # As cap_array joins them: a via4 beside each top plate's centre, under a metal5 track over its column,
    # A's tracks joined above the array and B's below, and the top plates labelled on metal5 only.
    sheet = Sheet()
    tracks = {"A": 3000, "B": 8000}
    for row, line in enumerate(("AB", "BA")):
        for column, device in enumerate(line):
            x, y = column * CAPACITOR_PITCH, row * CAPACITOR_PITCH
            sheet.capacitor(None, f"B{device}", x, y, slot=row)
            track = x + tracks[device]
            if (column, row) != missing:
                sheet.rect("via4", track - 400, y + 5000, track + 400, y + 5800)
            if device == "A":
                sheet.rect("met5", track - 800, y + 4800, track + 800, 2 * CAPACITOR_PITCH + 2600)
            else:
                sheet.rect("met5", track - 800, -2600, track + 800, y + 6000)
    sheet.rect("met5", 0, 2 * CAPACITOR_PITCH + 1000, 2 * CAPACITOR_PITCH, 2 * CAPACITOR_PITCH + 2600)
    sheet.rect("met5", 0, -2600, 2 * CAPACITOR_PITCH, -1000)
    sheet.label("met5", "TA", 1000, 2 * CAPACITOR_PITCH + 1800)
    sheet.label("met5", "TB", 1000, -1800)
    sheet.write(tmp_path)
    result, out = run(tmp_path, capsys, [(CELL, "filter", "mim", MIM_GROUP)])
    assert result == code, out
    says = "pass, worst offset 0.0000 um" if code == 0 else "FAIL, worst offset 5.7400 um"
    assert f"{CELL} filter: {says}" in out


def test_mim_plate_off_metal3_fails(tmp_path, capsys):
    sheet = Sheet()
    sheet.capacitor("TA", "BA", 0, 0)
    sheet.capacitor("TB", "BB", CAPACITOR_PITCH, 0, on_metal3=False)
    sheet.write(tmp_path)
    code, out = run(tmp_path, capsys, [(CELL, "filter", "mim", MIM_GROUP)])
    assert code == 1
    assert f"centroid: {CELL}: extraction: capm does not lie on metal3 at (12.220, 0.740) um" in out


TABLES = {
    "three fields": (HEADER + f"{CELL}\tinput\t{PAIR}\n", "line 2: expected 4 tab-separated fields, got 3"),
    "two terminals": (HEADER + f"{CELL}\tinput\tmos\tDA,GA DB,GB,S\n", "device 'DA,GA' is not written as D,G,S"),
    "empty terminal": (HEADER + f"{CELL}\tinput\tmos\tDA,,S DB,GB,S\n", "device 'DA,,S' is not written as D,G,S"),
    "one device": (HEADER + f"{CELL}\tinput\tmos\tDA,GA,S\n", "a group needs two or more devices"),
    "PNP with three terminals": (HEADER + f"{CELL}\tcore\tpnp\tE1,B,C E8,B\n", "device 'E1,B,C' is not written as E,B"),
    "resistor with one end": (HEADER + f"{CELL}\tptat\tres\tA1,A2 B1\n", "device 'B1' is not written as R1,R2"),
    "MiM with one plate": (HEADER + f"{CELL}\tfilter\tmim\tTA TB,BB\n", "device 'TA' is not written as TOP,BOTTOM"),
    "resistor named twice": (HEADER + f"{CELL}\tptat\tres\tA1,A2 A2,A1\n", "device 'A2,A1' is named twice"),
    "kind not implemented": (HEADER + f"{CELL}\tinput\tdiode\t{PAIR}\n", "kind 'diode' is not implemented"),
    "no header": (f"{CELL}\tinput\tmos\t{PAIR}\n", "line 1: expected the header"),
    "empty file": ("", "no header line"),
    "header alone": (HEADER, "no groups after the header"),
}


@pytest.mark.parametrize("text, says", TABLES.values(), ids=TABLES.keys())
def test_unreadable_table_fails(tmp_path, capsys, text, says):
    abba().write(tmp_path)
    path = tmp_path / "matched.tsv"
    path.write_text(text)
    code, out = run(tmp_path, capsys, table_path=path)
    assert code == 1
    assert out.startswith("centroid: FAIL: ") and says in out
