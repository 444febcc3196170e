magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 588 660
<< pfet >>
rect 94 156 494 556
<< pdiff >>
rect 36 156 94 556
rect 494 156 552 556
<< nsubdiff >>
rect 36 36 552 94
<< poly >>
rect 94 130 494 156
rect 94 556 494 654
<< locali >>
rect 0 36 588 94
rect 48 152 82 560
rect 506 152 540 560
rect 116 588 472 654
<< metal1 >>
rect 0 36 588 94
rect 42 156 88 556
rect 500 156 546 556
rect 126 592 462 650
<< pdiffc >>
rect 48 168 82 544
rect 506 168 540 544
<< nsubdiffcont >>
rect 60 48 528 82
<< polycont >>
rect 132 604 456 638
<< viali >>
rect 60 48 528 82
rect 48 168 82 544
rect 506 168 540 544
rect 132 604 456 638
<< labels >>
flabel metal1 s 500 156 546 556 0 FreeSans 160 0 0 0 D
port 1 nsew signal bidirectional
flabel metal1 s 126 592 462 650 0 FreeSans 160 0 0 0 G
port 2 nsew signal bidirectional
flabel metal1 s 42 156 88 556 0 FreeSans 160 0 0 0 S
port 3 nsew signal bidirectional
flabel metal1 s 0 36 588 94 0 FreeSans 160 0 0 0 B
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 588 660
<< end >>
