# The 3 x 3 PNP array: one unit at the centre against the eight around it

namespace eval midrib::pnp {
    # Emitter net of each unit, bottom row first
    variable emitters {
        {E8 E8 E8}
        {E8 E1 E8}
        {E8 E8 E8}
    }
    # Metal2 tracks over each row's emitters and base, and via1 areas with
    # metal1 and metal2 round them
    midrib::use_rules {space pnp_ring_space gap metal2_space spine pnp_spine via_inset via1_end via1 via1}
}

proc midrib::pnp::defaults {} {
    return [dict create name q at {0 0} ring nwell]
}

proc midrib::pnp::check {caller leaf parameters} {
    midrib::check_placement $caller $parameters
    if {[dict get $parameters ring] ni {nwell none}} {
        error "$caller: -ring is nwell or none, got '[dict get $parameters ring]'"
    }
    midrib::leaf_of_kind $caller $leaf PNP
}

# Nets of a row's emitters in order of first use
proc midrib::pnp::row_nets {row} {
    set nets {}
    foreach net $row {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    return $nets
}

# Split the emitter's height into one track a net, on the grid
proc midrib::pnp::tracks {y1 y2 count} {
    variable gap
    set grid $midrib::grid
    set free [expr {round(($y2 - $y1 - ($count - 1) * $gap) / $grid)}]
    set height [expr {($free / $count) * $grid}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set bottom [expr {$y1 + $index * ($height + $gap)}]
        lappend result [midrib::snap [list $bottom [expr {$bottom + $height}]]]
    }
    return $result
}

# Via1 over a rectangle, inset by dx and dy from its sides
proc midrib::pnp::via {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    midrib::paint_box via1 [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]]
}

