# Each ring kind at the least space that its contents allow, abutted in x:
# rings round one leaf, the native pair in a p-tap and a deep n-well ring, and
# the resistor array. Magic's full DRC fails each one grid step closer.
set least [midrib::rule least_space]
set least_thick [midrib::rule least_space_thick]
set x 0
set number 0
foreach {kind leaf} {ptap nfet_01v8_unit nwell nfet_01v8_unit dnwell nfet_01v8_lvt_unit} {
    incr number
    set space [dict get $least $kind]
    set margin [midrib::ring::margin $kind $space]
    set placed [midrib::place_leaf $leaf u$number [expr {$x + $margin}] $margin]
    set ring [midrib::ring $kind -enclose [dict get $placed box] -space $space]
    midrib::label_leaf $placed $number [expr {$kind eq "dnwell" ? {} : {B}}]
    if {[dict exists $ring ports VDD]} {
        midrib::label_port VDD$number {*}[dict get $ring ports VDD]
    }
    if {$number == 1} {
        midrib::label_port VSS {*}[dict get $ring ports VSS]
    }
    set x [lindex [dict get $ring bbox] 2]
}
set native [midrib::pair nfet_03v3_nvt_unit -units 2 -space [dict get $least_thick ptap] -name native -at [list $x 0]]
midrib::label_ports $native _4 {B VSS}
set x [lindex [dict get $native bbox] 2]
set isolated [midrib::pair nfet_03v3_nvt_unit -units 2 -ring dnwell -space [dict get $least_thick dnwell] -name isolated -at [list $x 0]]
midrib::label_ports $isolated _5 {VSS}
set x [lindex [dict get $isolated bbox] 2]
set resistor [midrib::res_array res_xhigh_po_unit -units 2 -space [dict get $least ptap] -name resistor -at [list $x 0]]
midrib::label_ports $resistor _6 {VSS}
