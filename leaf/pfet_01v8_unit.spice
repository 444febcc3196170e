* pfet_01v8 unit, W 2 L 2, one finger
.subckt pfet_01v8_unit D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 w=2 l=2
.ends
