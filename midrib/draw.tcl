# Shared drawing helpers. All values are in microns on the 5 nm grid.

proc midrib::option_names {defaults} {
    return [join [lmap key [dict keys $defaults] {string cat - $key}] {, }]
}

# Parse -name value pairs against a dict of defaults
proc midrib::options {caller defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$caller: options come in -name value pairs, got '$arguments'"
    }
    set result $defaults
    foreach {name value} $arguments {
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || ![dict exists $defaults $key]} {
            error "$caller: unknown option '$name' (known: [option_names $defaults])"
        }
        dict set result $key $value
    }
    return $result
}

# Stop with a usage line when a primitive is called without its leaf, or
# kind for a ring. A first argument that starts with a dash is an option.
proc midrib::check_first_argument {command first value defaults} {
    if {$value eq "" || [string index $value 0] eq "-"} {
        error "usage: $command $first ?-option value ...?, with options [option_names $defaults]"
    }
}

# The whole grid steps in x microns, the value of -option
proc midrib::steps {caller option x} {
    variable grid
    if {![string is double -strict $x]} {
        error "$caller: -$option: '$x' is not a number"
    }
    set steps [expr {$x / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$caller: -$option: $x um is off the $grid um grid"
    }
    return [expr {round($steps)}]
}

proc midrib::um {x} {
    return [format %.3fum $x]
}

proc midrib::check_box {caller option box} {
    if {[llength $box] != 4} {
        error "$caller: a box is {x1 y1 x2 y2}, got '$box'"
    }
    foreach value $box { midrib::steps $caller $option $value }
    lassign $box x1 y1 x2 y2
    if {$x1 >= $x2 || $y1 >= $y2} {
        error "$caller: box '$box' has no area"
    }
}

# The -name and -at options that every primitive takes
proc midrib::check_placement {caller parameters} {
    set name [dict get $parameters name]
    if {![regexp {^[A-Za-z]\w*$} $name]} {
        error "$caller: -name '$name' is not a plain name"
    }
    set at [dict get $parameters at]
    if {[llength $at] != 2} {
        error "$caller: -at is {x y}, got '$at'"
    }
    foreach value $at { midrib::steps $caller at $value }
}

proc midrib::grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

proc midrib::paint_box {layer box} {
    lassign $box x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Four sides of width w inside the outer box
proc midrib::paint_loop {layer outer w} {
    lassign $outer x1 y1 x2 y2
    paint_box $layer [list $x1 $y1 $x2 [expr {$y1 + $w}]]
    paint_box $layer [list $x1 [expr {$y2 - $w}] $x2 $y2]
    paint_box $layer [list $x1 $y1 [expr {$x1 + $w}] $y2]
    paint_box $layer [list [expr {$x2 - $w}] $y1 $x2 $y2]
}

# Contact strips along a loop. The side strips stop one contact spacing short
# of the top and bottom strips, so that each strip is a plain rectangle that
# Magic cuts on its own, with no L-shaped contact area at a corner.
proc midrib::paint_loop_contacts {layer outer w inset width space} {
    lassign $outer x1 y1 x2 y2
    set a [expr {$inset}]
    set b [expr {$inset + $width}]
    paint_box $layer [list [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y1 + $b}]]
    paint_box $layer [list [expr {$x1 + $a}] [expr {$y2 - $b}] [expr {$x2 - $a}] [expr {$y2 - $a}]]
    set bottom [expr {$y1 + $b + $space}]
    set top [expr {$y2 - $b - $space}]
    if {$top - $bottom >= $width} {
        paint_box $layer [list [expr {$x1 + $a}] $bottom [expr {$x1 + $b}] $top]
        paint_box $layer [list [expr {$x2 - $b}] $bottom [expr {$x2 - $a}] $top]
    }
}

proc midrib::label_port {name layer box} {
    lassign $box x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.2um 0 0 0 center $layer
    port make
}

# Label a primitive's ports {NAME {LAYER rect}} with the given suffix; ports
# in skip stay unlabelled
proc midrib::label_ports {primitive suffix {skip {}}} {
    dict for {port place} [dict get $primitive ports] {
        if {$port in $skip} continue
        lassign $place layer rect
        label_port $port$suffix $layer $rect
    }
}

# A value or a list of values rounded to the grid
proc midrib::snap {values} {
    variable grid
    return [lmap value $values {expr {[format %.3f [expr {round($value / $grid) * $grid}]] + 0}}]
}

proc midrib::square {x y size} {
    set half [expr {$size / 2.0}]
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc midrib::count {caller option value least} {
    if {![string is integer -strict $value] || $value < $least} {
        error "$caller: -$option is a whole number of at least $least, got '$value'"
    }
}

# The lower left corner of a primitive's contents: -at, moved in by the
# margin of its ring, if it has one
proc midrib::origin {parameters ring space} {
    set margin [expr {$ring eq "none" ? 0 : [ring::margin $ring $space]}]
    lassign [dict get $parameters at] x y
    return [list [expr {$x + $margin}] [expr {$y + $margin}]]
}

# Draw a primitive's ring around its contents, or none; returns the bounding
# box and the ring's ports
proc midrib::ring_around {ring enclose space args} {
    if {$ring eq "none"} {
        return [list $enclose {}]
    }
    set drawn [midrib::ring $ring -enclose $enclose -space $space {*}$args]
    return [list [dict get $drawn bbox] [dict get $drawn ports]]
}

# A primitive's returned dict, with its boxes and port rectangles on the grid
proc midrib::result {fields} {
    foreach key {bbox enclose} {
        if {[dict exists $fields $key]} {
            dict set fields $key [snap [dict get $fields $key]]
        }
    }
    if {[dict exists $fields ports]} {
        dict set fields ports [dict map {port place} [dict get $fields ports] {
            list [lindex $place 0] [snap [lindex $place 1]]
        }]
    }
    return $fields
}

# Rows of device numbers, bottom first, for a common-centroid array: each unit
# and its image through the array's centre belong to one device, and the
# halves are dealt out in proportion so that each device spreads evenly.
proc midrib::pattern {caller counts rows} {
    set total [tcl::mathop::+ {*}$counts]
    if {$rows < 1 || $total % $rows} {
        error "$caller: $total units do not fill $rows rows"
    }
    set columns [expr {$total / $rows}]
    set odd [lsearch -all [lmap count $counts {expr {$count % 2}}] 1]
    if {[llength $odd] > ($total % 2)} {
        error "$caller: unit counts {$counts} have no common centroid; every device but one needs an even count, and that one only when both sides of the array are odd"
    }
    set half [expr {$total / 2}]
    set cells [lrepeat $total {}]
    set slot 0
    foreach device [spread [lmap count $counts {expr {$count / 2}}]] {
        lset cells $slot $device
        lset cells [expr {$total - 1 - $slot}] $device
        incr slot
    }
    if {$total % 2} {
        lset cells $half [lindex $odd 0]
    }
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [lrange $cells [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $result
}

# Devices for a run of pair slots, dealt in proportion to each device's pairs,
# so that each device spreads evenly along the run
proc midrib::spread {pairs} {
    set total [tcl::mathop::+ {*}$pairs]
    set given [lrepeat [llength $pairs] 0]
    set order {}
    for {set slot 0} {$slot < $total} {incr slot} {
        set best -1
        set lead 0
        foreach count $pairs had $given device [lsearch -all $pairs *] {
            set share [expr {($slot + 1) * $count / double($total) - $had}]
            if {$had < $count && ($best < 0 || $share > $lead + 1e-9)} {
                set best $device
                set lead $share
            }
        }
        lset given $best [expr {[lindex $given $best] + 1}]
        lappend order $best
    }
    return $order
}
