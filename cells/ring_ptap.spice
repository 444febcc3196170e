* p-tap ring around one nfet_01v8_unit
.subckt ring_ptap VSS D G S
X1 D G S VSS nfet_01v8_unit
.ends
