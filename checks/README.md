# Our own layout checks

Sign-off runs DRC, LVS and extraction. The checks here prove what those cannot see. Each reads the layout as built, fails on any input it cannot read, and prints one summary line when it passes.

| Check | Run by | Proves |
|---|---|---|
| `leafpins.py` | `tests/test_leafpins.py` | the pin table in `leaf/README.md` agrees with the labels and boxes of the leaf `.mag` files, and each port label is exactly its metal shape |
| `overhang.py` | `make overhang` | measures how far each layer of a leaf's GDS reaches past the leaf's box, for the table in `leaf/README.md`; it judges nothing but fails on any input that it cannot read |
| `ring.py` | `make rings` | every ring that `tests/cases/rings.tsv` declares is closed in the built GDS |
| `centroid.py` | `make centroid` | every matched group that `tests/cases/matched.tsv` declares has its devices' unit centroids within one grid step of each other in the built GDS |
| `thick_oxide.py` | `make thick-oxide` | the diffusion and tap of every built leaf and test instance keep the kit's rules at the edge of the thick oxide (hvi), which Magic's DRC does not check on tap |

`inputs.py` reads the tables of the ring, centroid and overhang scripts and gives every check its command line: the usage, a FAIL for any input that it cannot read, and the PASS or FAIL line. `layout/lib/layout_files.py` reads the `.mag` and GDS files and holds the 5 nm grid and the GDS layer map, named as in the kit's KLayout layer table. The checks import it from the `PYTHONPATH` that the Makefile sets.

## Leaf pins

A primitive tiles a leaf at its pitch and trusts each port label to be the whole metal under it, so metal grown past a label by one grid step can short to the next leaf after abutment. `leafpins.py` takes, for each port, every rectangle of the label's metal that touches the label, with the Magic types that carry the same metal (its resistor type, mcon and via1 for metal1, and likewise up to the MiM contact on metal4), and joins those that touch into shapes. The label must touch exactly one shape, and that shape must be the label's rectangle. For a port marked `ring` in the pin table's header the shape must be a closed rectangular ring around one rectangular hole, and the label must be its lower side. A difference is reported with the cell, the port and each side that differs, such as `pfet_01v8_unit: port S: the metal1 shape differs from the label, 0.005 um past it on the left`.

`tests/test_leafpins.py` plants each edit in a copy of a real leaf. It covers the metal1 under the pfet's S grown by one grid step on each side alone and on every side, shrunk by one grid step, touched by a rectangle from outside, notched, split in two under the label and removed, and an mcon reaching past the metal. For the PNP's collector and base rings it covers a lower side grown into the hole and outwards, a ring grown on every side or on one side, a ring open by one grid step and one cut across its lower side. For the MiM it covers a top plate grown, a MiM contact reaching past the top plate and a bottom plate shrunk. Table cases cover a missing or wrong `ring` mark and unreadable headers.

### Limits of the leaf pin check

Rectangles that touch only at a corner count as one shape, so a rectangle that meets a port at its corner fails the port. Metal that carries no label is not judged, so a grown metal1 strap inside a leaf shows only in DRC of a tile. A label on li or any layer other than metal1 to metal5 is reported as on the wrong layer, and its shape is not judged.

## Ring closure

Extraction still finds a well tied somewhere else when its ring is open or gone, so this check is the only one that sees a missing ring. `make rings` runs `checks/ring.py tests/cases/rings.tsv build/gds`, which reads the table, opens `build/gds/CELL.gds` for each cell, flattens it with KLayout and judges each ring on its own.

The table has a header line `cell kind x1 y1 x2 y2`, tab-separated, and one row per ring with the box in µm that the ring must enclose. It is written apart from the layout scripts, so that deleting a ring from a script leaves its row behind.

A layer holds the box when one of its merged polygons, after the box is taken out, has a hole that covers the whole box and covers no whole box of another declared ring of the cell, other than boxes that lie inside this one. Rows of the same box are one ring, such as the p-tap row of an n-well ring. The layers are judged one at a time and never merged, because a gap in the tap under continuous li is DRC and LVS clean.

The rule about other boxes matters where rings share a rail or nest (design review, finding R24). A cut across the rail that two abutted rings share joins their two holes into one, which holds both boxes, so each ring is open towards the other and both fail. The loop of an outer ring holds the inner box as well as its own, so it cannot stand in for an inner ring that is deleted or open. A ring of the same box, or one nested inside this box, is part of what the ring encloses and is allowed in the hole.

