Mirror ratio of D3 to D1, D1 diode-connected at 1 uA, every output held at 0.75 V
Vdd vdd 0 {vdd}
Vin d1 in 0
Iin in 0 1u
V2 d2 0 0.75
V3 d3 0 0.75
V4 d4 0 0.75
V5 d5 0 0.75
Xdut d1 d2 d3 d4 d5 d1 vdd vdd 0 mirror_pfet
.control
set num_threads=1
op
let ratio = i(v3)/i(vin)
print ratio
.endc
.end
