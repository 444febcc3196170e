* Each ring kind at the least space that its contents allow, abutted in x
* The NMOS leaf in the n-well ring sits on the substrate, so its body is VSS.
.subckt least_spaces VSS D1 G1 S1 D2 G2 S2 VDD2 D3 G3 S3 B3 VDD3 DA_4 GA_4 DB_4 GB_4 S_4
+ DA_5 GA_5 DB_5 GB_5 S_5 B_5 VDD_5 R1_6 R2_6
X1 D1 G1 S1 VSS nfet_01v8_unit
X2 D2 G2 S2 VSS nfet_01v8_unit
X3 D3 G3 S3 B3 nfet_01v8_lvt_unit
X4 VSS VSS VSS VSS nfet_03v3_nvt_unit
X5 DA_4 GA_4 S_4 VSS nfet_03v3_nvt_unit
X6 DB_4 GB_4 S_4 VSS nfet_03v3_nvt_unit
X7 DB_4 GB_4 S_4 VSS nfet_03v3_nvt_unit
X8 DA_4 GA_4 S_4 VSS nfet_03v3_nvt_unit
X9 VSS VSS VSS VSS nfet_03v3_nvt_unit
X10 B_5 B_5 B_5 B_5 nfet_03v3_nvt_unit
X11 DA_5 GA_5 S_5 B_5 nfet_03v3_nvt_unit
X12 DB_5 GB_5 S_5 B_5 nfet_03v3_nvt_unit
X13 DB_5 GB_5 S_5 B_5 nfet_03v3_nvt_unit
X14 DA_5 GA_5 S_5 B_5 nfet_03v3_nvt_unit
X15 B_5 B_5 B_5 B_5 nfet_03v3_nvt_unit
X16 VSS VSS VSS res_xhigh_po_unit
X17 R1_6 bottom VSS res_xhigh_po_unit
X18 R2_6 bottom VSS res_xhigh_po_unit
X19 VSS VSS VSS res_xhigh_po_unit
.ends