| Kind | Must hold the box |
|---|---|
| `ptap` | tap under psdm, and the li over that tap loop |
| `nwell` | tap under nsdm, the li over it, and the n-well under it |
| `dnwell` | as `nwell`, and the deep n-well covers the box with its edge inside the n-well band all round |

Taking the box out first lets content that touches the ring still count, such as an n-well filled up to its band or an li strap from a leaf to the rail. The boxes of the other declared rings are taken out as well, except those that hold this ring's box. Then an n-well band that reaches into a neighbour's box leaves the whole of that box in the hole, and a cut across a band that two rings share still shows. The tap loop itself must lie wholly outside the box, so a tap that runs into the box fails. The li is taken only where it overlaps the tap loop, so the li of an outer p-tap rail cannot stand in for a broken li over an n-tap.

The sign-off fault `ring_ptap_deleted` in `signoff/primitives.toml` deletes the ring from the script of `ring_ptap` in a copy of the project and leaves its row, and the check must fail there. `tests/test_ring.py` builds its layouts in memory and covers closed rings of each kind, 5 nm gaps in each layer on each side, a 0.5 µm tap gap under continuous li, a missing ring, a box corner left outside, a ring one grid step into the box, abutted rings on a shared rail, filled wells, and every kind of unreadable GDS and table. For shared rails and nesting it draws rings as the library does, an n-well or deep n-well ring with an outer p-tap rail declared on the same box. It cuts the shared rail of two abutted rings in the tap alone, the li alone and both, one grid step and 0.5 µm wide, in x and in y, for a p-tap ring against a p-tap ring, an n-well ring against an n-well ring and a p-tap ring against a deep n-well ring, and expects both p-tap rows to fail and name each other's box. It cuts the n-well band that two n-well rings on one n-tap rail share, in x and in y. Inside a declared outer p-tap or deep n-well ring it deletes the inner p-tap ring or opens its tap or li by one grid step, and inside a deep n-well ring it deletes an n-well ring or opens its band, and each must fail. The same rings left whole pass, and so do an n-well ring's own p-tap row and a lone declared ring inside an undeclared double ring.

### Limits of the ring check

The check does not look at contacts, so a closed li with a single contact to the tap passes. The li and the n-well need only overlap the tap loop somewhere, not run along it all round. A ring that is drawn but not declared is not checked, and neither is a cut across a rail that a declared ring shares with an undeclared one, because the undeclared ring has no box for the hole to hold. A declared box that partly overlaps another declared box is neither inside it nor around it, and is taken out of the layers like a neighbour's.

## Matched centroids

A matched group is common-centroid when the units of each of its devices balance about one point. A unit is a MOS gate, a PNP emitter, a resistor body or a MiM top plate. `make centroid` runs `checks/centroid.py tests/cases/matched.tsv build/gds`, which reads the table, opens `build/gds/CELL.gds` for each cell, flattens it with KLayout and extracts it flat, with KLayout's MOS device extractor for the gates and an extractor of our own for the other units. It finds each declared device by the labels on its nets and compares the centroid of its units with that of the group's first device. Every device must lie within one grid step (0.005 µm) of the first in x and in y. The offsets are exact fractions of the database unit, so an offset of exactly one grid step passes and one of two fails.

We take the geometry from the layout and not from Magic's `.ext`, because `.ext` gives each gate a reference box that does not turn with the device (design review, finding R10).

### The table

The table has a header line `cell group kind devices`, tab-separated, and one row per group. The devices field holds two or more devices separated by spaces. Each device is written as the labels of its terminals, joined by commas in the order that its kind gives. Lines that are blank or begin with `#` are skipped.

| Kind | Device written as | Example |
|---|---|---|
| `mos` | `D,G,S`, with source and drain taken as an unordered pair | `DA,GA,S` |
| `pnp` | `E,B`, emitter and base | `E1,B` |
| `res` | `R1,R2`, with the two ends taken as an unordered pair | `A1,A2` |
| `mim` | `TOP,BOTTOM`, top plate and bottom plate in that order | `TA,BA` |

Any other kind is an error. The collector of sky130_fd_pr__pnp_05v5 is the substrate, which every PNP shares, and the body tap of the resistor is the substrate too. Neither tells two devices apart, so the table leaves them out.

