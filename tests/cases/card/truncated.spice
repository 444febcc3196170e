* a netlist cut short inside its subcircuit
.subckt divider TOP MID VSS
XR1 TOP R12 VSS sky130_fd_pr__res_xhigh_po_1p41 l=9.115
XR2 R12 MID VSS sky130_fd_pr__res_xhigh_po_1p41
