* nfet_01v8_lvt ZTC unit, W 0.855 L 4, one finger
.subckt nfet_01v8_lvt_ztc_unit D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt w=0.855 l=4
.ends
