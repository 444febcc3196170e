*ng_script
* Operating-point check of the reference, sourced after each operating point, which sets check_miss on a miss
* A deck may set check_core_limit and check_offset_limit first; they default to 5 % and 1 mV.
if $?check_core_limit
else
  set check_core_limit = 0.05
end
if $?check_offset_limit
else
  set check_offset_limit = 1e-3
end
let check_phit = 1.380649e-23*(v(temp_c)+273.15)/1.602176634e-19
let check_core = vecmax(abs((v(xdut.top)-v(xdut.xcore.e8))/(check_phit*ln(8)) - 1))
let check_offset = vecmax(abs(v(xdut.top)-v(xdut.e1)))
source benches/rails.ctl
* The core current near phit ln 8 / R, the offset within its limit, every node within 0.3 V of the rails.
* The miss stands unless every figure was computed and holds, so a missing node fails the point too.
set check_miss
if (check_core lt $check_core_limit) and (check_offset lt $check_offset_limit) and (check_high lt 0.3) and (check_low gt -0.3)
  unset check_miss
else
  echo check failed at $&v(temp_c) C, $&v(vdd) V: core $&check_core offset $&check_offset above VDD $&check_high lowest $&check_low
end
