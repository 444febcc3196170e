*ng_script
* Highest node above VDD and lowest node of the reference, over every point of the current plot
let check_high = -1e9
let check_low = 1e9
foreach check_node xdut.top xdut.e1 xdut.xcore.e8 xdut.xmirror.d1 xdut.xmirror.d2 xdut.xmirror.d3 xdut.xmirror.d4 xdut.xmirror.d5 pbias pcasc xdut.nbias xdut.stage1 xdut.xopamp.load xdut.xopamp.miller xdut.xopamp.tail xdut.xstartup.kick bias_ok vref_svt vref_lvt vref_nvt
  let check_value = vecmax(v($check_node) - v(vdd))
  let check_high = check_value gt check_high ? check_value : check_high
  let check_value = vecmin(v($check_node))
  let check_low = check_value lt check_low ? check_value : check_low
end
