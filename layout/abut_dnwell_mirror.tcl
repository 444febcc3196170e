# A mirror with a pair in a deep n-well ring abutted in x and another in y
set mirror [midrib::mirror pfet_01v8_unit -ratios {2 2 1 1 1} -units 2 -ring nwell -name mirror]
lassign [dict get $mirror bbox] x1 y1 x2 y2
set right [midrib::pair nfet_01v8_lvt_unit -units 4 -ring dnwell -name right -at [list $x2 $y1]]
set above [midrib::pair nfet_01v8_lvt_unit -units 4 -ring dnwell -name above -at [list $x1 $y2]]
midrib::label_ports $mirror _1 {B VSS}
midrib::label_ports $right _2 {VSS}
midrib::label_ports $above _3 {VSS}
midrib::label_port VSS {*}[dict get $mirror ports VSS]
