magic
tech sky130A
magscale 1 2
timestamp 0
<< xpolyres >>
rect 124 622 406 2413
<< xpolycontact >>
rect 124 190 406 622
rect 124 2413 406 2845
<< psubdiff >>
rect 0 36 530 94
<< locali >>
rect 0 36 530 94
rect 124 190 406 622
rect 124 2413 406 2845
<< metal1 >>
rect 0 36 530 94
rect 124 190 406 622
rect 124 2413 406 2845
<< psubdiffcont >>
rect 24 48 506 82
<< viali >>
rect 24 48 506 82
rect 136 202 394 610
rect 136 2425 394 2833
<< labels >>
flabel metal1 s 124 2413 406 2845 0 FreeSans 160 0 0 0 R1
port 1 nsew signal bidirectional
flabel metal1 s 124 190 406 622 0 FreeSans 160 0 0 0 R2
port 2 nsew signal bidirectional
flabel metal1 s 0 36 530 94 0 FreeSans 160 0 0 0 B
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 530 2905
<< end >>
