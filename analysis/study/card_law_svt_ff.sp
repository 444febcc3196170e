Card-law probe of the standard-VT output device, ff corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.param res_factor=0.85
.include card_law_svt.cir
.end
