# Pair of nfet_01v8_unit, two chains of two units a side, in a p-tap ring
set pair [midrib::pair nfet_01v8_unit -units 2 -series 2 -name pair]
midrib::label_ports $pair "" {B}
