# Three deep n-well rings abutted in x and in y, each around one nfet_01v8_lvt_unit
source [file join [file dirname [info script]] lib abut_rings.tcl]
abut_rings dnwell nfet_01v8_lvt_unit 0 {}
