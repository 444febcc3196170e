# Leaf cells

Each leaf is one device unit drawn by hand in Magic's `sky130A` layers, with a SPICE subcircuit beside it written apart from the layout. The primitives tile these units at a fixed pitch, so every leaf keeps its terminals at fixed places on metal. Every leaf but the MiM has its own body tap inside the cell. There are six MOS leaves, a PNP, a resistor and a MiM capacitor.

## Design

### MOS leaves

All six MOS leaves share one plan. The channel runs along x, with the source on the left, the gate in the middle and the drain on the right. Source and drain are columns of diffusion contacts under li and metal1. The gate poly leaves the channel at the top into a poly contact, with a metal1 pad over it. The body tap is a stripe along the bottom of the cell, under an li and metal1 rail that runs the full width of the box.

| Cell | Device | W (µm) | L (µm) | Body tap | Box (µm) |
|---|---|---|---|---|---|
| `nfet_01v8_unit` | sky130_fd_pr__nfet_01v8 | 1 | 1 | p-tap | 1.86 x 2.25 |
| `nfet_01v8_lvt_unit` | sky130_fd_pr__nfet_01v8_lvt | 2 | 2 | p-tap | 2.86 x 3.25 |
| `nfet_03v3_nvt_unit` | sky130_fd_pr__nfet_03v3_nvt | 0.7 | 0.9 | thick-oxide p-tap | 1.82 x 2.05 |
| `pfet_01v8_unit` | sky130_fd_pr__pfet_01v8 | 2 | 2 | n-tap, n-well over the whole box | 2.94 x 3.30 |
| `nfet_01v8_ztc_unit` | sky130_fd_pr__nfet_01v8 | 1.215 | 6 | p-tap | 6.86 x 2.465 |
| `nfet_01v8_lvt_ztc_unit` | sky130_fd_pr__nfet_01v8_lvt | 0.855 | 4 | p-tap | 4.86 x 2.105 |

The native unit is drawn in Magic's thick-oxide native types (`nnfet` over `mvndiff`, with an `mvpsubdiff` tap), so the GDS that Magic writes carries the thick-oxide, native and 3.3 V implant layers around it. Its W and L sit inside the kit's continuous models (`libs.tech/combined/sky130.lib.spice`), whose native bins end at L 0.908, and these are the models that sign-off simulates with. The older micro-binned library in `libs.tech/ngspice` has no native model at L 0.9.

The two ZTC units are the output devices of the voltage reference, and their W and L are the sizes that the hand analysis writes to `analysis/sizing.json`. Each output device is one unit. Only the part of the drawing above the channel's lower edge depends on W. A change of W moves the top of the channel and of the diffusion, the contact columns, the source and drain pins, the gate head and the top of the box by the same step, and every other coordinate stays. At the lvt unit's narrow W each contact column still holds two cuts within the diffusion, and the poly contact keeps 0.19 µm from the diffusion (licon.14).

### PNP, resistor and MiM leaves

| Cell | Device | Unit | Box (µm) |
|---|---|---|---|
| `pnp_05v5_unit` | sky130_fd_pr__pnp_05v5_W3p40L3p40 | emitter 3.4 x 3.4 | 6.16 x 6.16 |
| `res_xhigh_po_unit` | sky130_fd_pr__res_xhigh_po_1p41 | W 1.41, L from the resistor's length below | 2.65 x 14.525 |
| `cap_mim_m3_1_unit` | sky130_fd_pr__cap_mim_m3_1 | capm 10 x 10 | 11.48 x 11.48 |

The PNP leaf is three concentric squares. The emitter is a p+ diffusion in the `nbase` well, contacted over its whole area under li and metal1. Magic picks the device by emitter area, between 11.55 and 11.57 µm², so the emitter must keep its size exactly. An n-tap ring inside the well is the base, and a p-tap ring outside it, at the edge of the box, is the collector. The collector is the substrate, so it is VSS in every use. The collector ring is 0.37 µm wide with its contacts 0.10 µm in from the box edge, so that the contacts of two abutted leaves keep the licon and mcon spacing. The well stays 0.64 µm inside the box, so two abutted leaves keep the n-well spacing of 1.27 µm.

