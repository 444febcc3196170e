# Build one cell from its layout script into build/mag and build/gds
proc build {} {
    global env
    set cell $env(MIDRIB_CELL)
    set root [file normalize $env(MIDRIB_ROOT)]
    set mag [file normalize $env(MIDRIB_MAG)]
    set gds [file normalize $env(MIDRIB_GDS)]
    lappend ::auto_path $root
    package require midrib
    addpath [file join $root leaf]
    set script [file join $root layout $cell.tcl]
    if {![file exists $script]} {
        error "$script does not exist"
    }
    load $cell -silent
    source $script
    # GDS first: saving to a path renames the cell to that path.
    gds write $gds
    if {![file exists $gds]} {
        error "Magic wrote no $gds"
    }
    save $mag
    # Magic writes each subcell's folder into its use line. Sign-off and the
    # fault copies find the leaves through their own search path instead.
    set channel [open $mag]
    set text [read $channel]
    close $channel
    regsub -all -line {^(use \S+ +\S+) .*$} $text {\1} text
    set channel [open $mag w]
    puts -nonewline $channel $text
    close $channel
}

if {[catch build message]} {
    puts stderr "build: $::env(MIDRIB_CELL): $message"
    exit 1
}
quit -noprompt
