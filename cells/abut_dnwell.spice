* Three abutted deep n-well rings around nfet_01v8_lvt_unit, each body isolated
.subckt abut_dnwell VSS VDD1 D1 G1 S1 B1 VDD2 D2 G2 S2 B2 VDD3 D3 G3 S3 B3
X1 D1 G1 S1 B1 nfet_01v8_lvt_unit
X2 D2 G2 S2 B2 nfet_01v8_lvt_unit
X3 D3 G3 S3 B3 nfet_01v8_lvt_unit
.ends
