* two resistor units of the schematic's form and one of the form an extraction may write
.subckt divider TOP MID VSS
XR1 TOP R12 VSS sky130_fd_pr__res_xhigh_po_1p41 l=9.115
XR2 R12 MID VSS sky130_fd_pr__res_xhigh_po
+ w=1.41 l = 9.115 ; a comment at the end
XM1 MID MID VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends divider
