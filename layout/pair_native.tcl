# Pair of nfet_03v3_nvt_unit, two chains of two units a side, in a p-tap ring
# The thick oxide reaches 0.53 um past the leaf, so the ring keeps 1 um.
set pair [midrib::pair nfet_03v3_nvt_unit -units 2 -series 2 -space 1.0 -name pair]
midrib::label_ports $pair "" {B}
