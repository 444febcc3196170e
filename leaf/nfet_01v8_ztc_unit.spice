* nfet_01v8 ZTC unit, W 1.215 L 6, one finger
.subckt nfet_01v8_ztc_unit D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=1.215 l=6
.ends
