* 3 x 3 PNP array without rings, the centre unit on E1 and the eight around it on E8
.subckt pnp_bare C B E1 E8
X1 C B E8 pnp_05v5_unit
X2 C B E8 pnp_05v5_unit
X3 C B E8 pnp_05v5_unit
X4 C B E8 pnp_05v5_unit
X5 C B E1 pnp_05v5_unit
X6 C B E8 pnp_05v5_unit
X7 C B E8 pnp_05v5_unit
X8 C B E8 pnp_05v5_unit
X9 C B E8 pnp_05v5_unit
.ends
