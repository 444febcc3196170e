# The midrib package

`midrib` is the Tcl package that draws our layout primitives in Magic. Each primitive is one proc that draws into the current edit cell and returns a dict with its bounding box, its ports and its devices. There are the guard ring, the interdigitated pair, the common-centroid mirror, the PNP array, the resistor array and the MiM array.

In Magic, after `lappend auto_path` with the folder that holds `midrib/`:

```tcl
package require midrib
addpath leaf
set nfet [midrib::place_leaf nfet_01v8_unit u1 0.91 0.91]
set ring [midrib::ring ptap -enclose [dict get $nfet box]]
```

`layout/lib/build.tcl` does this for every test instance. It sources `layout/CELL.tcl`, writes `build/gds/CELL.gds` and saves `build/mag/CELL.mag`. The Makefile takes every script in `layout/` as a test instance, and keeps its drivers and shared helpers in `layout/lib/`.

| File | Procs |
|---|---|
| `midrib.tcl` | the package, which sources the files below |
| `rules.tcl` | the one table of layout rules and sizes that every primitive reads, each with the rule behind it |
| `draw.tcl` | option parsing against a defaults dict, the usage line of a call without its leaf, grid checks, painting boxes, loops of four sides and contact strips, port labels, the common-centroid pattern and counts, the placement of a primitive's contents and ring at `-at`, and the returned dict on the grid |
| `leaf.tcl` | `leaf_view` reads a leaf's box, pins and layer types from its `.mag`, `leaf_of_kind` checks that it has the pins of its kind, `place_leaf` places it, `label_leaf` labels its pins in the parent |
| `ring.tcl` | `midrib::ring`, `midrib::ring::margin` and the check of a ring's space against its least |
| `matched.tcl` | `midrib::pair`, `midrib::mirror`, and the grid and routing that they share |
| `pnp.tcl` | `midrib::pnp_array` |
| `resistor.tcl` | `midrib::res_array`, the resistor unit array |
| `capacitor.tcl` | `midrib::cap_array` |

## Checking a layout as sign-off does

Magic's DRC in the session that drew a cell can pass what sign-off fails. A probe of the native pair at the former default space of 0.5 µm found no error in the drawing session and 45 diff/tap.3 errors in its GDS read back, which is what sign-off checks. So check a cell from its GDS, in a fresh Magic, with the full rule set. After `make instances` (or a GDS of your own), run this from the project's root with Magic's `-dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`, putting the cell's name for `CELL`.

```tcl
gds read build/gds/CELL.gds
load CELL
select top cell
expand
drc euclidean on
drc style drc(full)
drc check
drc catchup
foreach {why boxes} [drc listall why] { puts "[llength $boxes] $why" }
quit -noprompt
```

It prints one line per rule with the number of errors, and nothing when the cell is clean. Sign-off also runs the kit's KLayout deck (`libs.tech/klayout/drc/sky130A_mr.drc`) on the same GDS, and only `signoff run` judges.

## Refused calls

Each primitive checks its leaf before it draws anything. A MOS leaf needs `D G S B` on metal1, a PNP leaf `C B E` on metal1, a resistor leaf `R1 R2 B` on metal1 and a MiM leaf `C1` on metal4 and `C2` on metal3. A call with the wrong leaf stops with a message that names the leaf, the kind and the missing pin, such as `midrib::pair res_xhigh_po_unit: leaf res_xhigh_po_unit has no pin D on metal1, which a MOS leaf needs (D G S B)`. Every option is checked for its type and range before anything is drawn too, so a refused call leaves the edit cell as it was. A length that is not a number or lies off the grid is reported with its option, such as `midrib::res_array res_xhigh_po_unit: -at: 'a' is not a number`. A primitive called without its leaf, or the ring without its kind, stops with its usage line and the names of its options, such as `usage: midrib::pnp_array leaf ?-option value ...?, with options -name, -at, -ring`.

## Guard ring

`midrib::ring KIND -enclose {x1 y1 x2 y2} ?-space S? ?-fill 0|1?` draws a closed ring around the box, S µm clear of it (0.5 by default). It refuses a space below the least that its kind needs (see Least spaces below). Every kind ends in a p-tap rail at its bounding box, tied to VSS, so that rings and the primitives built on them abut on a shared rail. Inside that rail the n-well kinds add their band.

| Kind | From the box outward | Margin at S = 0.5 (µm) | Ports |
|---|---|---|---|
| `ptap` | S, p-tap rail 0.41 | 0.91 | `VSS` |
| `nwell` | S, n-well band 0.84 with the n-tap rail at its middle, 0.30, p-tap rail 0.41 | 2.05 | `VDD`, `VSS` |
| `dnwell` | S, n-well band 1.43 with the deep n-well edge 1.03 into it and the n-tap rail centred on that edge, 4.10 free of any well, with the p-tap rail in its outer 0.41 | 6.03 | `VDD`, `VSS` |