### Devices from the layout

Each kind finds its units on its own layers and puts their terminals on nets of the flat extraction.

| Kind | Unit | Terminal nets |
|---|---|---|
| `mos` | a gate, poly (66/20) over diffusion (65/20) | D and S on the diffusion either side of the gate, G on the poly |
| `pnp` | an emitter, diffusion inside the PNP marker (82/44) and not under poly | E on the emitter's diffusion, B on the n-well (64/20) under it |
| `res` | a body, poly under the poly-resistor marker (66/13) | R1 and R2 on the poly outside the marker at each end of the body |
| `mim` | a top plate, capm (89/44) | TOP on the capm and the metal4 (71/20) over it, BOTTOM on the metal3 (70/20) under it |

The nets follow the sky130 stack from diffusion, tap (65/44) and poly through licon, li, mcon, metal1 and the vias up to metal5, which a common-centroid MiM array uses to join its top plates. Tap is not joined to diffusion except through licon and li. An n-well is joined to the n-tap inside it, which is tap under nsdm (93/44), so a PNP's base reaches its label through licon and li. A p-tap that overlaps the well stays apart from it.

We cut the stack in two places on purpose. The resistor body belongs to no net, because otherwise it would join the two ends of its own resistor. A via3 (70/44) that overlaps capm joins the capm to metal4 and does not reach metal3, while every other via3 joins metal3 and metal4. Without that split the two plates of every MiM unit would short in the extraction. A poly label names only the poly outside the marker, since the body carries no net.

Nets take their names from the text labels of the top cell alone, because every leaf carries labels of its own. Magic writes the text of a metal1 label on 68/5 and the pin box on 68/16 without text, as the GDS of the ring instances shows. The check reads the text datatypes that Magic's sky130A style gives each conductor.

| Conductor | Label text |
|---|---|
| diffusion | 65/6 |
| tap | 65/5, and 65/44 for a port |
| poly | 66/5 |
| li, metal1 to metal5 | 67/5, 68/5 to 72/5 |

Each gate, emitter, body or top plate polygon is one unit. Two MOS units under one gate net are merged in series through a net that touches exactly their two source or drain terminals, no other terminal of any unit and no label. Two resistor units are merged in series the same way through a net that touches exactly two of their ends, and a resistor has no gate to agree on. The merge repeats, so a chain of N units counts once. Parallel units or chains of one kind with the same terminal nets then form one device, with the pair of a MOS or a resistor taken either way round. PNP and MiM units are merged in parallel only. The centroid of a device is the area-weighted mean of its units' centroids, taken from the unit polygons themselves, so a unit turned by 90° counts where its gate is.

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

Every input that cannot be read fails the check. These are a missing or unreadable table, a table without header or without groups, a row with the wrong number of fields, a device not written as its kind asks, a group of fewer than two devices or one that names a device twice, a kind that is not implemented, a missing or unreadable GDS, a GDS without the cell, a database unit that does not divide the grid, and any warning of the extraction. A device that is not found fails its group, and so does a device found more than once, which happens when its labels sit on nets that are not joined. KLayout drops a gate that does not touch two diffusion regions with a warning only, and we treat that warning as an error. Our own extractor reports an emitter that does not lie wholly in n-well, a capm that does not lie wholly on metal3, and a resistor body that does not touch exactly two pieces of poly. Each of these fails the cell and names the lower left corner of the unit in µm.

`tests/test_centroid.py` builds its layouts in memory. Its MOS units are diffusion, poly, licon and li, with each terminal taken up on li to a labelled metal1 rail of its net. It covers a D ABBA D pair, offsets of one and two grid steps in x and in y and of one and a half in x, a swapped unit (ABAB), series chains of two and three units, a unit turned by 90° whose gate lies off its box centre, the worst offset of three devices in both orders, a missing layout, a missing cell, a device not found, a device on two nets of one name, and every kind of unreadable table.

