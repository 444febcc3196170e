* a netlist with no res_xhigh_po
.subckt diode A VSS
XM1 A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XR1 A VSS VSS sky130_fd_pr__res_high_po_1p41 l=9.115
.ends diode
