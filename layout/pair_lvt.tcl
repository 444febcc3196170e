# Pair of nfet_01v8_lvt_unit, four units a side, in a p-tap ring
set pair [midrib::pair nfet_01v8_lvt_unit -units 4 -name pair]
midrib::label_ports $pair "" {B}
