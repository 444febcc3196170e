magic
tech sky130A
magscale 1 2
timestamp 0
<< nfet >>
rect 86 156 286 356
<< ndiff >>
rect 28 156 86 356
rect 286 156 344 356
<< psubdiff >>
rect 0 36 372 94
<< poly >>
rect 86 130 286 156
rect 86 356 286 444
<< locali >>
rect 0 36 372 94
rect 40 152 74 360
rect 298 152 332 360
rect 108 378 264 444
<< metal1 >>
rect 0 36 372 94
rect 34 156 80 356
rect 292 156 338 356
rect 118 382 254 440
<< ndiffc >>
rect 40 168 74 344
rect 298 168 332 344
<< psubdiffcont >>
rect 24 48 348 82
<< polycont >>
rect 124 394 248 428
<< viali >>
rect 24 48 348 82
rect 40 168 74 344
rect 298 168 332 344
rect 124 394 248 428
<< labels >>
flabel metal1 s 292 156 338 356 0 FreeSans 160 0 0 0 D
port 1 nsew signal bidirectional
flabel metal1 s 118 382 254 440 0 FreeSans 160 0 0 0 G
port 2 nsew signal bidirectional
flabel metal1 s 34 156 80 356 0 FreeSans 160 0 0 0 S
port 3 nsew signal bidirectional
flabel metal1 s 0 36 372 94 0 FreeSans 160 0 0 0 B
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 372 450
<< end >>
