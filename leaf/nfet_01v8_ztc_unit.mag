magic
tech sky130A
magscale 1 2
timestamp 0
<< nfet >>
rect 86 156 1286 399
<< ndiff >>
rect 28 156 86 399
rect 1286 156 1344 399
<< psubdiff >>
rect 0 36 1372 94
<< poly >>
rect 86 130 1286 156
rect 86 399 1286 487
<< locali >>
rect 0 36 1372 94
rect 40 152 74 403
rect 1298 152 1332 403
rect 108 421 1264 487
<< metal1 >>
rect 0 36 1372 94
rect 34 156 80 399
rect 1292 156 1338 399
rect 118 425 1254 483
<< ndiffc >>
rect 40 168 74 387
rect 1298 168 1332 387
<< psubdiffcont >>
rect 24 48 1348 82
<< polycont >>
rect 124 437 1248 471
<< viali >>
rect 24 48 1348 82
rect 40 168 74 387
rect 1298 168 1332 387
rect 124 437 1248 471
<< labels >>
flabel metal1 s 1292 156 1338 399 0 FreeSans 160 0 0 0 D
port 1 nsew signal bidirectional
flabel metal1 s 118 425 1254 483 0 FreeSans 160 0 0 0 G
port 2 nsew signal bidirectional
flabel metal1 s 34 156 80 399 0 FreeSans 160 0 0 0 S
port 3 nsew signal bidirectional
flabel metal1 s 0 36 1372 94 0 FreeSans 160 0 0 0 B
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1372 493
<< end >>
