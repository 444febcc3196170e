* n-well ring around one pfet_01v8_unit; the ring's n-tap is the pfet body
.subckt ring_nwell VDD VSS D G S
X1 D G S VDD pfet_01v8_unit
.ends
