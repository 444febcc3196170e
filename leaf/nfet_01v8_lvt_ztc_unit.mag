magic
tech sky130A
magscale 1 2
timestamp 0
<< nfetlvt >>
rect 86 156 886 327
<< ndiff >>
rect 28 156 86 327
rect 886 156 944 327
<< psubdiff >>
rect 0 36 972 94
<< poly >>
rect 86 130 886 156
rect 86 327 886 415
<< locali >>
rect 0 36 972 94
rect 40 152 74 331
rect 898 152 932 331
rect 108 349 864 415
<< metal1 >>
rect 0 36 972 94
rect 34 156 80 327
rect 892 156 938 327
rect 118 353 854 411
<< ndiffc >>
rect 40 168 74 315
rect 898 168 932 315
<< psubdiffcont >>
rect 24 48 948 82
<< polycont >>
rect 124 365 848 399
<< viali >>
rect 24 48 948 82
rect 40 168 74 315
rect 898 168 932 315
rect 124 365 848 399
<< labels >>
flabel metal1 s 892 156 938 327 0 FreeSans 160 0 0 0 D
port 1 nsew signal bidirectional
flabel metal1 s 118 353 854 411 0 FreeSans 160 0 0 0 G
port 2 nsew signal bidirectional
flabel metal1 s 34 156 80 327 0 FreeSans 160 0 0 0 S
port 3 nsew signal bidirectional
flabel metal1 s 0 36 972 94 0 FreeSans 160 0 0 0 B
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 972 421
<< end >>
