# Resistor unit array: one row of units in series or parallel, with end dummies

namespace eval midrib::res_array {}

proc midrib::res_array::defaults {} {
    return [dict create name r at {0 0} ring ptap space {} units 4 connect series]
}

# Check the options and the resistor leaf before anything is drawn; returns
# the parameters with the space filled in.
proc midrib::res_array::check {caller leaf parameters} {
    midrib::check_placement $caller $parameters
    set ring [dict get $parameters ring]
    if {$ring ni {ptap none}} {
        error "$caller: -ring is ptap or none, got '$ring'"
    }
    midrib::count $caller units [dict get $parameters units] 1
    set connect [dict get $parameters connect]
    if {$connect ni {series parallel}} {
        error "$caller: -connect is series or parallel, got '$connect'"
    }
    midrib::leaf_of_kind $caller $leaf resistor
    return [midrib::ring::resolve_space $caller $ring $parameters]
}

proc midrib::res_array::pin_rect {pins pin} {
    return [lindex [dict get $pins $pin] 1]
}

# Join one head of a unit to the same head of the next unit in metal1
proc midrib::res_array::bridge {pins next pin} {
    lassign [pin_rect $pins $pin] x1 y1 x2 y2
    lassign [pin_rect $next $pin] nx1 ny1 nx2 ny2
    midrib::paint_box metal1 [list $x2 [expr {max($y1, $ny1)}] $nx1 [expr {min($y2, $ny2)}]]
}

# Short a dummy's heads to its body rail with metal1 over the side margin
# of its box that faces away from the row
proc midrib::res_array::tie_dummy {placed side} {
    set pins [dict get $placed pins]
    lassign [dict get $placed box] bx1 by1 bx2 by2
    lassign [pin_rect $pins R1] tx1 ty1 tx2 ty2
    lassign [pin_rect $pins R2] rx1 ry1 rx2 ry2
    set body_bottom [lindex [pin_rect $pins B] 1]
    if {$side eq "left"} {
        midrib::paint_box metal1 [list $bx1 $body_bottom $rx1 $ty2]
    } else {
        midrib::paint_box metal1 [list $rx2 $body_bottom $bx2 $ty2]
    }
}

# Metal2 over a head, joined to it by an array of via1 cuts
proc midrib::res_array::port_pad {rect} {
    set inset [midrib::rule via1_end]
    midrib::paint_box metal2 $rect
    midrib::paint_box via1 [midrib::grow $rect -$inset]
    return [list metal2 $rect]
}

# midrib::res_array LEAF ?-units N? ?-connect series|parallel? ?-name NAME?
#         ?-at {x y}? ?-ring ptap|none? ?-space S?
#   Draws N units of one resistor in a row, each placed plain, with a shorted
#   dummy at each end. In series, neighbours are joined head to head, bottom
#   then top, so the chain snakes along the row. In parallel, all tops and all
#   bottoms are joined. Ports R1 and R2 on metal2, and VSS.
proc midrib::res_array {{leaf ""} args} {
    midrib::check_first_argument midrib::res_array leaf $leaf [res_array::defaults]
    set caller "midrib::res_array $leaf"
    set parameters [midrib::options $caller [res_array::defaults] $args]
    set parameters [res_array::check $caller $leaf $parameters]
    set units [dict get $parameters units]
    set connect [dict get $parameters connect]
    set ring [dict get $parameters ring]
    set space [dict get $parameters space]
    set name [dict get $parameters name]
    lassign [midrib::origin $parameters $ring $space] x y
    lassign [dict get [midrib::leaf_view $leaf] box] lx1 ly1 lx2 ly2
    set width [expr {$lx2 - $lx1}]

    # Units and dummies
    set placed {}
    set devices [dict create]
    for {set column 0} {$column < $units + 2} {incr column} {
        set instance ${name}_r0c$column
        lappend placed [midrib::place_leaf $leaf $instance [expr {$x + $column * $width}] $y]
        if {$column >= 1 && $column <= $units} {
            dict lappend devices R $instance
        }
    }
    res_array::tie_dummy [lindex $placed 0] left
    res_array::tie_dummy [lindex $placed end] right

    # Heads joined along the row
    set active [lrange $placed 1 $units]
    for {set index 0} {$index < $units - 1} {incr index} {
        set pins [dict get [lindex $active $index] pins]
        set next [dict get [lindex $active [expr {$index + 1}]] pins]
        if {$connect eq "parallel"} {
            res_array::bridge $pins $next R1
            res_array::bridge $pins $next R2
        } else {
            res_array::bridge $pins $next [expr {$index % 2 ? "R1" : "R2"}]
        }
    }
    set first [dict get [lindex $active 0] pins]
    set last [dict get [lindex $active end] pins]
    set end R2
    if {$connect eq "series" && $units % 2 == 0} {
        set end R1
    }
    set ports [dict create]
    dict set ports R1 [res_array::port_pad [res_array::pin_rect $first R1]]
    dict set ports R2 [res_array::port_pad [res_array::pin_rect $last $end]]

    # Body rail and ring
    set enclose [list $x $y [expr {$x + ($units + 2) * $width}] [expr {$y + $ly2 - $ly1}]]
    lassign $enclose x1 y1 x2 y2
    lassign [res_array::pin_rect $first B] body_x1 body_y1 body_x2 body_y2
    lassign [midrib::ring_around $ring $enclose $space] bbox ring_ports
    if {$ring eq "none"} {
        dict set ports VSS [list metal1 [list $x1 $body_y1 $x2 $body_y2]]
    } else {
        dict set ports VSS [dict get $ring_ports VSS]
        # The body rail reaches the ring through the substrate alone, so we
        # join the two in metal1 across the space at each end.
        if {$space > 0} {
            midrib::paint_box metal1 [list [expr {$x1 - $space}] $body_y1 $x1 $body_y2]
            midrib::paint_box metal1 [list $x2 $body_y1 [expr {$x2 + $space}] $body_y2]
        }
    }
    return [midrib::result [dict create kind res_array ring $ring bbox $bbox enclose $enclose \
        ports $ports devices $devices]]
}
