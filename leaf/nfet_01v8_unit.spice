* nfet_01v8 unit, W 1 L 1, one finger
.subckt nfet_01v8_unit D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