A rail is tap, li and metal1 of one width, 0.41 µm, with licon and mcon strips 0.12 µm in from each edge (licon.7). The side strips stop short of the top and bottom strips by the contact spacing, 0.17 µm for licon (licon.2) and 0.19 µm for mcon (ct.2), so that every contact area is a plain rectangle. The n-well band of an `nwell` ring is 0.84 µm (nwell.1), and the n-tap sits 0.215 µm inside it on both sides (0.18, difftap.10). The 0.30 µm between that band and the p-tap rail is more than the 0.13 µm of difftap.11, so that the bands of two abutted rings stay 1.42 µm apart (1.27, nwell.2a). The deep n-well lies 1.03 µm beyond the band's inner edge (nwell.6) and 0.40 µm inside its outer edge (nwell.5a). The 4.10 µm beyond the band puts the deep n-well 4.5 µm from any n-well outside the bounding box (nwell.7), and two abutted deep n-well rings 9.0 µm apart (6.3, dnwell.3).

The metal1 of every rail is a closed loop, like its tap and li, so wires leave a ring on metal2 or above.

`-fill 1` paints n-well over the whole inside of an `nwell` ring. Then a PMOS leaf inside shares the ring's well, and the ring's n-tap is its body. `midrib::ring::margin KIND ?S?` gives the distance from the box to the bounding box, so that a script can place the contents first and the ring's lower left corner at the origin.

The returned dict holds `kind`, `bbox`, `enclose`, `ports` and an empty `devices` list. Each port is `{metal1 rect}`, the bottom side of its rail, as every primitive gives its ports, so `midrib::label_ports $ring ""` labels a ring as it labels the rest.

### Least spaces

Each proc that draws a ring refuses a space below the least that the ring and its contents need to keep the kit's rules, and names the least in its message. The least assumes contents drawn to the leaf rules, with tap, li and metal1 up to the box edge. A thick-oxide leaf, the native unit, needs more, because its hvi reaches 0.53 µm past its box and tap outside the hvi must keep 0.18 µm from it (hvdifftap.23). `midrib::ring` does not know its contents, so it holds the thin-oxide least, and a `ptap` ring that it draws round a native leaf closer than the thick-oxide least fails `make thick-oxide`. The pair, the mirror and the resistor array know their leaf and hold the least for it, and they give the native leaf a space of 1.0 µm when `-space` is not given.

| Ring | Thin-oxide contents (µm) | Thick-oxide leaf (µm) | Rule that fails one grid step closer |
|---|---|---|---|
| `ptap` | 0.27 | 0.71 | diff/tap.3 from the ring's tap to the leaf's tap, and hvdifftap.23 from the leaf's hvi to the ring's tap |
| `nwell` | 0.20 | 0.825 | diff/tap.9 to an NMOS leaf, and hvi.5 with nsd/psd.5 from the native leaf to the n-tap |
| `dnwell` | 0.20 | 0.825 | as `nwell` |

We found these values by building each ring around one leaf of every kind, and the pair, mirror and resistor array, over a sweep of spaces, and reading the GDS back into Magic's full DRC as below. Every value failed one grid step lower, except the `ptap` least round a thick-oxide leaf. Magic's DRC does not check hvdifftap.23 on tap, so that least is the hvi's reach and the rule's 0.18 µm, and the thick-oxide check (Our own layout checks, section Thick-oxide edges) fails the ring one grid step closer. The test instance `least_spaces` holds each ring kind at its least, with the native pair in a p-tap and a deep n-well ring and the resistor array beside them, and sign-off runs DRC, LVS and extraction on it. `tests/test_refusals.py` holds each proc to its least, one grid step below and at it.

## Pair and mirror

Both draw a grid of one MOS leaf inside a ring. Every unit is placed plain, never mirrored, so each gate sits at the same place in its box, and a device's finger centroid is the mean of its units' places. The ring is `ptap` by default. A `-ring nwell` ring is filled, so the ring's n-tap is the body of PMOS units, and it takes PMOS leaves only, because a filled well over NMOS units fails DRC at any space. `-ring dnwell` puts NMOS units in an isolated p-well, and it refuses a PMOS leaf, whose own n-well would sit in that p-well. `-ring none` leaves the grid bare for a larger ring. Around the native leaf the default space is 1.0 µm (see Least spaces).

```tcl
set pair [midrib::pair nfet_01v8_lvt_unit -units 4 -name input]
set mirror [midrib::mirror pfet_01v8_unit -ratios {2 2 1 1 1} -units 2 -cascode 1 -ring nwell -at {40 0}]
midrib::label_ports $pair "" {B}
```

| Option | Pair | Mirror | Default |
|---|---|---|---|
| `-units N` | units of each device, even | units of each ratio step | 4 for the pair, 1 for the mirror |
| `-series N` | leaves in series in each unit | | 1 |
| `-ratios {R1 R2 ...}` | | two devices or more | |
| `-rows N` | | rows of the active array | 2 |
| `-cascode 0\|1` | | the same array of cascodes above | 0 |
| `-name NAME` | prefix of the instance names | | `m` |
| `-at {x y}` | lower left corner of the bounding box | | `0 0` |
| `-ring KIND` | `ptap`, `nwell`, `dnwell` or `none` | | `ptap` |
| `-space S` | the ring's space, as in `midrib::ring` | | 0.5, or 1.0 around a thick-oxide leaf |

### Patterns

