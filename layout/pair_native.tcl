# Pair of nfet_03v3_nvt_unit, two chains of two units a side, in a p-tap ring
# at the thick-oxide leaf's default space of 1 um
set pair [midrib::pair nfet_03v3_nvt_unit -units 2 -series 2 -name pair]
midrib::label_ports $pair "" {B}
