* Interdigitated pair of nfet_03v3_nvt_unit, two chains of two units per side
.subckt pair_native DA GA DB GB S VSS
X1 VSS VSS VSS VSS nfet_03v3_nvt_unit
X2 A1 GA S VSS nfet_03v3_nvt_unit
X3 DA GA A1 VSS nfet_03v3_nvt_unit
X4 B1 GB S VSS nfet_03v3_nvt_unit
X5 DB GB B1 VSS nfet_03v3_nvt_unit
X6 B2 GB S VSS nfet_03v3_nvt_unit
X7 DB GB B2 VSS nfet_03v3_nvt_unit
X8 A2 GA S VSS nfet_03v3_nvt_unit
X9 DA GA A2 VSS nfet_03v3_nvt_unit
X10 VSS VSS VSS VSS nfet_03v3_nvt_unit
.ends
