# Our own layout checks

Sign-off runs DRC, LVS and extraction. The checks here prove what those cannot see. Each reads the layout as built, fails on any input it cannot read, and prints one summary line when it passes.

| Check | Run by | Proves |
|---|---|---|
| `leafpins.py` | `tests/test_leafpins.py` | the pin table in `leaf/README.md` agrees with the labels and boxes of the leaf `.mag` files |
| `ring.py` | `make rings` | every ring that `tests/cases/rings.tsv` declares is closed in the built GDS |

## Ring closure

Extraction still finds a well tied somewhere else when its ring is open or gone, so this check is the only one that sees a missing ring. `python checks/ring.py tests/cases/rings.tsv build/gds` reads the table, opens `build/gds/CELL.gds` for each cell, flattens it with KLayout and judges each ring on its own.

The table has a header line `cell kind x1 y1 x2 y2`, tab-separated, and one row per ring with the box in µm that the ring must enclose. It is written apart from the layout scripts, so that deleting a ring from a script leaves its row behind.

A layer holds the box when one of its merged polygons, after the box is taken out, has a hole that covers the whole box. The layers are judged one at a time and never merged, because a gap in the tap under continuous li is DRC and LVS clean.

| Kind | Must hold the box |
|---|---|
| `ptap` | tap under psdm, and the li over that tap loop |
| `nwell` | tap under nsdm, the li over it, and the n-well under it |
| `dnwell` | as `nwell`, and the deep n-well covers the box with its edge inside the n-well band all round |

Taking the box out first lets content that touches the ring still count, such as an n-well filled up to its band or an li strap from a leaf to the rail. The tap loop itself must lie wholly outside the box, so a tap that runs into the box fails. The li is taken only where it overlaps the tap loop, so the li of an outer p-tap rail cannot stand in for a broken li over an n-tap.

The sign-off fault `ring_ptap_deleted` in `signoff/primitives.toml` deletes the ring from the script of `ring_ptap` in a copy of the project and leaves its row, and the check must fail there. `tests/test_ring.py` builds its layouts in memory and covers closed rings of each kind, 5 nm gaps in each layer on each side, a 0.5 µm tap gap under continuous li, a missing ring, a box corner left outside, a ring one grid step into the box, abutted rings on a shared rail, filled wells, and every kind of unreadable GDS and table.

## Limits

The check does not look at contacts, so a closed li with a single contact to the tap passes. The li and the n-well need only overlap the tap loop somewhere, not run along it all round. A ring that is drawn but not declared is not checked.
