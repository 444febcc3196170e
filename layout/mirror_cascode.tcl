# Mirror of pfet_01v8_unit at 2:2:1:1:1 with its cascode rows, in a filled n-well ring
set mirror [midrib::mirror pfet_01v8_unit -ratios {2 2 1 1 1} -units 2 -cascode 1 -ring nwell -name mirror]
midrib::label_ports $mirror "" {B}
