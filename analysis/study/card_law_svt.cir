* Diode-connected nfet_01v8 on a PTAT current, flat and card resistor laws
* Included by card_law_svt_tt.sp, _ss.sp and _ff.sp, which set the corner and
* the resistor's sheet factor res_factor.

* ngspice holds res_xhigh_po flat over temperature, so the model card's law
* is written into the current sources instead of into a resistor.
.param tc1=-2.47e-3 tc2=2.7e-6
.param current={0.5u/res_factor}
.func ptat() {current*(temper+273.15)/300.15}
.func card() {ptat()/(1+tc1*(temper-27)+tc2*(temper-27)**2)}

* W/L 0.33 and W/L 0.165, both L 4
Bflat_wide 0 flat_wide I = ptat()
Bcard_wide 0 card_wide I = card()
Bflat_narrow 0 flat_narrow I = ptat()
Bcard_narrow 0 card_narrow I = card()
Xflat_wide flat_wide flat_wide 0 0 sky130_fd_pr__nfet_01v8 W=1.32 L=4
Xcard_wide card_wide card_wide 0 0 sky130_fd_pr__nfet_01v8 W=1.32 L=4
Xflat_narrow flat_narrow flat_narrow 0 0 sky130_fd_pr__nfet_01v8 W=0.66 L=4
Xcard_narrow card_narrow card_narrow 0 0 sky130_fd_pr__nfet_01v8 W=0.66 L=4

.control
set num_threads=1
dc temp -40 125 5
* TC_eff, equation 10 of the ZTC paper, with VREF interpolated at 27 C
foreach out flat_wide card_wide flat_narrow card_narrow
  meas dc vref_$out find v($out) at=27
  let tc_$out = 1e6*(vecmax(v($out))-vecmin(v($out)))/(vref_$out*165)
  print tc_$out
end
.endc
