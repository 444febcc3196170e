* Test tile of nfet_01v8_lvt_ztc_unit: nine units, one body
.subckt tile_nfet_01v8_lvt_ztc_unit B D1 G1 S1 D2 G2 S2 D3 G3 S3 D4 G4 S4 D5 G5 S5 D6 G6 S6 D7 G7 S7 D8 G8 S8 D9 G9 S9
X1 D1 G1 S1 B nfet_01v8_lvt_ztc_unit
X2 D2 G2 S2 B nfet_01v8_lvt_ztc_unit
X3 D3 G3 S3 B nfet_01v8_lvt_ztc_unit
X4 D4 G4 S4 B nfet_01v8_lvt_ztc_unit
X5 D5 G5 S5 B nfet_01v8_lvt_ztc_unit
X6 D6 G6 S6 B nfet_01v8_lvt_ztc_unit
X7 D7 G7 S7 B nfet_01v8_lvt_ztc_unit
X8 D8 G8 S8 B nfet_01v8_lvt_ztc_unit
X9 D9 G9 S9 B nfet_01v8_lvt_ztc_unit
.ends
