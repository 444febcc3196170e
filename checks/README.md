# Our own layout checks

Sign-off runs DRC, LVS and extraction. The checks here prove what those cannot see. Each reads the layout as built, fails on any input it cannot read, and prints one summary line when it passes.

| Check | Run by | Proves |
|---|---|---|
| `leafpins.py` | `tests/test_leafpins.py` | the pin table in `leaf/README.md` agrees with the labels and boxes of the leaf `.mag` files |
| `ring.py` | `make rings` | every ring that `tests/cases/rings.tsv` declares is closed in the built GDS |
| `centroid.py` | `make centroid` | every matched group that `tests/cases/matched.tsv` declares has its devices' gate centroids within one grid step of each other in the built GDS |

`inputs.py` reads the tables and the GDS files for the ring and centroid checks, and fails on any that it cannot read.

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

### Limits of the ring check

The check does not look at contacts, so a closed li with a single contact to the tap passes. The li and the n-well need only overlap the tap loop somewhere, not run along it all round. A ring that is drawn but not declared is not checked.

## Matched centroids

A matched group is common-centroid when the gates of each of its devices balance about one point. `python checks/centroid.py tests/cases/matched.tsv build/gds` reads the table, opens `build/gds/CELL.gds` for each cell, flattens it with KLayout and extracts it flat with KLayout's MOS device extractor. It finds each declared device by the labels on its nets and compares the centroid of its gates with that of the group's first device. Every device must lie within one grid step (0.005 µm) of the first in x and in y. The offsets are exact fractions of the database unit, so an offset of exactly one grid step passes and one of two fails.

We take the geometry from the layout and not from Magic's `.ext`, because `.ext` gives each gate a reference box that does not turn with the device (design review, finding R10).

### The table

The table has a header line `cell group kind devices`, tab-separated, and one row per group. The devices field holds two or more devices separated by spaces. Each device is written as the labels of its terminals, joined by commas in the order that its kind gives. Lines that are blank or begin with `#` are skipped.

| Kind | Device written as | Example |
|---|---|---|
| `mos` | `D,G,S`, with source and drain taken as an unordered pair | `DA,GA,S` |

The PNP emitter, the resistor body and the MiM top plate will come as kinds of their own. Until then any other kind is an error.

### Devices from the layout

A gate is poly (66/20) over diffusion (65/20), and the diffusion outside the gates is source and drain. The nets follow the sky130 stack from diffusion, tap (65/44) and poly through licon, li, mcon, metal1 and the vias up to metal4. Tap is not joined to diffusion except through licon and li.

Nets take their names from the text labels of the top cell alone, because every leaf carries labels of its own. Magic writes the text of a metal1 label on 68/5 and the pin box on 68/16 without text, as the GDS of the ring instances shows. The check reads the text datatypes that Magic's sky130A style gives each conductor.

| Conductor | Label text |
|---|---|
| diffusion | 65/6 |
| tap | 65/5, and 65/44 for a port |
| poly | 66/5 |
| li, metal1 to metal4 | 67/5, 68/5 to 71/5 |

Each extracted gate is one unit. Two units under one gate net are merged in series through a net that touches exactly their two source or drain terminals, no gate and no label. This repeats, so a chain of N units counts once. Parallel units or chains with the same gate net and the same pair of end nets then form one device. The centroid of a device is the area-weighted mean of its gates' centroids, taken from the gate polygons themselves, so a unit turned by 90° counts where its gate is.

### Results

The check prints one line per group, then a summary line, and exits 1 if any group fails.

| Line | Meaning |
|---|---|
| `CELL GROUP: pass, worst offset X um in x, DEVICE against FIRST` | every device lies within one grid step of the first |
| `CELL GROUP: FAIL, worst offset X um in y, DEVICE against FIRST` | at least one device lies further off |
| `CELL GROUP: FAIL, REASON` | the group could not be judged, for example a device that is not found |
| `CELL: REASON` | the cell could not be read or extracted, and its groups fail |
| `PASS: N groups matched in M cells` | every group passes |
| `FAIL: K of N groups not proved matched` | at least one group fails or could not be judged |

The worst offset is the larger of the x and y offsets over all devices, measured against the first device, with its axis and the device that gave it. It is rounded up to 0.1 nm, so a failing offset never prints as one grid step. Equal offsets are settled by device name, so the order of the devices after the first does not change the line.

Every input that cannot be read fails the check. These are a missing or unreadable table, a table without header or without groups, a row with the wrong number of fields, a device not written as its kind asks, a group of fewer than two devices or one that names a device twice, a kind that is not implemented, a missing or unreadable GDS, a GDS without the cell, a database unit that does not divide the grid, and any warning of the extraction. A device that is not found fails its group, and so does a device found more than once, which happens when its labels sit on nets that are not joined. KLayout drops a gate that does not touch two diffusion regions with a warning only, and we treat that warning as an error.

`tests/test_centroid.py` builds its layouts in memory from units of diffusion, poly, licon and li, with each terminal taken up on li to a labelled metal1 rail of its net. It covers a D ABBA D pair, offsets of one and two grid steps in x and in y and of one and a half in x, a swapped unit (ABAB), series chains of two and three units, a unit turned by 90° whose gate lies off its box centre, the worst offset of three devices in both orders, a missing layout, a missing cell, a device not found, a device on two nets of one name, and every kind of unreadable table.

### Limits of the centroid check

A series merge needs both units under one gate net, so a cascode stack is not merged and cannot be named as one device. A node shared by units in parallel on both sides touches more than two terminals and is not merged either. Each device is compared with the first only, so two devices one grid step off on opposite sides pass although they lie two steps apart. The check looks at gates alone, not at diffusion, contacts or wiring, and it does not compare W, L or device type. A label on a pin datatype, or one that lies on no shape of its conductor, names no net. A group that is drawn but not declared is not checked.
