magic
tech sky130A
magscale 1 2
timestamp 0
<< nbase >>
rect 128 128 1104 1104
<< pdiff >>
rect 276 276 956 956
<< psubdiff >>
rect 0 0 1232 74
rect 0 1158 1232 1232
rect 0 74 74 1158
rect 1158 74 1232 1158
<< nsubdiff >>
rect 164 164 1068 222
rect 164 1010 1068 1068
rect 164 222 222 1010
rect 1010 222 1068 1010
<< locali >>
rect 0 0 1232 74
rect 0 1158 1232 1232
rect 0 74 74 1158
rect 1158 74 1232 1158
rect 164 164 1068 222
rect 164 1010 1068 1068
rect 164 222 222 1010
rect 1010 222 1068 1010
rect 276 276 956 956
<< metal1 >>
rect 0 0 1232 74
rect 0 1158 1232 1232
rect 0 74 74 1158
rect 1158 74 1232 1158
rect 164 164 1068 222
rect 164 1010 1068 1068
rect 164 222 222 1010
rect 1010 222 1068 1010
rect 280 280 952 952
<< pdiffc >>
rect 292 292 940 940
<< psubdiffcont >>
rect 24 20 1208 54
rect 24 1178 1208 1212
rect 20 94 54 1138
rect 1178 94 1212 1138
<< nsubdiffcont >>
rect 188 176 1044 210
rect 188 1022 1044 1056
rect 176 250 210 982
rect 1022 250 1056 982
<< viali >>
rect 24 20 1208 54
rect 24 1178 1208 1212
rect 20 94 54 1138
rect 1178 94 1212 1138
rect 188 176 1044 210
rect 188 1022 1044 1056
rect 176 250 210 982
rect 1022 250 1056 982
rect 292 292 940 940
<< labels >>
flabel metal1 s 0 0 1232 74 0 FreeSans 160 0 0 0 C
port 1 nsew ground bidirectional
flabel metal1 s 164 164 1068 222 0 FreeSans 160 0 0 0 B
port 2 nsew signal bidirectional
flabel metal1 s 280 280 952 952 0 FreeSans 160 0 0 0 E
port 3 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 1232 1232
<< end >>