The pair is one row, D ABBA ... ABBA D, with one dummy at each end. With `-series N` each letter is a chain of N leaves, the drain of one joined to the source of the next in metal1 across their common edge.

The mirror's active array holds each device's ratio times `-units` leaves. Each unit and its image through the array's centre belong to the same device, so every device's centroid is the centre. The first half of the array, in row order, is dealt out so that each device's share grows evenly, and the second half is its image. This needs every device but one at an even count, and that one only when both sides of the array are odd, because it takes the centre cell. At 2:2:1:1:1 the three single units cannot all sit at the centre, so the reference uses `-units 2`. A ring of dummies surrounds the array: a row below and above, and a column at each side. With `-cascode 1` a second array of the same pattern sits above the first, each cascode unit above its own device's pattern place, from `D1 ... DN` to `O1 ... ON` with its gate on `CG`.

### Routing

Above each row that holds an active unit runs a channel of metal3 tracks, one for each net of the row. The channels of the mirror's rows are as tall as the fullest among them, and so are those of its cascode rows, so that each array keeps one row pitch and stays symmetric in y. Source and drain columns rise on metal2, and gates on metal1, so the two never cross on one layer. A net on more than one channel has a metal2 spine on the left of the array that joins its tracks. Dummies tie their source, drain and gate to their own body rail in metal1.

| Part | Size (µm) | Rule behind it |
|---|---|---|
| Track slot | 0.70 | a track of 0.34 and 0.36 to the next (met3.2, 0.3) |
| Track | 0.34 | a via2 with 0.03 of metal3 round it (met3.4, 0.025) |
| via1 | 0.26, metal1 and metal2 0.03 beyond it along the column | via.1a, via.4a, via.5a as Magic draws them |
| via2 | 0.28, metal2 0.045 beyond it along the stub | via2.1a, via2.4, via2.4a |
| Stub and spine | 0.28 wide | as wide as a via2 |
| Spine pitch | 0.56, 0.28 clear of the array | met2.2 (0.14) |

The source and drain via1 sits at the top of its column, so that the stub stays clear of the gate pad. A gate stub ends in a via1 and a via2 stacked at its track.

### Ports and devices

The dict holds `kind` (`pair` or `mirror`), `ring`, `bbox`, `enclose` (the grid inside the ring), `ports` and `devices`. Each port is `{LAYER rect}`: a net's lowest track on metal3, the body `B` on the first row's rail on metal1, and the ring's rails on metal1. `devices` maps each device to its instances, named `NAME_rROWcCOLUMN` from the bottom left. `midrib::label_ports` labels the ports with a suffix and skips those named.

| Primitive | Ports |
|---|---|
| pair | `DA GA DB GB S B`, and the ring's |
| mirror | `D1 ... DN G S B`, with a cascode also `O1 ... ON CG`, and the ring's |

## PNP array

`midrib::pnp_array LEAF ?-name NAME? ?-at {x y}? ?-ring nwell|none?` draws nine `pnp_05v5_unit` leaves in a 3 x 3 array. The unit at the centre is device `E1`, and the eight around it are device `E8`, so both centroids sit on the array's centre. The leaves abut in x and y at their box of 6.16 µm, every one placed plain, and their collector rings merge into one p-tap grid.

```tcl
set array [midrib::pnp_array pnp_05v5_unit -name q]
midrib::label_ports $array ""
```

The default ring is the `nwell` kind of `midrib::ring`, 1.0 µm clear of the array. Its n-well band with its n-tap rail is the base ring, on `B`, and its outer p-tap rail is the collector ring, on `C`. The leaves' n-well lies 0.64 µm inside their box, so the band keeps 1.64 µm to it (1.27, nwell.2a). The ring is not filled, because a filled well would cover the collectors. `-ring none` leaves the array bare, with `C` on the first leaf's collector rail. The base tracks then join on a metal2 spine 0.50 µm wide, 0.28 µm left of the array, and the spine is `B`. The bounding box takes in the spine, and `-at` places its lower left corner.

### Routing

All routing is on metal2, because each leaf's three rings fill its metal1.

| Part | Place | Size (µm) |
|---|---|---|
| Base track | over each row's lower base band, from the ring's n-tap at the left to the last unit | 0.29, the band's height |
| Emitter tracks | over each row's emitters, one per net of the row, 0.28 apart (met2.2, 0.14) | the emitter's 3.36 shared out, 1.54 each in the middle row |
| `E8` spine | 0.28 right of the array, joining the `E8` tracks of the three rows | 0.50 |
| Via1 | over each emitter and base band under its track, and in the ring's n-tap rail | 0.03 of metal1 and metal2 round it (via.5a, via.4a), 0.015 in y over a base band |

In the middle row the `E8` track is the lower one and runs over the centre unit, and the `E1` track lies above it over the centre unit alone. The base tracks reach the ring on the left only, because the spine takes the right. The base current is a few per cent of the emitter current, so one side is enough.

### Ports and devices

| Port | Layer | Place |
|---|---|---|
| `E1` | metal2 | the centre unit's emitter track |
| `E8` | metal2 | the spine |
| `B` | metal1, or metal2 with `-ring none` | the lower side of the ring's n-tap rail, or the base spine with `-ring none` |
| `C` | metal1 | the lower side of the ring's p-tap rail |

