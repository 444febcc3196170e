* A mirror with a mirror abutted in x and a mirror abutted in y, one VSS rail
.subckt abut_mirror_mirror D1_1 D2_1 D3_1 D4_1 D5_1 G_1 S_1 VDD_1 D1_2 D2_2 D3_2 D4_2 D5_2 G_2 S_2 VDD_2
+ D1_3 D2_3 D3_3 D4_3 D5_3 G_3 S_3 VDD_3 VSS
X1 D1_1 D2_1 D3_1 D4_1 D5_1 G_1 S_1 VDD_1 VSS mirror_pfet
X2 D1_2 D2_2 D3_2 D4_2 D5_2 G_2 S_2 VDD_2 VSS mirror_pfet
X3 D1_3 D2_3 D3_3 D4_3 D5_3 G_3 S_3 VDD_3 VSS mirror_pfet
.ends
