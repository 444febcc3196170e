* Three capacitors of 4, 2 and 1 cap_mim_m3_1_unit, the 3 x 3 grid filled with two dummies
* Five rows of five units: the nine of the grid inside a ring of 16 dummies, every dummy shorted on VSS
.subckt cap_three TOP1 BOTTOM1 TOP2 BOTTOM2 TOP3 BOTTOM3 VSS
X1 TOP1 BOTTOM1 cap_mim_m3_1_unit
X2 TOP1 BOTTOM1 cap_mim_m3_1_unit
X3 TOP1 BOTTOM1 cap_mim_m3_1_unit
X4 TOP1 BOTTOM1 cap_mim_m3_1_unit
X5 TOP2 BOTTOM2 cap_mim_m3_1_unit
X6 TOP2 BOTTOM2 cap_mim_m3_1_unit
X7 TOP3 BOTTOM3 cap_mim_m3_1_unit
X8 VSS VSS cap_mim_m3_1_unit
X9 VSS VSS cap_mim_m3_1_unit
X10 VSS VSS cap_mim_m3_1_unit
X11 VSS VSS cap_mim_m3_1_unit
X12 VSS VSS cap_mim_m3_1_unit
X13 VSS VSS cap_mim_m3_1_unit
X14 VSS VSS cap_mim_m3_1_unit
X15 VSS VSS cap_mim_m3_1_unit
X16 VSS VSS cap_mim_m3_1_unit
X17 VSS VSS cap_mim_m3_1_unit
X18 VSS VSS cap_mim_m3_1_unit
X19 VSS VSS cap_mim_m3_1_unit
X20 VSS VSS cap_mim_m3_1_unit
X21 VSS VSS cap_mim_m3_1_unit
X22 VSS VSS cap_mim_m3_1_unit
X23 VSS VSS cap_mim_m3_1_unit
X24 VSS VSS cap_mim_m3_1_unit
X25 VSS VSS cap_mim_m3_1_unit
.ends
