* A plain bank of seven cap_mim_m3_1_unit in parallel, without dummies
.subckt cap_bank7 TOP1 BOTTOM1
X1 TOP1 BOTTOM1 cap_mim_m3_1_unit
X2 TOP1 BOTTOM1 cap_mim_m3_1_unit
X3 TOP1 BOTTOM1 cap_mim_m3_1_unit
X4 TOP1 BOTTOM1 cap_mim_m3_1_unit
X5 TOP1 BOTTOM1 cap_mim_m3_1_unit
X6 TOP1 BOTTOM1 cap_mim_m3_1_unit
X7 TOP1 BOTTOM1 cap_mim_m3_1_unit
.ends
