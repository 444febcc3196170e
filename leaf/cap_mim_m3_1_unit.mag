magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect 120 120 2176 2176
<< mimcap >>
rect 148 148 2148 2148
<< mimcapcontact >>
rect 164 164 2132 2132
<< metal4 >>
rect 148 148 2148 2148
<< labels >>
flabel metal4 s 148 148 2148 2148 0 FreeSans 160 0 0 0 C1
port 1 nsew signal bidirectional
flabel metal3 s 120 120 2176 2176 0 FreeSans 160 0 0 0 C2
port 2 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 2296 2296
<< end >>
