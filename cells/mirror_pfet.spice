* Common-centroid mirror of pfet_01v8_unit at 2:2:1:1:1, two units a step
* Four rows of nine units: 14 active units inside a ring of 22 dummies
.subckt mirror_pfet D1 D2 D3 D4 D5 G S VDD VSS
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
X15 VDD VDD VDD VDD pfet_01v8_unit
X16 VDD VDD VDD VDD pfet_01v8_unit
X17 VDD VDD VDD VDD pfet_01v8_unit
X18 VDD VDD VDD VDD pfet_01v8_unit
X19 VDD VDD VDD VDD pfet_01v8_unit
X20 VDD VDD VDD VDD pfet_01v8_unit
X21 VDD VDD VDD VDD pfet_01v8_unit
X22 VDD VDD VDD VDD pfet_01v8_unit
X23 VDD VDD VDD VDD pfet_01v8_unit
X24 VDD VDD VDD VDD pfet_01v8_unit
X25 VDD VDD VDD VDD pfet_01v8_unit
X26 VDD VDD VDD VDD pfet_01v8_unit
X27 VDD VDD VDD VDD pfet_01v8_unit
X28 VDD VDD VDD VDD pfet_01v8_unit
X29 VDD VDD VDD VDD pfet_01v8_unit
X30 VDD VDD VDD VDD pfet_01v8_unit
X31 VDD VDD VDD VDD pfet_01v8_unit
X32 VDD VDD VDD VDD pfet_01v8_unit
X33 VDD VDD VDD VDD pfet_01v8_unit
X34 VDD VDD VDD VDD pfet_01v8_unit
X35 VDD VDD VDD VDD pfet_01v8_unit
X36 VDD VDD VDD VDD pfet_01v8_unit
.ends
