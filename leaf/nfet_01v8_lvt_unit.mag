magic
tech sky130A
magscale 1 2
timestamp 0
<< nfetlvt >>
rect 86 156 486 556
<< ndiff >>
rect 28 156 86 556
rect 486 156 544 556
<< psubdiff >>
rect 0 36 572 94
<< poly >>
rect 86 130 486 156
rect 86 556 486 644
<< locali >>
rect 0 36 572 94
rect 40 152 74 560
rect 498 152 532 560
rect 108 578 464 644
<< metal1 >>
rect 0 36 572 94
rect 34 156 80 556
rect 492 156 538 556
rect 118 582 454 640
<< ndiffc >>
rect 40 168 74 544
rect 498 168 532 544
<< psubdiffcont >>
rect 24 48 548 82
<< polycont >>
rect 124 594 448 628
<< viali >>
rect 24 48 548 82
rect 40 168 74 544
rect 498 168 532 544
rect 124 594 448 628
<< labels >>
flabel metal1 s 492 156 538 556 0 FreeSans 160 0 0 0 D
port 1 nsew signal bidirectional
flabel metal1 s 118 582 454 640 0 FreeSans 160 0 0 0 G
port 2 nsew signal bidirectional
flabel metal1 s 34 156 80 556 0 FreeSans 160 0 0 0 S
port 3 nsew signal bidirectional
flabel metal1 s 0 36 572 94 0 FreeSans 160 0 0 0 B
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 572 650
<< end >>
