# Stand-ins for the Magic commands that midrib calls, recording each paint
set painted {}
set current_box {}
proc box {args} {
    global current_box
    set current_box [lmap v $args {string map {um ""} $v}]
}
proc paint {layer} {
    global painted current_box
    lappend painted [list $layer {*}$current_box]
}
proc label {args} {}
proc port {args} {}
proc path {args} { return {} }
lappend auto_path [file normalize [file join [file dirname [info script]] .. ..]]
package require midrib
