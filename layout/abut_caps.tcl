# A two-capacitor array with a plain bank of four abutted on its right and a bank of seven below
set array [midrib::cap_array cap_mim_m3_1_unit -counts {2 2} -name cap]
midrib::label_ports $array _1
lassign [dict get $array bbox] x1 y1 x2 y2
set filter [midrib::cap_array cap_mim_m3_1_unit -counts 4 -dummies 0 -name filter -at [list $x2 $y1]]
midrib::label_ports $filter _2
lassign [dict get [midrib::leaf_view cap_mim_m3_1_unit] box] - unit_bottom - unit_top
set below [expr {$y1 - 2 * ($unit_top - $unit_bottom)}]
set miller [midrib::cap_array cap_mim_m3_1_unit -counts 7 -dummies 0 -rows 2 -name miller -at [list $x1 $below]]
midrib::label_ports $miller _3
