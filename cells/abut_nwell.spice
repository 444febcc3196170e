* Three abutted n-well rings around pfet_01v8_unit, each well its own VDD
.subckt abut_nwell VSS VDD1 D1 G1 S1 VDD2 D2 G2 S2 VDD3 D3 G3 S3
X1 D1 G1 S1 VDD1 pfet_01v8_unit
X2 D2 G2 S2 VDD2 pfet_01v8_unit
X3 D3 G3 S3 VDD3 pfet_01v8_unit
.ends