Its PNP, resistor and MiM units follow the layers of the leaves as `make leaves` writes them, and each terminal is taken by a metal2 stub to a labelled metal1 rail of its net. For each of the three kinds the tests cover a matched arrangement, offsets of one and two grid steps in x and in y, a swapped unit, parallel units merged into one device, the worst offset of three devices in both orders, a device not found, a device written in the wrong form, and a unit that our extractor rejects. The matched arrangements are a unit at the centre of a 3 x 3 PNP array against the eight around it, two series chains of two resistor units between shorted dummies, and two MiM capacitors cross-coupled in a 2 x 2 array. Three cases guard the way the stack is joined. Two resistors that share one end node, and two capacitors that share one bottom plate, would each fall into one device if a body joined its ends or a via3 on capm reached metal3. A collector p-tap under a grown n-well must not lend its label to the base. A cross-coupled MiM pair whose top plates join only through via4 and metal5, as in `midrib::cap_array`, passes, and fails when one unit's via4 is missing. Further cases cover a labelled junction that stops a series merge, MiM labels on the plates themselves, a capacitor written bottom plate first, and a MOS pair that keeps its line beside resistor and PNP units in one cell.

### Limits of the centroid check

A series merge needs both units under one gate net, so a cascode stack is not merged and cannot be named as one device. A node shared by units in parallel on both sides touches more than two terminals and is not merged either. Each device is compared with the first only, so two devices one grid step off on opposite sides pass although they lie two steps apart. The check looks at the units alone, not at contacts or wiring, and it does not compare W, L, emitter size, plate size or device type. A label on a pin datatype, or one that lies on no shape of its conductor, names no net. A group that is drawn but not declared is not checked.

The PNP, resistor and MiM kinds add limits of their own. The PNP kind does not look at implants, so any diffusion in the marker and in n-well counts as an emitter. A via3 that overlaps capm only in part counts as a top plate via. A resistor's shorted dummies are devices of their own on one net and are never named. A body that touches one piece of poly at both ends, such as a poly loop, fails the cell rather than count as a shorted unit. A gate under the poly-resistor marker is not joined to the poly outside it, and diffusion in the PNP marker that is not in n-well fails the cell.

## Thick-oxide edges

The native leaf is drawn in Magic's thick-oxide types, and Magic writes an hvi (75/20) round them that reaches 0.53 µm past the leaf's box. The kit's periphery rules hold diffusion and tap to the hvi edge, and Magic's DRC checks the diffusion but not the tap, so a p-tap ring can touch a native pair's hvi and still pass sign-off. `make thick-oxide` runs `checks/thick_oxide.py` on the GDS of every leaf and test instance that the Makefile names. Each file must hold a cell named as the file. The check flattens it, merges each layer and judges three rules on diffusion (65/20) and tap (65/44) apart.

| Rule | Limit (µm) | What fails |
|---|---|---|
| hvdifftap.21 | | a diffusion or tap shape that lies partly inside and partly outside the hvi |
| hvdifftap.22 | 0.18 | a diffusion or tap shape inside the hvi that comes closer than the limit to its edge |
| hvdifftap.23 | 0.18 | a diffusion or tap shape outside the hvi, touching it or closer than the limit, measured round corners as well |

A cell that breaks a rule gets one line per rule and layer, with the number of edge pairs, the least figure rounded down to 1 nm and the centre of each edge pair, such as `least_spaces: hvdifftap.23: tap 0.175 um from hvi, under 0.18 um, 2 edge pairs at (23.397, 1.440), (35.552, 1.440)`. The summary line counts the cells that break a rule among those that hold hvi, and the files read. A missing file, a file that is not a GDS, a GDS without its cell and a database unit that does not divide the grid fail the check. A cell without hvi passes.

The sign-off fault `native_ring_close` in `signoff/primitives.toml` sets the p-tap ring's least space around a thick-oxide leaf one grid step below its least in a copy of the project, and the check must fail on `least_spaces` there. `tests/test_thick_oxide.py` builds its layouts in memory. It covers tap and diffusion at the space and one grid step closer, a tap abutting the hvi, a space across a corner just under and just over the limit, the least of two spaces in both orders, an enclosure at the limit and one grid step under it, a tap across the hvi edge, shapes in a child cell, a failing and a passing cell in both orders, a cell without hvi, a finer database unit, and each unreadable input.

### Limits of the thick-oxide check

The check sees only the GDS that the Makefile builds. The leaf tiles exist as `.mag` files alone, so the tile of native leaves is not judged, though it holds thick oxide only. Thick-oxide diffusion that has lost its hvi looks like thin-oxide diffusion and passes. The hvi's own rules, its width and its spaces, are not judged here.
