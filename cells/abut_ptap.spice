* Three abutted p-tap rings around nfet_01v8_unit, one shared VSS rail
.subckt abut_ptap VSS D1 G1 S1 D2 G2 S2 D3 G3 S3
X1 D1 G1 S1 VSS nfet_01v8_unit
X2 D2 G2 S2 VSS nfet_01v8_unit
X3 D3 G3 S3 VSS nfet_01v8_unit
.ends
