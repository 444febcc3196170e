* A two-capacitor array of two cap_mim_m3_1_unit each in its ring of 12 dummies on VSS_1,
* a bank of four units abutted on its right and a bank of seven below
.subckt abut_caps TOP1_1 BOTTOM1_1 TOP2_1 BOTTOM2_1 VSS_1 TOP1_2 BOTTOM1_2 TOP1_3 BOTTOM1_3
X1 TOP1_1 BOTTOM1_1 cap_mim_m3_1_unit
X2 TOP1_1 BOTTOM1_1 cap_mim_m3_1_unit
X3 TOP2_1 BOTTOM2_1 cap_mim_m3_1_unit
X4 TOP2_1 BOTTOM2_1 cap_mim_m3_1_unit
X5 VSS_1 VSS_1 cap_mim_m3_1_unit
X6 VSS_1 VSS_1 cap_mim_m3_1_unit
X7 VSS_1 VSS_1 cap_mim_m3_1_unit
X8 VSS_1 VSS_1 cap_mim_m3_1_unit
X9 VSS_1 VSS_1 cap_mim_m3_1_unit
X10 VSS_1 VSS_1 cap_mim_m3_1_unit
X11 VSS_1 VSS_1 cap_mim_m3_1_unit
X12 VSS_1 VSS_1 cap_mim_m3_1_unit
X13 VSS_1 VSS_1 cap_mim_m3_1_unit
X14 VSS_1 VSS_1 cap_mim_m3_1_unit
X15 VSS_1 VSS_1 cap_mim_m3_1_unit
X16 VSS_1 VSS_1 cap_mim_m3_1_unit
X17 TOP1_2 BOTTOM1_2 cap_mim_m3_1_unit
X18 TOP1_2 BOTTOM1_2 cap_mim_m3_1_unit
X19 TOP1_2 BOTTOM1_2 cap_mim_m3_1_unit
X20 TOP1_2 BOTTOM1_2 cap_mim_m3_1_unit
X21 TOP1_3 BOTTOM1_3 cap_mim_m3_1_unit
X22 TOP1_3 BOTTOM1_3 cap_mim_m3_1_unit
X23 TOP1_3 BOTTOM1_3 cap_mim_m3_1_unit
X24 TOP1_3 BOTTOM1_3 cap_mim_m3_1_unit
X25 TOP1_3 BOTTOM1_3 cap_mim_m3_1_unit
X26 TOP1_3 BOTTOM1_3 cap_mim_m3_1_unit
X27 TOP1_3 BOTTOM1_3 cap_mim_m3_1_unit
.ends