The dict holds `kind` (`pnp_array`), `ring`, `bbox`, `enclose` (the nine leaves), `ports` and `devices`, with the instances named `NAME_rROWcCOLUMN` from the bottom left. The collector is the substrate, so `C` is VSS wherever the array is used.

## Resistor array

`midrib::res_array LEAF ?-units N? ?-connect series|parallel? ?-name NAME? ?-at {x y}? ?-ring ptap|none? ?-space S?` draws the units of one resistor in a row with a dummy at each end, inside a p-tap ring by default. Every unit is placed plain and abutted in x at the leaf's pitch, so all bodies share one orientation and the body rails of all units merge into one rail along the row. The units of the resistor are its matched group. They form one device, so the centroid check has no second device to compare, and the array declares no group to it.

```tcl
set resistor [midrib::res_array res_xhigh_po_unit -units 4 -connect series -name ptat]
midrib::label_ports $resistor ""
```

| Option | Meaning | Default |
|---|---|---|
| `-units N` | units of the resistor, a whole number of at least 1 | 4 |
| `-connect KIND` | `series` or `parallel` | `series` |
| `-name NAME` | prefix of the instance names | `r` |
| `-at {x y}` | lower left corner of the bounding box | `0 0` |
| `-ring KIND` | `ptap` or `none` | `ptap` |
| `-space S` | the ring's space, as in `midrib::ring` | 0.5 |

### Pattern

The row is D R ... R D. In series, neighbours are joined head to head, alternately at the bottom and at the top. The first unit's R2 meets the second's R2, the second's R1 meets the third's R1, and so on, so the chain snakes along the row. Its free ends are the first unit's R1 and the last unit's R1 for an even count, or its R2 for an odd one. In parallel, every top head is joined to its neighbour's and every bottom head likewise.

Each dummy has both heads joined to its body rail by metal1 over the side margin of its box that faces away from the row. It is then a shorted unit on VSS, as the schematic of each test instance shows it.

### Routing

Every join is metal1 at the level of the heads, so the row needs no routing channel.

| Part | Size (µm) | Rule behind it |
|---|---|---|
| Head bridge | as tall as the head, 2.16, across the 1.24 between neighbouring heads | it keeps the head's own 0.48 to the body rail, more than met1.2 (0.14) |
| Dummy tie | 0.62, the leaf's side margin, from the body rail to the top of the upper head | the ring's metal1 lies one ring space away (met1.2) |
| Port pad | metal2 over the end head, with via1 0.03 inside it all round | via.5a less via.4a, as for the pair's via1 |
| Body join | metal1 as tall as the body rail, across the ring's space at each end | it ties the rail to the ring without relying on the substrate |

The leaf keeps its resistor 0.62 µm in from its sides, so that the URPM of neighbouring units keeps its spacing (Leaf cells, section Design). At the default space the ring's tap lies 1.12 µm from the heads at the sides and 0.80 µm above the top head, more than the 0.48 µm of poly.9. The least space is that of the `ptap` ring, and `least_spaces` signs the array off there.

### Ports and devices

The dict holds `kind` (`res_array`), `ring`, `bbox`, `enclose` (the row inside the ring), `ports` and `devices`. `devices` maps `R` to the active units, named `NAME_r0cCOLUMN` from the left, with the dummies in the first and last columns.

| Port | Layer | Place |
|---|---|---|
| `R1` | metal2 | over the first unit's top head |
| `R2` | metal2 | over the last unit's free head, the top head in a series chain of an even count and the bottom head otherwise |
| `VSS` | metal1 | the ring's bottom rail, joined to the body rail, or with `-ring none` the body rail along the row |

The ring's metal1 is closed, so wires from `R1` and `R2` leave the ring on metal2 or above.

### Value of the PTAT resistor

The extracted netlist of `res_ptat` holds four units in series from `R1` to `R2` and the two dummies on VSS. We simulated it beside the extracted leaf at 1 µA, tt and 27 °C, from the project's root at commit 9e37eca.

```sh
signoff extract signoff/primitives.toml res_ptat res_xhigh_po_unit
printf '%s\n' '* res_ptat and one leaf at 1 uA, tt' ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" \
  '.include build/extracted/res_ptat.spice' '.include build/extracted/res_xhigh_po_unit.spice' '.temp 27' \
  'I1 0 chain 1u' 'X1 chain 0 0 res_ptat' 'I2 0 unit 1u' 'X2 unit 0 0 res_xhigh_po_unit' \
  '.control' 'set num_threads=1' 'op' 'print v(chain)/1u v(unit)/1u v(chain)/v(unit)' '.endc' '.end' > build/res_ptat_op.sp
ngspice -b build/res_ptat_op.sp
```

| Figure | Value |
|---|---|
| `res_ptat`, extracted | 54.0489 kΩ |
| `res_xhigh_po_unit`, extracted | 13.5124 kΩ |
| Ratio | 3.99994 |

The chain is four times the leaf to within 0.002 %. Sign-off extracts only the wiring's capacitance here, so the figure leaves out the metal1 of the bridges, which is about half a square each.

