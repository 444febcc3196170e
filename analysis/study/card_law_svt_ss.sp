Card-law probe of the standard-VT output device, ss corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param res_factor=1.15
.include card_law_svt.cir
.end