The resistor's body runs along y between two `xpolycontact` heads of 1.41 x 2.16 µm, each under a metal1 pad. R1 is the top head and R2 the bottom one, because that is the order in which Magic writes the kit's `r0` and `r1`. The body tap is a p-tap rail along the bottom, as in the MOS leaves, 0.48 µm below the lower head (poly.9). Magic extracts l as the drawn body plus 0.16 µm, the distance between the contact slots of the two heads. The resistor keeps 0.62 µm to the left and right sides of the box, so that the implant that Magic grows 0.2 µm around it (URPM) stays 0.84 µm from the next leaf's (urpm.2).

The MiM leaf is a capm square on a metal3 bottom plate that encloses it by 0.14 µm (capm.3). The top plate contact (`mimcapcontact`) covers the capm but for 0.08 µm at each side, so Magic writes a full via3 array up to a metal4 plate the size of the capm. The bottom plate stays 0.6 µm inside the box. Two abutted leaves then keep 1.2 µm between bottom plates (capm.2b) and 1.34 µm from one leaf's metal3 to the other's capm, as Magic's capm.11 asks. The array that tiles the unit, `midrib::cap_array`, joins bottom plates on metal3 and top plates on metal4, through metal4 tracks and metal5 where a common-centroid array needs them.

Magic's extraction of the MiM leaf, `signoff extract signoff/primitives.toml cap_mim_m3_1_unit` at commit 22e7616, adds 8.8 fF between the plates beside the device. This is the metal4 to metal3 overlap over the capm, which Magic counts although the capm's own top plate lies between them. It is about 4 % of the unit, and every simulation of the extracted leaf carries it.

### The resistor's length

The PTAT core needs φt ln 8 / 1 µA from four units in series at tt and 27 °C. `analysis/res_unit.py` works out the unit length from the kit's model of sky130_fd_pr__res_xhigh_po in its combined continuous library, with the typical parameters that sign-off also simulates with. The unit is two heads and a body in series. Each head is 188.2 Ω·µm / (weff + 1.41 µm), and the body is 2000 Ω/sq times leff / weff, where leff is l less 0.0592 µm and weff is w less 0.056 µm. Both carry their model's tc1 and tc2 from 25 °C, and the body's voltage and substrate terms are taken at the 1 µA operating point. The script solves for l, rounds the drawn body to the 5 nm grid, and checks that the leaf's layout and subcircuit hold that length. It then simulates the unit subcircuit in ngspice, alone and four in series, at 1 µA.

`python3 analysis/res_unit.py` at commit 22e7616 prints these figures.

| Figure | Value |
|---|---|
| φt at 27 °C | 25.8649 mV |
| Target for four units, φt ln 8 / 1 µA | 53.7846 kΩ |
| Model l | 9.115 µm |
| Drawn body, 1.41 µm wide | 8.955 µm |
| One head | 68.03 Ω |
| One unit, by hand | 13.4465 kΩ |
| Four units, by hand | 53.786 kΩ |
| One unit, ngspice | 13.5124 kΩ |
| Four units, ngspice | 54.049 kΩ |

The hand value follows the model card, and l is chosen from it. ngspice reads 0.49 % higher at 27 °C, because it holds the body at its 25 °C value. The body's value holds v(), so ngspice makes it a behavioural source and drops its model's tc1 and tc2. This is the flat law of the design review (finding R3, and the second review, case 2). The script also works out the unit with the body's tc left out, and that agrees with ngspice to better than 1 ppm. So every simulation that sign-off runs sees the resistor high at 27 °C and flat over temperature.

## Ports

Each port is a label on metal in the leaf's own top cell, and the label is exactly the metal shape that it sits on. That shape is every rectangle of the label's metal that touches the label, with the contacts that carry the same metal (mcon and via1 for metal1, the MiM contact for metal4), merged. A primitive that tiles the leaf at its pitch relies on this, because metal grown past its label would close the spacing to the next leaf. A port marked `ring` in the table's header is a closed rectangular ring of metal around one rectangular hole, and its label is exactly the ring's lower side. The box is the `FIXED_BBOX` of the cell, and its lower left corner is the origin. Coordinates are in µm, as x1 y1 x2 y2. A port on another metal than metal1 names its metal in the table's header.

The MOS subcircuit port order is `D G S B`.

