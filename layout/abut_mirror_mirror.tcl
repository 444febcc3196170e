# A mirror with a mirror abutted in x and a mirror abutted in y
set options {-ratios {2 2 1 1 1} -units 2 -ring nwell}
set first [midrib::mirror pfet_01v8_unit {*}$options -name first]
lassign [dict get $first bbox] x1 y1 x2 y2
set right [midrib::mirror pfet_01v8_unit {*}$options -name right -at [list $x2 $y1]]
set above [midrib::mirror pfet_01v8_unit {*}$options -name above -at [list $x1 $y2]]
midrib::label_ports $first _1 {B VSS}
midrib::label_ports $right _2 {B VSS}
midrib::label_ports $above _3 {B VSS}
midrib::label_port VSS {*}[dict get $first ports VSS]
