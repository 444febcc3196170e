# Midrib: SKY130 layout primitives for matched analog devices
namespace eval midrib {}

source [file join [file dirname [info script]] rules.tcl]
namespace eval midrib {
    use_rules {grid grid}
}
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] leaf.tcl]
source [file join [file dirname [info script]] ring.tcl]
source [file join [file dirname [info script]] matched.tcl]
source [file join [file dirname [info script]] pnp.tcl]
source [file join [file dirname [info script]] resistor.tcl]
source [file join [file dirname [info script]] capacitor.tcl]

package provide midrib 0.1
