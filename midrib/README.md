# The midrib package

`midrib` is the Tcl package that draws our layout primitives in Magic. Each primitive is one proc that draws into the current edit cell and returns a dict with its bounding box, its ports and its devices. The first primitive is the guard ring. The pair, mirror and arrays follow it.

In Magic, after `lappend auto_path` with the folder that holds `midrib/`:

```tcl
package require midrib
addpath leaf
set nfet [midrib::place_leaf nfet_01v8_unit u1 0.91 0.91]
set ring [midrib::ring ptap -enclose [dict get $nfet box]]
```

`layout/build.tcl` does this for every test instance. It sources `layout/CELL.tcl`, writes `build/gds/CELL.gds` and saves `build/mag/CELL.mag`.

| File | Procs |
|---|---|
| `midrib.tcl` | the package, which sources the files below |
| `draw.tcl` | option parsing against a defaults dict, grid checks, painting boxes, loops of four sides and contact strips, port labels |
| `leaf.tcl` | `leaf_view` reads a leaf's box and pins from its `.mag`, `place_leaf` places it, `label_leaf` labels its pins in the parent |
| `ring.tcl` | `midrib::ring` and `midrib::ring::margin` |

## Guard ring

`midrib::ring KIND -enclose {x1 y1 x2 y2} ?-space S? ?-fill 0|1?` draws a closed ring around the box, S µm clear of it (0.5 by default). Every kind ends in a p-tap rail at its bounding box, tied to VSS, so that rings and the primitives built on them abut on a shared rail. Inside that rail the n-well kinds add their band.

| Kind | From the box outward | Margin at S = 0.5 (µm) | Ports |
|---|---|---|---|
| `ptap` | S, p-tap rail 0.41 | 0.91 | `VSS` |
| `nwell` | S, n-well band 0.84 with the n-tap rail at its middle, 0.30, p-tap rail 0.41 | 2.05 | `VDD`, `VSS` |
| `dnwell` | S, n-well band 1.43 with the deep n-well edge 1.03 into it and the n-tap rail centred on that edge, 4.10 free of any well, with the p-tap rail in its outer 0.41 | 6.03 | `VDD`, `VSS` |

A rail is tap, li and metal1 of one width, 0.41 µm, with licon and mcon strips 0.12 µm in from each edge (licon.7). The side strips stop short of the top and bottom strips by the contact spacing, 0.17 µm for licon (licon.2) and 0.19 µm for mcon (ct.2), so that every contact area is a plain rectangle. The n-well band of an `nwell` ring is 0.84 µm (nwell.1), and the n-tap sits 0.215 µm inside it on both sides (0.18, difftap.10). The 0.30 µm between that band and the p-tap rail is more than the 0.13 µm of difftap.11, so that the bands of two abutted rings stay 1.42 µm apart (1.27, nwell.2a). The deep n-well lies 1.03 µm beyond the band's inner edge (nwell.6) and 0.40 µm inside its outer edge (nwell.5a). The 4.10 µm beyond the band puts the deep n-well 4.5 µm from any n-well outside the bounding box (nwell.7), and two abutted deep n-well rings 9.0 µm apart (6.3, dnwell.3).

The metal1 of every rail is a closed loop, like its tap and li, so wires leave a ring on metal2 or above.

`-fill 1` paints n-well over the whole inside of an `nwell` ring. Then a PMOS leaf inside shares the ring's well, and the ring's n-tap is its body. `midrib::ring::margin KIND ?S?` gives the distance from the box to the bounding box, so that a script can place the contents first and the ring's lower left corner at the origin.

The returned dict holds `kind`, `bbox`, `enclose`, `ports` and an empty `devices` list. Each port is the bottom side of its rail on metal1, where a script puts the label.

## Abutment

Two rings abut in x or in y on their bounding boxes. Their p-tap rails then touch and merge into one rail of twice the width, and their wells stay apart by the widths above. Rings of different kinds abut the same way, because every kind has the same p-tap rail outside. An `nwell` or `dnwell` ring's n-tap rail is a net of its own, and the level above joins the VDD rails.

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

The schematics are `cells/CELL.spice`, written apart from the layout. `signoff/primitives.toml` runs DRC, LVS and extraction on every cell. `tests/cases/rings.tsv` declares each ring with the leaf box it must enclose, and `make rings` runs `checks/ring.py` on the built GDS. An `nwell` or `dnwell` ring is declared twice, once for its own kind and once as the `ptap` ring of its outer rail. `tests/test_ring_proc.py` runs the procs in `tclsh` with stand-ins for Magic's commands and checks the margins, the outer rail, the deep n-well's free zone, the fill and the errors of each bad call.
