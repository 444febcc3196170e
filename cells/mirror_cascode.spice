* Cascoded common-centroid mirror of pfet_01v8_unit at 2:2:1:1:1, two units a step
* Six rows of nine units: 14 mirror units, 14 cascode units above them and 26 dummies
.subckt mirror_cascode O1 O2 O3 O4 O5 D1 D2 D3 D4 D5 G CG S VDD VSS
X1 D1 G S VDD pfet_01v8_unit
X2 D1 G S VDD pfet_01v8_unit
X3 D1 G S VDD pfet_01v8_unit
X4 D1 G S VDD pfet_01v8_unit
X5 D2 G S VDD pfet_01v8_unit
X6 D2 G S VDD pfet_01v8_unit
X7 D2 G S VDD pfet_01v8_unit
X8 D2 G S VDD pfet_01v8_unit
X9 D3 G S VDD pfet_01v8_unit
X10 D3 G S VDD pfet_01v8_unit
X11 D4 G S VDD pfet_01v8_unit
X12 D4 G S VDD pfet_01v8_unit
X13 D5 G S VDD pfet_01v8_unit
X14 D5 G S VDD pfet_01v8_unit
X15 O1 CG D1 VDD pfet_01v8_unit
X16 O1 CG D1 VDD pfet_01v8_unit
X17 O1 CG D1 VDD pfet_01v8_unit
X18 O1 CG D1 VDD pfet_01v8_unit
X19 O2 CG D2 VDD pfet_01v8_unit
X20 O2 CG D2 VDD pfet_01v8_unit
X21 O2 CG D2 VDD pfet_01v8_unit
X22 O2 CG D2 VDD pfet_01v8_unit
X23 O3 CG D3 VDD pfet_01v8_unit
X24 O3 CG D3 VDD pfet_01v8_unit
X25 O4 CG D4 VDD pfet_01v8_unit
X26 O4 CG D4 VDD pfet_01v8_unit
X27 O5 CG D5 VDD pfet_01v8_unit
X28 O5 CG D5 VDD pfet_01v8_unit
X29 VDD VDD VDD VDD pfet_01v8_unit
X30 VDD VDD VDD VDD pfet_01v8_unit
X31 VDD VDD VDD VDD pfet_01v8_unit
X32 VDD VDD VDD VDD pfet_01v8_unit
X33 VDD VDD VDD VDD pfet_01v8_unit
X34 VDD VDD VDD VDD pfet_01v8_unit
X35 VDD VDD VDD VDD pfet_01v8_unit
X36 VDD VDD VDD VDD pfet_01v8_unit
X37 VDD VDD VDD VDD pfet_01v8_unit
X38 VDD VDD VDD VDD pfet_01v8_unit
X39 VDD VDD VDD VDD pfet_01v8_unit
X40 VDD VDD VDD VDD pfet_01v8_unit
X41 VDD VDD VDD VDD pfet_01v8_unit
X42 VDD VDD VDD VDD pfet_01v8_unit
X43 VDD VDD VDD VDD pfet_01v8_unit
X44 VDD VDD VDD VDD pfet_01v8_unit
X45 VDD VDD VDD VDD pfet_01v8_unit
X46 VDD VDD VDD VDD pfet_01v8_unit
X47 VDD VDD VDD VDD pfet_01v8_unit
X48 VDD VDD VDD VDD pfet_01v8_unit
X49 VDD VDD VDD VDD pfet_01v8_unit
X50 VDD VDD VDD VDD pfet_01v8_unit
X51 VDD VDD VDD VDD pfet_01v8_unit
X52 VDD VDD VDD VDD pfet_01v8_unit
X53 VDD VDD VDD VDD pfet_01v8_unit
X54 VDD VDD VDD VDD pfet_01v8_unit
.ends
