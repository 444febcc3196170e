* res_xhigh_po_1p41 unit, body 8.955 drawn, model l 9.115
.subckt res_xhigh_po_unit R1 R2 B
XR1 R1 R2 B sky130_fd_pr__res_xhigh_po_1p41 l=9.115
.ends