### Tests

`tests/test_resistor_proc.py` runs the proc in `tclsh` with the stand-ins for Magic's commands. It joins the painted metal1 and the leaves' pins into nets, and checks the series chain's alternate joins and its end ports for an even and an odd count, the parallel joins, the dummies tied at both ends, the plain placement at the leaf's pitch, the ring and its join to the body rail, the bare row, and the error of each bad call.

`signoff run signoff/primitives.toml --only drc,lvs,pex -v` and `make rings` at commit 0c6f468 gave these results for the test instances.

| Check | `res_ptat` | `res_parallel` |
|---|---|---|
| drc, Magic's full rules and the kit's KLayout deck | no violation | no violation |
| lvs | 6 devices and 3 ports match | 4 devices and 3 ports match |
| pex | 6.298 fF of wiring | 3.36 fF of wiring |
| ring check | closed | closed |

## MiM array

`midrib::cap_array` draws capacitors from one MiM leaf in two forms. The common-centroid array deals the units of any number of capacitors over a grid, as near a common centroid as their counts allow, inside a ring of dummy units. The plain bank abuts the units of one capacitor in rows, without dummies, for a capacitor that needs no matching, such as the reference's Miller capacitor and output filters. Every unit is placed plain, so a capacitor's centroid is the mean of its units' places. Nothing is drawn below metal3, so both forms can lie over other circuits. There is no guard ring, because a MiM has no tap.

```tcl
set array [midrib::cap_array cap_mim_m3_1_unit -counts {4 2 1} -rows 3 -name cap]
set filter [midrib::cap_array cap_mim_m3_1_unit -counts 4 -dummies 0 -name filter -at {80 0}]
midrib::label_ports $array ""
```

| Option | Meaning | Default |
|---|---|---|
| `-counts {N1 N2 ...}` | units of capacitors 1, 2 and so on; a bank takes one count of at least 2 | |
| `-dummies 1\|0` | the common-centroid array in its dummy ring, or a plain bank | 1 |
| `-rows N\|auto` | rows of the grid, or of the bank | `auto` |
| `-name NAME` | prefix of the instance names | `c` |
| `-at {x y}` | lower left corner of the bounding box | `0 0` |

Every grid has `ceil(T / N)` columns for T units in N rows. A grid or bank whose last row would hold nothing is refused with a message that names the counts and rows. So is a grid in which one column would hold units of more than three nets (see Routing).

### Areas

The figures below are the bounding boxes that the proc returns for `cap_mim_m3_1_unit`, whose box is 11.48 µm square (131.8 µm²). `tests/test_capacitor_proc.py` holds each size, and `signoff run signoff/primitives.toml` prints the same areas for `cap_bank4`, `cap_bank7`, `cap_pair` and `cap_three`.

| Form | Size (µm) | Area per unit (µm²) |
|---|---|---|
| Plain bank of 4, two rows of two (an output filter) | 22.96 x 22.96 | 131.8 |
| Plain bank of 7, rows of four and three (the Miller capacitor) | 45.92 x 22.96 | 150.6 |
| Plain bank of 7 in one row | 80.36 x 11.48 | 131.8 |
| Array of {2 2}, two rows | 48.62 x 51.34 | 624.0 |
| Array of {4 4}, two rows | 71.58 x 51.34 | 459.4 |
| Array of {4 2 1}, three rows, two filling dummies | 61.90 x 72.36 | 639.9 |
| Array of {1 50}, five rows of eleven, four filling dummies | 152.84 x 96.20 | 288.3 |

The reference's Miller capacitor and three output filters take 4 x 527.2 + 1054.3 = 3163 µm² as plain banks, where {4 4} arrays for the same units would take 3674.9 µm² each.

### Pattern

Each unit of the grid and its image through the grid's centre belong to one capacitor wherever the counts allow. One unit of each odd count has no image. The smallest odd capacitor takes the centre cell, which exists when both the rows and the columns are odd, and the others share the image pairs nearest the centre, the smallest count with the largest. The grid's places left over go to filling dummies, in image pairs from the corners. The remaining pairs are dealt along the grid in row order so that each capacitor's share grows evenly, as in the mirror (see Patterns above). So the centroid is exact when at most one count is odd and, with a given number of rows, the grid has a centre cell whenever one count is odd. Two or more odd counts always leave an offset.

With `-rows auto` the proc tries every number of rows and takes the least worst offset, counted in unit pitches, then the fewest units with the dummy ring, then the fewest rows. For every count from 1 to 9 for one, two and three capacitors this gives an exact centroid when at most one count is odd, and otherwise a worst offset of at most one unit pitch. At {3 3} it is a sixth of a pitch, at {9 9 9} 0.079 of one, and at {1 1 3} a whole pitch, because capacitor 2 must sit beside capacitor 1's centre unit. The result's `offset` is the worst distance in µm from a capacitor's drawn centroid to the grid's centre, 2.41 µm for {3 3} in two rows (a sixth of the row pitch, as the tests check).

### Routing

