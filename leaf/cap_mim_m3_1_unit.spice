* cap_mim_m3_1 unit, 10 x 10, top plate first
.subckt cap_mim_m3_1_unit C1 C2
XC1 C1 C2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
