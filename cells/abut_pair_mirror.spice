* A mirror with a pair abutted in x and a pair abutted in y, one VSS rail
.subckt abut_pair_mirror D1_1 D2_1 D3_1 D4_1 D5_1 G_1 S_1 VDD_1 DA_2 GA_2 DB_2 GB_2 S_2 DA_3 GA_3 DB_3 GB_3 S_3 VSS
X1 D1_1 D2_1 D3_1 D4_1 D5_1 G_1 S_1 VDD_1 VSS mirror_pfet
X2 DA_2 GA_2 DB_2 GB_2 S_2 VSS pair_lvt
X3 DA_3 GA_3 DB_3 GB_3 S_3 VSS pair_lvt
.ends