In a row the units abut at the leaf's box, as the leaf is drawn to do. Each unit routes into the gap below its row or the gap above it. Rows pair off to share one gap, the first row going up and the second down, and a unit and its image through the centre use gaps that are images too. The middle row of an odd number of rows splits, its left half going down and its right half up. A gap that no unit uses closes. So in four rows the second and third abut, and from two rows up the outer rows abut the dummy rows.

A gap holds one metal4 track for each net that uses it, between two clear strips along the rows. Each unit reaches its track with a metal3 stub from its bottom plate, beside its centre on the side of its gap, and a via3 at the track. The metal3 stub passes under other nets' metal4 tracks. The tracks end on the left, in a side gap between the left dummy column and the grid, on one metal3 spine for each net. The spines run down through the band below the array to 0.6 µm above the bounding box, so the level above reaches the bottom plates from below on metal3.

The top plates cannot take a via4 on their face, because the MiM contact fills it. Each unit has a via4 on its top plate's edge towards its gap, and over each column runs one metal5 track for each net in that column, at most three, 3.2 µm apart. The metal5 tracks run down over the lower dummy row to a band below the array, where each lands by a via4 on its net's metal4 spine. The spines span the grid's width and are the `TOP` ports, so the level above reaches the top plates from below or from the side on metal4. Filling dummies are one more net, routed like a capacitor. Their metal3 spine is the leftmost and their metal4 spine the uppermost, and each has a short strap to the dummy ring.

| Part | Size (µm) | Rule behind it |
|---|---|---|
| Clear strip along a row | 1.34 from the bottom plate to the first track | the via4 on the top plate's edge (1.18, 0.14 beyond the bottom plate's edge) with 0.30 to the track (met4.2), which also keeps 1.2 from the bottom plates (capm.2b, and Magic's capm.11 of 1.34 from metal3 to another capm) |
| Gap for k nets | 2.08 + 0.90 (k - 1) | two strips, and tracks of 0.60 at a pitch of 0.90 |
| Side gap for k nets | 1.80 + 0.90 (k - 1) | metal3 spines of 0.60 at 0.90, 1.2 from the bottom plates on both sides |
| Band for k nets | 0.96 + 1.48 (k - 1) | metal4 spines of 1.18 (a via4) at 1.48, the uppermost 0.40 from the dummy row's top plates (met4.5b), the lowest 0.12 inside the box for the metal5 around its via4 |
| metal3 stub | 1.00 wide, its centre 1.00 from the unit's centre | |
| via3 | 0.60 square | a 0.60 track holds it |
| metal5 track | 1.60 wide, centres 0 or 1.6 or 3.2 from the column's centre | met5.1, met5.2, and 0.12 of metal5 past a via4 (met5.3) |
| Dummy strap | 2.00 wide, on metal3 and on metal4 with a via3 | |

Every dummy is strapped to the next round the ring on both metals, with a via3 in each strap, so that both plates of every dummy lie on VSS. The strap across the side gap in the lower dummy row is metal4 alone, because the metal3 spines pass under it. It is the `VSS` port. Over a common-centroid array metal5 belongs to the array, so the level above must not cross it on metal5.

A plain bank joins each unit to its right and its upper neighbour with a metal3 strap between the bottom plates and a metal4 strap between the top plates, and draws nothing else. Its ports are the first pair of straps.

Two arrays or banks abut on their bounding boxes as two leaves do. The dummies' and bank units' plates keep the leaf's distance from the box, and the array's spines and band stay inside it by the margins above. `abut_caps` signs off a bank abutted to an array's right side and another below its band. Other abutments rest on those margins.

### Ports and devices

The dict holds `kind` (`cap_array` or `cap_bank`), `bbox`, `rows`, `ports` and `devices`, and for an array the `grid` of net numbers (0 for a filling dummy) and the worst `offset` in µm. Each port is `{LAYER rect}`, and `midrib::label_ports` labels them. `devices` maps each capacitor's number to its instances, named `NAME_rROWcCOLUMN` from the bottom left. In an array the dummy ring is row 0 and column 0.

| Port | Layer | Place |
|---|---|---|
| `TOPn` | metal4 | capacitor n's spine in the band below the array, or a bank's first metal4 strap |
| `BOTTOMn` | metal3 | capacitor n's spine in the side gap, or a bank's first metal3 strap |
| `VSS` | metal4 | an array's strap across the side gap in the lower dummy row |

### Extracted value

We ran the commands below at commit 29303cd, on the netlists that sign-off extracts. Each deck drives a top plate at 1 MHz with every other port at 0 V. It reads the capacitance between the plates from the current in the bottom plate's source, and the total from the current in the top plate's source.

```sh
make instances
signoff extract signoff/primitives.toml cap_bank7
signoff extract signoff/primitives.toml cap_bank4
cat > build/cap_bank_ac.sp <<EOF
cap_bank7 and cap_bank4 at 1 MHz, each top plate driven, its bottom plate at 0 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/cap_bank7.spice
.include build/extracted/cap_bank4.spice
Vtop7 t7 0 dc 0 ac 1
Vbottom7 b7 0 0
X7 t7 b7 cap_bank7
Vtop4 t4 0 dc 0 ac 1
Vbottom4 b4 0 0
X4 t4 b4 cap_bank4
.control
set num_threads=1
ac lin 1 1e6 1e6
let scale = 1e15/(2*pi*1e6)
let c7_total_ff = -imag(i(vtop7))*scale
let c7_plates_ff = imag(i(vbottom7))*scale
let c4_total_ff = -imag(i(vtop4))*scale
let c4_plates_ff = imag(i(vbottom4))*scale
print c7_total_ff c7_plates_ff c4_total_ff c4_plates_ff
.endc
.end
EOF
ngspice -b build/cap_bank_ac.sp
```

The deck for `cap_pair` is the same with `X1 t1 b1 0 0 0 cap_pair` and `X2 0 0 t2 b2 0 cap_pair`, each with its own two sources.

| Figure at tt (fF) | Bank of 7 | Bank of 4 | `cap_pair` capacitor 1 | `cap_pair` capacitor 2 |
|---|---|---|---|---|
| Top plate to bottom plate | 1506.20 | 860.53 | 430.92 | 430.80 |
| Top plate to every other port and the substrate | 1511.92 | 864.11 | 456.64 | 453.81 |
| The same number of leaves, each at the leaf's value | 1514.17 | 865.24 | 432.62 | 432.62 |

The leaf's extracted value at tt is 216.31 fF (see the leaf cells' Sign-off section), and it holds 1.4 fF from the top plate to the substrate. The bank of 7 comes to 2.25 fF (0.15 %) below seven leaves. Abutted plates shield each other from the substrate (5.7 fF from the top plate to the substrate, against 9.8 fF for seven leaves), while the straps add about 1.8 fF between the plates. The two capacitors of `cap_pair` differ by 0.12 fF between their plates.

