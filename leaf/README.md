# Leaf cells

Each leaf is one MOS unit drawn by hand in Magic's `sky130A` layers, with a SPICE subcircuit beside it written apart from the layout. The primitives tile these units at a fixed pitch, so every leaf keeps its terminals at fixed places on metal1 and its own body tap inside the cell.

## Design

All four leaves share one plan. The channel runs along x, with the source on the left, the gate in the middle and the drain on the right. Source and drain are columns of diffusion contacts under li and metal1. The gate poly leaves the channel at the top into a poly contact, with a metal1 pad over it. The body tap is a stripe along the bottom of the cell, under an li and metal1 rail that runs the full width of the box.

| Cell | Device | W (µm) | L (µm) | Body tap | Box (µm) |
|---|---|---|---|---|---|
| `nfet_01v8_unit` | sky130_fd_pr__nfet_01v8 | 1 | 1 | p-tap | 1.86 x 2.25 |
| `nfet_01v8_lvt_unit` | sky130_fd_pr__nfet_01v8_lvt | 2 | 2 | p-tap | 2.86 x 3.25 |
| `nfet_03v3_nvt_unit` | sky130_fd_pr__nfet_03v3_nvt | 0.7 | 0.9 | thick-oxide p-tap | 1.82 x 2.05 |
| `pfet_01v8_unit` | sky130_fd_pr__pfet_01v8 | 2 | 2 | n-tap, n-well over the whole box | 2.94 x 3.30 |

The native unit is drawn in Magic's thick-oxide native types (`nnfet` over `mvndiff`, with an `mvpsubdiff` tap), so the GDS that Magic writes carries the thick-oxide, native and 3.3 V implant layers around it. Its W and L sit inside the kit's continuous models (`libs.tech/combined/sky130.lib.spice`), whose native bins end at L 0.908, and these are the models that sign-off simulates with. The older micro-binned library in `libs.tech/ngspice` has no native model at L 0.9.

## Ports

The subcircuit port order is `D G S B`. Each port is a label on metal1 in the leaf's own top cell, and the label covers the whole metal1 shape. The box is the `FIXED_BBOX` of the cell, and its lower left corner is the origin. Coordinates are in µm, as x1 y1 x2 y2.

| Cell | Box | D | G | S | B |
|---|---|---|---|---|---|
| `nfet_01v8_unit` | 0 0 1.86 2.25 | 1.46 0.78 1.69 1.78 | 0.59 1.91 1.27 2.20 | 0.17 0.78 0.40 1.78 | 0 0.18 1.86 0.47 |
| `nfet_01v8_lvt_unit` | 0 0 2.86 3.25 | 2.46 0.78 2.69 2.78 | 0.59 2.91 2.27 3.20 | 0.17 0.78 0.40 2.78 | 0 0.18 2.86 0.47 |
| `nfet_03v3_nvt_unit` | 0 0 1.82 2.05 | 1.41 0.88 1.64 1.58 | 0.60 1.71 1.22 2.00 | 0.18 0.88 0.41 1.58 | 0 0.18 1.82 0.47 |
| `pfet_01v8_unit` | 0 0 2.94 3.30 | 2.50 0.78 2.73 2.78 | 0.63 2.96 2.31 3.25 | 0.21 0.78 0.44 2.78 | 0 0.18 2.94 0.47 |

`checks/leafpins.py` compares this table with the labels and boxes in the `.mag` files, and `make test` runs it.

## Tiling

The pitch is the box. Leaves of one kind abut in x, plain or mirrored about a vertical axis, and their taps and body rails then merge into one rail. In y they abut plain, or mirrored so that two body rails face each other. Two gate heads must never face each other. A leaf mirrored so that its gate contact meets its neighbour's fails li.3, met1.2 and poly.2 in Magic's full DRC.

Magic grows some layers past the box when it writes GDS. In the GDS that `make leaves` wrote at commit 03f29a0, read in KLayout, the p-tap implant reaches 0.125 µm past the left and right sides of the nfet leaves. On the native unit the thick-oxide layer reaches 0.53 µm past the left and right sides and 0.095 µm below, so a primitive keeps thin-oxide devices clear of it. The pfet leaf's n-well is exactly its box, and abutted pfet leaves share one well.

## Sign-off

`signoff run signoff/primitives.toml` runs DRC (Magic's full rules and the kit's KLayout deck), LVS against the subcircuit beside each `.mag`, and extraction on each leaf. Its `leaf` bench simulates each leaf's extracted netlist, diode-connected at 1 µA, at the three corners, and prints the gate voltages as measured rows that gate nothing. It also signs off one test tile of each leaf, `tile_<leaf>`, which `layout/leaf_tile.py` builds into `build/mag/` from the leaf's box and pins. A tile holds nine units: two plain rows of three whose third column is mirrored in x, and a row below mirrored in y with its body rails facing the first row's. Its schematic is `cells/tile_<leaf>.spice`. So the tiles hold every abutment that this section allows.