| Cell | Box | D | G | S | B |
|---|---|---|---|---|---|
| `nfet_01v8_unit` | 0 0 1.86 2.25 | 1.46 0.78 1.69 1.78 | 0.59 1.91 1.27 2.20 | 0.17 0.78 0.40 1.78 | 0 0.18 1.86 0.47 |
| `nfet_01v8_lvt_unit` | 0 0 2.86 3.25 | 2.46 0.78 2.69 2.78 | 0.59 2.91 2.27 3.20 | 0.17 0.78 0.40 2.78 | 0 0.18 2.86 0.47 |
| `nfet_03v3_nvt_unit` | 0 0 1.82 2.05 | 1.41 0.88 1.64 1.58 | 0.60 1.71 1.22 2.00 | 0.18 0.88 0.41 1.58 | 0 0.18 1.82 0.47 |
| `pfet_01v8_unit` | 0 0 2.94 3.30 | 2.50 0.78 2.73 2.78 | 0.63 2.96 2.31 3.25 | 0.21 0.78 0.44 2.78 | 0 0.18 2.94 0.47 |
| `nfet_01v8_ztc_unit` | 0 0 6.86 2.465 | 6.46 0.78 6.69 1.995 | 0.59 2.125 6.27 2.415 | 0.17 0.78 0.40 1.995 | 0 0.18 6.86 0.47 |
| `nfet_01v8_lvt_ztc_unit` | 0 0 4.86 2.105 | 4.46 0.78 4.69 1.635 | 0.59 1.765 4.27 2.055 | 0.17 0.78 0.40 1.635 | 0 0.18 4.86 0.47 |

The PNP's port order is `C B E`, the kit's `c b e`.

| Cell | Box | C (ring) | B (ring) | E |
|---|---|---|---|---|
| `pnp_05v5_unit` | 0 0 6.16 6.16 | 0 0 6.16 0.37 | 0.82 0.82 5.34 1.11 | 1.40 1.40 4.76 4.76 |

The resistor's port order is `R1 R2 B`, on the kit's `r0 r1 sub`.

| Cell | Box | R1 | R2 | B |
|---|---|---|---|---|
| `res_xhigh_po_unit` | 0 0 2.65 14.525 | 0.62 12.065 2.03 14.225 | 0.62 0.95 2.03 3.11 | 0 0.18 2.65 0.47 |

The MiM's port order is `C1 C2`, the top plate first as in the kit's `c0 c1`.

| Cell | Box | C1 (metal4) | C2 (metal3) |
|---|---|---|---|
| `cap_mim_m3_1_unit` | 0 0 11.48 11.48 | 0.74 0.74 10.74 10.74 | 0.60 0.60 10.88 10.88 |

`checks/leafpins.py` compares these tables with the labels and boxes in the `.mag` files, holds each label to its metal shape as above, and names the cell, the port and each side that differs. `make test` runs it through `tests/test_leafpins.py`.

## Tiling

The pitch is the box. MOS leaves of one kind abut in x, plain or mirrored about a vertical axis, and their taps and body rails then merge into one rail. In y they abut plain, or mirrored so that two body rails face each other. Two gate heads must never face each other. A leaf mirrored so that its gate contact meets its neighbour's fails li.3, met1.2 and poly.2 in Magic's full DRC.

The PNP and MiM leaves are symmetric about both axes but for their labels, and they are drawn to abut in x and y, plain or mirrored. Two abutted PNP leaves share a collector rail made of both rings. The resistor leaf is drawn to abut like a MOS leaf. In y its upper head then meets the next leaf's body rail 0.48 µm away. Two resistor heads must never face each other, because their URPM areas would lie 0.2 µm apart. The arrays sign off these leaves abutted plain: nine PNP leaves in x and y in `pnp_array`, resistor leaves in x in `res_ptat` and `res_parallel`, and MiM leaves in x and y in `cap_bank7`, `cap_bank4` and the arrays' outer rows. No signed-off cell holds a mirrored PNP or MiM leaf, or resistor leaves abutted in y, so those rules rest on the spacings given under Design.

Magic grows some layers past the box when it writes GDS. `make overhang` measures them with KLayout in the GDS that `make leaves` writes, for the cells and layers listed in `tests/cases/overhang.tsv`. The table below is its output at commit 6c76053. The rows of the two ZTC units come from the same command on the change that adds them, and their psdm figure at the top moves with W. Each figure is how far the layer reaches past that side of the box in µm, and a negative figure means that it stays inside. The row `any` gives, for each side, the layer of the leaf that reaches furthest, named in brackets.

