* A ptap, an nwell and a dnwell ring abutted on one VSS rail
.subckt abut_kinds VSS D1 G1 S1 VDD2 D2 G2 S2 VDD3 D3 G3 S3 B3
X1 D1 G1 S1 VSS nfet_01v8_unit
X2 D2 G2 S2 VDD2 pfet_01v8_unit
X3 D3 G3 S3 B3 nfet_01v8_lvt_unit
.ends
