Pair offset at 125 nA a side, both sides diode-connected
Vdd vdd 0 {vdd}
Ia vdd a 125n
Ib vdd b 125n
Xdut a a b b 0 0 pair_lvt
.control
set num_threads=1
op
let offset_mv = 1000*(v(a)-v(b))
print offset_mv
.endc
.end
