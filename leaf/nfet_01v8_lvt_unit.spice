* nfet_01v8_lvt unit, W 2 L 2, one finger
.subckt nfet_01v8_lvt_unit D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=2
.ends