| Cell | Layer | Left | Bottom | Right | Top |
|---|---|---|---|---|---|
| `nfet_01v8_unit` | psdm | 0.125 | -0.055 | 0.125 | -1.655 |
| `nfet_01v8_unit` | any | 0.125 (psdm) | -0.055 (psdm) | 0.125 (psdm) | -0.010 (npc) |
| `nfet_01v8_lvt_unit` | psdm | 0.125 | -0.055 | 0.125 | -2.655 |
| `nfet_01v8_lvt_unit` | any | 0.125 (psdm) | -0.055 (psdm) | 0.125 (psdm) | -0.010 (npc) |
| `nfet_03v3_nvt_unit` | hvi | 0.530 | 0.095 | 0.530 | -0.285 |
| `nfet_03v3_nvt_unit` | hvntm | 0.035 | -0.695 | 0.035 | -0.285 |
| `nfet_03v3_nvt_unit` | any | 0.530 (hvi) | 0.095 (hvi) | 0.530 (hvi) | -0.010 (npc) |
| `pfet_01v8_unit` | nwell | 0.000 | 0.000 | 0.000 | 0.000 |
| `pfet_01v8_unit` | any | 0.000 (li1) | 0.000 (nwell) | 0.000 (li1) | 0.000 (nwell) |
| `nfet_01v8_ztc_unit` | psdm | 0.125 | -0.055 | 0.125 | -1.870 |
| `nfet_01v8_ztc_unit` | any | 0.125 (psdm) | -0.055 (psdm) | 0.125 (psdm) | -0.010 (npc) |
| `nfet_01v8_lvt_ztc_unit` | psdm | 0.125 | -0.055 | 0.125 | -1.510 |
| `nfet_01v8_lvt_ztc_unit` | any | 0.125 (psdm) | -0.055 (psdm) | 0.125 (psdm) | -0.010 (npc) |
| `pnp_05v5_unit` | psdm | 0.125 | 0.125 | 0.125 | 0.125 |
| `pnp_05v5_unit` | pnp | 0.000 | 0.000 | 0.000 | 0.000 |
| `pnp_05v5_unit` | any | 0.125 (psdm) | 0.125 (psdm) | 0.125 (psdm) | 0.125 (psdm) |
| `res_xhigh_po_unit` | psdm | 0.125 | -0.055 | 0.125 | -0.190 |
| `res_xhigh_po_unit` | urpm | -0.420 | -0.750 | -0.420 | -0.100 |
| `res_xhigh_po_unit` | any | 0.125 (psdm) | -0.055 (psdm) | 0.125 (psdm) | -0.100 (urpm) |
| `cap_mim_m3_1_unit` | any | -0.600 (met3) | -0.600 (met3) | -0.600 (met3) | -0.600 (met3) |

So thin-oxide devices placed beside the native unit keep their rule spacing from its thick oxide (hvi), which reaches past three sides of its box. Abutted pfet leaves share one n-well. Nothing of the MiM leaf lies outside its box.

## Sign-off

`signoff run signoff/primitives.toml` runs DRC (Magic's full rules and the kit's KLayout deck), LVS against the subcircuit beside each `.mag`, and extraction on each leaf. Its `leaf` bench simulates each leaf's extracted netlist at the three corners and prints measured rows that gate nothing. These are the MOS gate voltages, diode-connected at 1 µA, the PNP's emitter-base voltage at 1 µA with base and collector at 0 V, the resistor's value with 1 µA through it and its body at 0 V, and the MiM's capacitance from its AC current at 1 MHz with the bottom plate at 0 V. It also signs off one test tile of each MOS leaf, `tile_<leaf>`, which `layout/lib/leaf_tile.py` builds into `build/mag/` from the leaf's box and pins. A tile holds nine units: two plain rows of three whose third column is mirrored in x, and a row below mirrored in y with its body rails facing the first row's. Its schematic is `cells/tile_<leaf>.spice`. So the tiles hold every abutment that this section allows for MOS leaves.

`signoff run signoff/primitives.toml` at commit 22e7616 measured these rows on the new leaves.

| Row | tt | ss | ff |
|---|---|---|---|
| `leaf_veb_pnp` (mV) | 679.57 | 683.72 | 674.76 |
| `leaf_r_res` (kΩ) | 13.512 | 15.536 | 11.489 |
| `leaf_c_mim` (fF) | 216.31 | 244.32 | 190.23 |

The resistor's tt row is the ngspice value above. The MiM's tt row is the model's 206.0 fF for a capm of 10 x 10 µm, widened by 0.15 µm, plus the plate overlap above and 1.4 fF from the top plate to the substrate.
