Card-law probe at 1 uA, tt, to compare with the plan's review
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* res_factor 0.5 doubles the current to the 1 uA at which finding R3 was found.
.param res_factor=0.5
.include card_law_svt.cir
.end
