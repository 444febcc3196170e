* a resistor instance with a word after its parameters
.subckt divider TOP MID VSS
XR1 TOP MID VSS sky130_fd_pr__res_xhigh_po_1p41 l=9.115 VSS
.ends divider
