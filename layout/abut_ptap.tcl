# Three p-tap rings abutted in x and in y, each around one nfet_01v8_unit
source [file join [file dirname [info script]] lib abut_rings.tcl]
abut_rings ptap nfet_01v8_unit 0 {B}