### Limits

In a common-centroid array each metal5 track runs over the top plates of the units below its highest via4, and those may belong to other capacitors. The extracted `cap_pair` couples the two top plates by 12.7 fF and the two bottom plates by 7.8 fF, and each top plate sees 6.8 to 9.3 fF to VSS. The two-capacitor routing that this one replaced coupled them by 4.3 and 3.9 fF (`signoff extract` of `cap_pair` at commit a8eca87). In `cap_three` the top plate of the one-unit capacitor couples 8.7 fF to capacitor 1's, 4 % of its value (the `Cw` line between `TOP1` and `TOP3` that `signoff extract signoff/primitives.toml cap_three` writes at the same commit). A circuit whose capacitors must not couple, such as an amplifier's input and feedback capacitors, needs that figure in its own analysis, or a bank for one of them. A plain bank draws no metal5 and couples to nothing but its own plates.

`-rows auto` counts offsets in unit pitches, while a row pitch holds a routing gap as well, so its choice is the best in pitches and not always in µm. A grid of one row has no filling dummies, and its units route into the gaps either side. The proc cannot draw more than three nets in one column, and for such counts `-rows auto` takes another number of rows.

### Tests

`tests/test_capacitor_proc.py` runs the proc in `tclsh` with the Magic stand-ins. For every count from 1 to 9 for one, two and three capacitors it checks that the pattern keeps each count, that the offsets it returns are the grid's own centroids, that the centroid is exact when at most one count is odd and within one pitch otherwise, and five worst offsets worked by hand. On drawn arrays it checks each capacitor's centroid, the returned offset against the drawn units, the complete dummy ring, the bounding box, the ports and the errors of each bad call. It joins the leaves' plates and everything painted into nets, and checks that each capacitor's tops and bottoms form one net each, that no top reaches metal3 and no bottom metal5, that the dummies form one more net, and that nothing floats. For banks it checks the places, the bounding box and the two nets.

## Abutment

Two rings abut in x or in y on their bounding boxes. Their p-tap rails then touch and merge into one rail of twice the width, and their wells stay apart by the widths above. Rings of different kinds abut the same way, because every kind has the same p-tap rail outside. An `nwell` or `dnwell` ring's n-tap rail is a net of its own, and the level above joins the VDD rails. A pair, mirror or PNP array abuts the same way on its ring.

## Test instances

