* Interdigitated pair of nfet_01v8_lvt_unit, four units per side, D ABBA ABBA D
.subckt pair_lvt DA GA DB GB S VSS
X1 VSS VSS VSS VSS nfet_01v8_lvt_unit
X2 DA GA S VSS nfet_01v8_lvt_unit
X3 DB GB S VSS nfet_01v8_lvt_unit
X4 DB GB S VSS nfet_01v8_lvt_unit
X5 DA GA S VSS nfet_01v8_lvt_unit
X6 DA GA S VSS nfet_01v8_lvt_unit
X7 DB GB S VSS nfet_01v8_lvt_unit
X8 DB GB S VSS nfet_01v8_lvt_unit
X9 DA GA S VSS nfet_01v8_lvt_unit
X10 VSS VSS VSS VSS nfet_01v8_lvt_unit
.ends
