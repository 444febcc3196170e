* pnp_05v5 unit, emitter 3.4 x 3.4
.subckt pnp_05v5_unit C B E
XQ1 C B E sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
