magic
tech sky130A
magscale 1 2
timestamp 0
<< nnfet >>
rect 92 176 272 316
<< mvndiff >>
rect 30 176 92 316
rect 272 176 334 316
<< mvpsubdiff >>
rect 0 36 364 94
<< poly >>
rect 92 150 272 176
rect 92 316 272 404
<< locali >>
rect 0 36 364 94
rect 42 168 76 324
rect 288 168 322 324
rect 110 338 254 404
<< metal1 >>
rect 0 36 364 94
rect 36 176 82 316
rect 282 176 328 316
rect 120 342 244 400
<< mvndiffc >>
rect 42 188 76 304
rect 288 188 322 304
<< mvpsubdiffcont >>
rect 24 48 340 82
<< polycont >>
rect 126 354 238 388
<< viali >>
rect 24 48 340 82
rect 42 188 76 304
rect 288 188 322 304
rect 126 354 238 388
<< labels >>
flabel metal1 s 282 176 328 316 0 FreeSans 160 0 0 0 D
port 1 nsew signal bidirectional
flabel metal1 s 120 342 244 400 0 FreeSans 160 0 0 0 G
port 2 nsew signal bidirectional
flabel metal1 s 36 176 82 316 0 FreeSans 160 0 0 0 S
port 3 nsew signal bidirectional
flabel metal1 s 0 36 364 94 0 FreeSans 160 0 0 0 B
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 364 410
<< end >>
