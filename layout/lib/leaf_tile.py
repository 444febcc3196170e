"""Write the test tile of one leaf: abutted in x plain and mirrored, in y plain and rail to rail."""
import sys
from pathlib import Path

from layout_files import parse_mag


def placements(width, height):
    """Transforms (a b c d e f) of the nine leaves, numbered as the tile's schematic numbers them."""
    places = []
    for row in (0, 1):
        for col in (0, 1, 2):
            if col == 2:
                places.append((-1, 0, 3 * width, 0, 1, row * height))
            else:
                places.append((1, 0, col * width, 0, 1, row * height))
    for col in (0, 1, 2):
        places.append((1, 0, col * width, 0, -1, 0))
    return places


def apply(t, rect):
    a, b, c, d, e, f = t
    x1, y1 = a * rect[0] + b * rect[1] + c, d * rect[0] + e * rect[1] + f
    x2, y2 = a * rect[2] + b * rect[3] + c, d * rect[2] + e * rect[3] + f
    return min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)


def tile(leaf, leaf_text):
    box, _, labels = parse_mag(leaf_text)
    width, height = box[2], box[3]
    uses, metal, flabels = [], [], []
    places = placements(width, height)
    for number, t in enumerate(places, start=1):
        uses.append(f"use {leaf} u{number}\ntimestamp 0\ntransform {' '.join(map(str, t))}\n"
                    f"box {' '.join(map(str, box))}\n")
        for port in ("D", "G", "S"):
            rect = apply(t, labels[port][1])
            metal.append(f"rect {' '.join(map(str, rect))}\n")
            flabels.append((f"{port}{number}", rect))
    rail = apply(places[0], labels["B"][1])
    metal.append(f"rect {' '.join(map(str, rail))}\n")
    flabels.insert(0, ("B", rail))
    text = ["magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n", "<< metal1 >>\n", *metal, *uses, "<< labels >>\n"]
    for port_number, (name, rect) in enumerate(flabels, start=1):
        text.append(f"flabel metal1 s {' '.join(map(str, rect))} 0 FreeSans 80 0 0 0 {name}\n"
                    f"port {port_number} nsew signal bidirectional\n")
    outer = (0, -height, 3 * width, 2 * height)
    text.append(f"<< properties >>\nstring FIXED_BBOX {' '.join(map(str, outer))}\n<< end >>\n")
    return "".join(text)


def main(argv):
    if len(argv) != 3:
        print("usage: leaf_tile.py LEAF.mag OUT.mag", file=sys.stderr)
        return 2
    leaf = Path(argv[1])
    Path(argv[2]).write_text(tile(leaf.stem, leaf.read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
