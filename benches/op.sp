Reference at its operating point: supply current and the three outputs
Vdd vdd 0 {vdd}
Xdut vdd 0 vref_svt vref_lvt vref_nvt pbias pcasc bias_ok ztcref
Btemp temp_c 0 V=temper
.control
set num_threads=1
op
source benches/check.ctl
if $?check_miss
  echo op: no figures, the operating point failed its check
else
  let idd_ua = -1e6*i(vdd)
  print idd_ua v(vref_svt) v(vref_lvt) v(vref_nvt)
end
.endc
.end
