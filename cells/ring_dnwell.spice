* Deep n-well ring around one nfet_01v8_lvt_unit with its isolated body B
.subckt ring_dnwell VDD VSS D G S B
X1 D G S B nfet_01v8_lvt_unit
.ends
