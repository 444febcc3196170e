Card-law probe of the standard-VT output device, tt corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param res_factor=1
.include card_law_svt.cir
.end
