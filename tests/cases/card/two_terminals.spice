* a resistor instance with its substrate terminal lost
.subckt divider TOP MID VSS
XR1 TOP MID sky130_fd_pr__res_xhigh_po_1p41 l=9.115
.ends divider
