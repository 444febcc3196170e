Leaf cells diode-connected at 1 uA
Vdd vdd 0 {vdd}
Insvt vdd nsvt 1u
Xnsvt nsvt nsvt 0 0 nfet_01v8_unit
Inlvt vdd nlvt 1u
Xnlvt nlvt nlvt 0 0 nfet_01v8_lvt_unit
Innvt vdd nnvt 1u
Xnnvt nnvt nnvt 0 0 nfet_03v3_nvt_unit
Ipsvt psvt 0 1u
Xpsvt psvt psvt vdd vdd pfet_01v8_unit
.control
set num_threads=1
op
let vgs_nfet_mv = 1000*v(nsvt)
let vgs_nfet_lvt_mv = 1000*v(nlvt)
let vgs_nfet_nvt_mv = 1000*v(nnvt)
let vsg_pfet_mv = 1000*(v(vdd)-v(psvt))
print vgs_nfet_mv vgs_nfet_lvt_mv vgs_nfet_nvt_mv vsg_pfet_mv
.endc
.end
