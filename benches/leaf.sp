Leaf cells at 1 uA, and the MiM unit at 1 MHz
Vdd vdd 0 {vdd}
Insvt vdd nsvt 1u
Xnsvt nsvt nsvt 0 0 nfet_01v8_unit
Inlvt vdd nlvt 1u
Xnlvt nlvt nlvt 0 0 nfet_01v8_lvt_unit
Innvt vdd nnvt 1u
Xnnvt nnvt nnvt 0 0 nfet_03v3_nvt_unit
Ipsvt psvt 0 1u
Xpsvt psvt psvt vdd vdd pfet_01v8_unit
Inztc vdd nztc 1u
Xnztc nztc nztc 0 0 nfet_01v8_ztc_unit
Inlvtztc vdd nlvtztc 1u
Xnlvtztc nlvtztc nlvtztc 0 0 nfet_01v8_lvt_ztc_unit
Ipnp 0 epnp 1u
Xpnp 0 0 epnp pnp_05v5_unit
Ires 0 rres 1u
Xres rres 0 0 res_xhigh_po_unit
Vcap cmim 0 dc 0 ac 1
Xcap cmim 0 cap_mim_m3_1_unit
.control
set num_threads=1
op
let vgs_nfet_mv = 1000*v(nsvt)
let vgs_nfet_lvt_mv = 1000*v(nlvt)
let vgs_nfet_nvt_mv = 1000*v(nnvt)
let vsg_pfet_mv = 1000*(v(vdd)-v(psvt))
let vgs_nfet_ztc_mv = 1000*v(nztc)
let vgs_nfet_lvt_ztc_mv = 1000*v(nlvtztc)
let veb_pnp_mv = 1000*v(epnp)
let r_res_kohm = v(rres)/1e-6/1000
print vgs_nfet_mv vgs_nfet_lvt_mv vgs_nfet_nvt_mv vsg_pfet_mv vgs_nfet_ztc_mv vgs_nfet_lvt_ztc_mv veb_pnp_mv r_res_kohm
* The MiM figure comes from its own plot, after the operating point is printed.
ac lin 1 1e6 1e6
let c_mim_ff = -imag(i(vcap))/(2*pi*1e6)*1e15
print c_mim_ff
.endc
.end
