*ng_script
* Operating-point check of the reference, sourced after each operating point, which sets check_miss on a miss
let check_phit = 1.380649e-23*(v(temp_c)+273.15)/1.602176634e-19
let check_core = vecmax(abs((v(xdut.top)-v(xdut.xcore.e8))/(check_phit*ln(8)) - 1))
let check_offset = vecmax(abs(v(xdut.top)-v(xdut.e1)))
let check_high = -1e9
let check_low = 1e9
foreach check_node xdut.top xdut.e1 xdut.xcore.e8 xdut.xmirror.d1 xdut.xmirror.d2 xdut.xmirror.d3 xdut.xmirror.d4 xdut.xmirror.d5 pbias pcasc xdut.nbias xdut.stage1 xdut.xopamp.load xdut.xopamp.miller xdut.xopamp.tail xdut.xstartup.kick bias_ok vref_svt vref_lvt vref_nvt
  let check_value = vecmax(v($check_node) - v(vdd))
  let check_high = check_value gt check_high ? check_value : check_high
  let check_value = vecmin(v($check_node))
  let check_low = check_value lt check_low ? check_value : check_low
end
* The core current within 5 % of phit ln 8 / R, the offset below 1 mV, every node within 0.3 V of the rails.
* The miss stands unless every figure was computed and holds, so a missing node fails the point too.
set check_miss
if (check_core lt 0.05) and (check_offset lt 1e-3) and (check_high lt 0.3) and (check_low gt -0.3)
  unset check_miss
else
  echo check failed at $&v(temp_c) C, $&v(vdd) V: core $&check_core offset $&check_offset above VDD $&check_high lowest $&check_low
end
