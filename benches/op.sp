Reference at its operating point: supply current and the three outputs
Vdd vdd 0 {vdd}
Xdut vdd 0 vref_svt vref_lvt vref_nvt pbias pcasc bias_ok ztcref
Btemp temp_c 0 V=temper
* Near the running state at tt and 27 C, so that the solve does not wander into a false state of the kit's resistor
.nodeset v(xdut.top)=0.68 v(xdut.e1)=0.68 v(xdut.xcore.e8)=0.625 v(pbias)=0.755 v(pcasc)=0.015
.nodeset v(xdut.nbias)=0.525 v(xdut.stage1)=0.79 v(xdut.xstartup.kick)=0
.nodeset v(vref_svt)=0.69 v(vref_lvt)=0.58 v(vref_nvt)=0.22
.control
set num_threads=1
op
source benches/check.ctl
* Source stepping can end in a false state of the kit's resistor, and a tighter tolerance takes another path.
if $?check_miss
  option reltol=1e-5
  op
  source benches/check.ctl
end
if $?check_miss
  echo op: no figures, the operating point failed its check
else
  let idd_ua = -1e6*i(vdd)
  print idd_ua v(vref_svt) v(vref_lvt) v(vref_nvt)
end
.endc
.end
