# Three n-well rings abutted in x and in y, each around one pfet_01v8_unit
source [file join [file dirname [info script]] lib abut_rings.tcl]
abut_rings nwell pfet_01v8_unit 1 {B}