| Cell | Contents | Ports |
|---|---|---|
| `ring_ptap` | `ptap` ring around one `nfet_01v8_unit` | `VSS D G S` |
| `ring_nwell` | filled `nwell` ring around one `pfet_01v8_unit` | `VDD VSS D G S` |
| `ring_dnwell` | `dnwell` ring around one `nfet_01v8_lvt_unit`, whose body `B` is the isolated p-well | `VDD VSS D G S B` |
| `abut_ptap` | three `ptap` rings, the second abutted in x and the third in y | `VSS` and `D G S` 1 to 3 |
| `abut_nwell` | three filled `nwell` rings, abutted likewise | `VSS` and `VDD D G S` 1 to 3 |
| `abut_dnwell` | three `dnwell` rings, abutted likewise | `VSS` and `VDD D G S B` 1 to 3 |
| `abut_kinds` | an `nwell` ring abutted in x to a `ptap` ring, and a `dnwell` ring abutted in y to both | `VSS`, `D1 G1 S1`, `VDD2 D2 G2 S2`, `VDD3 D3 G3 S3 B3` |
| `pair_lvt` | pair of `nfet_01v8_lvt_unit`, four units a side | `DA GA DB GB S VSS` |
| `pair_series` | pair of `nfet_01v8_unit`, two chains of two a side | `DA GA DB GB S VSS` |
| `pair_native` | as `pair_series`, of `nfet_03v3_nvt_unit`, in a ring at the native leaf's default space of 1 µm | `DA GA DB GB S VSS` |
| `mirror_pfet` | mirror of `pfet_01v8_unit` at 2:2:1:1:1, `-units 2`, filled `nwell` ring | `D1 ... D5 G S VDD VSS` |
| `mirror_cascode` | as `mirror_pfet`, with its cascode rows | `O1 ... O5 D1 ... D5 G CG S VDD VSS` |
| `abut_pair_mirror` | `mirror_pfet`'s mirror with a pair of `pair_lvt` abutted in x and another in y | each port with `_1` to `_3`, and `VSS` |
| `abut_mirror_mirror` | three such mirrors, the second abutted in x and the third in y | as above |
| `abut_dnwell_mirror` | the mirror with a `pair_lvt` pair in a `dnwell` ring abutted in x and another in y | as above, with each pair's body `B_2` and `B_3` |
| `pnp_array` | the 3 x 3 PNP array in its base and collector rings | `C B E1 E8` |
| `abut_dnwell_pnp` | the PNP array with a `pair_lvt` pair in a `dnwell` ring abutted in x and another in y | `B_1 E1_1 E8_1`, the pairs' ports with `_2` and `_3`, and `VSS` |
| `res_ptat` | the reference's PTAT resistor, four `res_xhigh_po_unit` in series in a `ptap` ring | `R1 R2 VSS` |
| `res_parallel` | two `res_xhigh_po_unit` in parallel in a `ptap` ring | `R1 R2 VSS` |
| `cap_pair` | MiM array of `cap_mim_m3_1_unit`, two capacitors of two units cross-coupled in two rows, in its dummy ring | `TOP1 BOTTOM1 TOP2 BOTTOM2 VSS` |
| `cap_three` | MiM array of three capacitors of 4, 2 and 1 units in three rows, with two filling dummies, in its dummy ring | `TOP1 BOTTOM1 TOP2 BOTTOM2 TOP3 BOTTOM3 VSS` |
| `cap_bank7` | plain bank of seven `cap_mim_m3_1_unit` in rows of four and three, the size of the reference's Miller capacitor | `TOP1 BOTTOM1` |
| `cap_bank4` | plain bank of four units in two rows, the size of one output filter | `TOP1 BOTTOM1` |
| `abut_caps` | the array of `cap_pair` with a bank of four abutted on its right and a bank of seven below | `TOP1_1 BOTTOM1_1 TOP2_1 BOTTOM2_1 VSS_1 TOP1_2 BOTTOM1_2 TOP1_3 BOTTOM1_3` |
| `pnp_bare` | the PNP array with `-ring none`, its bases joined on the metal2 spine | `C B E1 E8` |
| `least_spaces` | in a row abutted in x, each at its least space: a `ptap` ring (0.27) and an `nwell` ring (0.20) each around one `nfet_01v8_unit`, a `dnwell` ring (0.20) around one `nfet_01v8_lvt_unit`, a native pair of one unit a side in a `ptap` ring (0.71) and in a `dnwell` ring (0.825), and a resistor array of two units in series (0.27) | `VSS`, `D1 G1 S1`, `VDD2 D2 G2 S2`, `VDD3 D3 G3 S3 B3`, the pairs' ports with `_4` and `_5`, `R1_6 R2_6` |

The schematics are `cells/CELL.spice`, written apart from the layout. Those of the abutted pairs and mirrors instantiate the test instances' subcircuits. `cells/abut_dnwell_pnp.py` writes the schematic of `abut_dnwell_pnp`. `signoff/primitives.toml` runs DRC, LVS and extraction on every cell. `tests/cases/rings.tsv` declares each ring with the leaf box it must enclose, and `make rings` runs `checks/ring.py` on the built GDS. An `nwell` or `dnwell` ring is declared twice, once for its own kind and once as the `ptap` ring of its outer rail. `tests/test_ring_proc.py` runs the ring in `tclsh` with stand-ins for Magic's commands and checks the margins, the outer rail, the deep n-well's free zone, the fill and the errors of each bad call. `tests/test_matched_proc.py` does the same for the pair and mirror. It checks that each pattern keeps its unit counts and puts every device's centroid at the centre, the ABBA order and the series chains, the cascode's pattern, the even row pitch, the ports, and the errors of each bad call. `tests/test_pnp_proc.py` checks that the PNP array places the centre unit on `E1` and the eight on `E8`, that every emitter lands on its own net's track and the two nets stay apart, that every base band reaches the ring's n-tap or, with `-ring none`, the base spine, the via sizes, `-at`, and the errors of each bad call. `tests/test_refusals.py` checks, for every primitive, that a space one grid step below its least, an option of the wrong type and a leaf of the wrong kind each stop the call with its own message before anything is painted or placed, that a call without its leaf or kind gives the usage line, that a space at the least draws, that the native leaf takes 1.0 µm by default, and that a ring's ports carry their layer.
