* nfet_03v3_nvt native unit, W 0.7 L 0.9, one finger
.subckt nfet_03v3_nvt_unit D G S B
XM1 D G S B sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9
.ends
