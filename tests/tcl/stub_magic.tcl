# Stand-ins for the Magic commands that midrib calls, recording each paint and cell
set painted {}
set placed {}
set current_box {}
proc box {args} {
    global current_box
    set current_box [lmap v $args {string map {um ""} $v}]
}
proc paint {layer} {
    global painted current_box
    lappend painted [list $layer {*}$current_box]
}
proc getcell {name} {
    global placed current_box
    lappend placed [list $name {*}[lrange $current_box 0 1]]
}
proc identify {args} {}
proc label {args} {}
proc port {args} {}
set root [file normalize [file join [file dirname [info script]] .. ..]]
proc path {args} { return [list [file join $::root leaf]] }
lappend auto_path $root
package require midrib