proc midrib::pnp::draw {leaf parameters} {
    variable emitters
    variable space
    variable gap
    variable spine
    variable via_inset
    variable via1
    set name [dict get $parameters name]
    set ring [dict get $parameters ring]
    set unit [midrib::leaf_view $leaf]
    lassign [dict get $unit box] lx1 ly1 lx2 ly2
    set pitch_x [expr {$lx2 - $lx1}]
    set pitch_y [expr {$ly2 - $ly1}]
    # Without a ring the bases join on a metal2 spine left of the array.
    set base_spine [expr {$ring eq "none" ? $spine + $gap : 0}]
    lassign [midrib::origin $parameters $ring $space] x y
    set x [expr {$x + $base_spine}]
    set columns [llength [lindex $emitters 0]]
    set right [expr {$x + $columns * $pitch_x}]
    set top [expr {$y + [llength $emitters] * $pitch_y}]
    set enclose [midrib::snap [list $x $y $right $top]]

    # Units
    set placed {}
    set devices [dict create]
    set row_number 0
    foreach row $emitters {
        set views {}
        set column 0
        foreach net $row {
            set instance ${name}_r${row_number}c$column
            lappend views [midrib::place_leaf $leaf $instance \
                [expr {$x + $column * $pitch_x}] [expr {$y + $row_number * $pitch_y}]]
            dict lappend devices $net $instance
            incr column
        }
        lappend placed $views
        incr row_number
    }

    # Rings, whose n-tap joins the bases, or else the base spine
    lassign [midrib::ring_around $ring $enclose $space] bbox ring_ports
    set ports [dict create]
    if {$ring ne "none"} {
        set ntap [dict get $ring_ports VDD]
        lassign [lindex $ntap 1] base_x1 rail_y1 rail_x2 rail_y2
        set rail [expr {$rail_y2 - $rail_y1}]
        dict set ports B $ntap
        dict set ports C [dict get $ring_ports VSS]
    } else {
        set base_x1 [expr {$x - $base_spine}]
        set bbox [list $base_x1 $y $right $top]
        set collector [dict get [lindex $placed 0 0] pins C]
        midrib::paint_box metal1 [lindex $collector 1]
        dict set ports C $collector
    }

    # A net on more than one row joins its tracks on a spine right of the array
    set rows_of [dict create]
    foreach row $emitters {
        foreach net [row_nets $row] {
            dict incr rows_of $net
        }
    }
    set spines [dict create]
    set spine_x $right
    dict for {net count} $rows_of {
        if {$count > 1} {
            set spine_x1 [expr {$spine_x + $gap}]
            set spine_x [expr {$spine_x1 + $spine}]
            dict set spines $net [list $spine_x1 $spine_x]
        }
    }
    set spine_span [dict create]
    set base_span {}

    # Tracks of each row: the base on its lower band, the emitters over the
    # emitter. The band is 0.29 tall, so its via keeps 0.015 in y and more in x.
    foreach row $emitters views $placed {
        set pins [dict get [lindex $views 0] pins]
        lassign [lindex [dict get $pins B] 1] bx1 by1 bx2 by2
        lassign [lindex [dict get $pins E] 1] ex1 ey1 ex2 ey2
        set band_inset [expr {($by2 - $by1 - $via1) / 2.0}]
        set lanes [list B [list $by1 $by2]]
        set nets [row_nets $row]
        foreach net $nets span [tracks $ey1 $ey2 [llength $nets]] {
            lappend lanes $net $span
        }
        foreach {net span} $lanes {
            set base [expr {$net eq "B"}]
            set inset_y [expr {$base ? $band_inset : $via_inset}]
            lassign $span t1 t2
            set first ""
            set last ""
            foreach cell $row view $views {
                if {$base || $cell eq $net} {
                    lassign [lindex [dict get $view pins E] 1] ux1 uy1 ux2 uy2
                    via [list $ux1 $t1 $ux2 $t2] $via_inset $inset_y
                    if {$first eq ""} { set first $ux1 }
                    set last $ux2
                }
            }
            if {$base} {
                # On to the ring's n-tap at the left, with a via in its rail
                set x1 $base_x1
                lappend base_span $t1 $t2
                if {$ring ne "none"} {
                    set rail_inset [expr {($rail - $via1) / 2.0}]
                    via [list $base_x1 $t1 [expr {$base_x1 + $rail}] $t2] $rail_inset $inset_y
                }
            } else {
                set x1 $first
            }
            set x2 $last
            if {[dict exists $spines $net]} {
                set x2 [lindex [dict get $spines $net] 1]
                dict lappend spine_span $net $t1 $t2
            }
            set rect [midrib::snap [list $x1 $t1 $x2 $t2]]
            midrib::paint_box metal2 $rect
            if {![dict exists $ports $net]} {
                dict set ports $net [list metal2 $rect]
            }
        }
    }
    dict for {net span} $spines {
        lassign $span x1 x2
        set ys [lsort -real [dict get $spine_span $net]]
        set rect [midrib::snap [list $x1 [lindex $ys 0] $x2 [lindex $ys end]]]
        midrib::paint_box metal2 $rect
        dict set ports $net [list metal2 $rect]
    }
    if {$ring eq "none"} {
        set ys [lsort -real $base_span]
        set rect [midrib::snap [list $base_x1 [lindex $ys 0] [expr {$base_x1 + $spine}] [lindex $ys end]]]
        midrib::paint_box metal2 $rect
        dict set ports B [list metal2 $rect]
    }
    return [midrib::result [dict create kind pnp_array ring $ring bbox $bbox enclose $enclose \
        ports $ports devices $devices]]
}

# midrib::pnp_array LEAF ?-name NAME? ?-at {x y}? ?-ring nwell|none?
#   Draws a 3 x 3 array of the PNP leaf, the centre unit's emitter on E1 and
#   the eight around it on E8, all bases on B. The nwell ring is the n-well
#   base ring, its n-tap on B, inside the p-tap collector ring on C. Without a
#   ring the base tracks join on a metal2 spine at the left, which is B.
proc midrib::pnp_array {{leaf ""} args} {
    midrib::check_first_argument midrib::pnp_array leaf $leaf [pnp::defaults]
    set caller "midrib::pnp_array $leaf"
    set parameters [midrib::options $caller [pnp::defaults] $args]
    pnp::check $caller $leaf $parameters
    return [pnp::draw $leaf $parameters]
}
