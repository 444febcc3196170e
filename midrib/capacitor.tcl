# MiM unit array: two capacitors in a common-centroid pattern with a dummy ring

namespace eval midrib::capacitor {
    # Routing gaps hold one metal3 and one metal4 track of one net.
    midrib::use_rules {
        bottom_space mim_bottom_space top_space mim_top_space track mim_track stub mim_stub
        stub_offset mim_stub_offset strap mim_strap via3 via3 overlap plate_overlap
    }
}

# Insets of the leaf's metal3 and metal4 plates from its box
proc midrib::capacitor::plates {view} {
    set pins [dict get $view pins]
    lassign [dict get $view box] bx1
    set bottom [expr {[lindex [dict get $pins C2] 1 0] - $bx1}]
    set top [expr {[lindex [dict get $pins C1] 1 0] - $bx1}]
    return [list $bottom $top]
}

proc midrib::capacitor::between {a b} {
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# A vertical rect of width w centred on x, and a horizontal one centred on y
proc midrib::capacitor::column {x w y1 y2} {
    set half [expr {$w / 2.0}]
    lassign [between $y1 $y2] bottom top
    return [list [expr {$x - $half}] $bottom [expr {$x + $half}] $top]
}

proc midrib::capacitor::row {y w x1 x2} {
    set half [expr {$w / 2.0}]
    lassign [between $x1 $x2] left right
    return [list $left [expr {$y - $half}] $right [expr {$y + $half}]]
}

# Join two neighbouring dummies on metal3 and metal4, with a via3 between
# them. Both plates of a dummy then sit on one net.
proc midrib::capacitor::join_dummies {first second} {
    variable strap
    variable via3
    variable overlap
    lassign [lindex [dict get $first pins C2] 1] ax1 ay1 ax2 ay2
    lassign [lindex [dict get $second pins C2] 1] bx1 by1 bx2 by2
    lassign [lindex [dict get $first pins C1] 1] tx1 ty1 tx2 ty2
    lassign [lindex [dict get $second pins C1] 1] ux1 uy1 ux2 uy2
    if {$bx1 > $ax2} {
        set y [expr {($ay1 + $ay2) / 2.0}]
        set bottom [row $y $strap [expr {$ax2 - $overlap}] [expr {$bx1 + $overlap}]]
        set top [row $y $strap [expr {$tx2 - $overlap}] [expr {$ux1 + $overlap}]]
        set centre [list [expr {($ax2 + $bx1) / 2.0}] $y]
    } else {
        set x [expr {($ax1 + $ax2) / 2.0}]
        set bottom [column $x $strap [expr {$ay2 - $overlap}] [expr {$by1 + $overlap}]]
        set top [column $x $strap [expr {$ty2 - $overlap}] [expr {$uy1 + $overlap}]]
        set centre [list $x [expr {($ay2 + $by1) / 2.0}]]
    }
    midrib::paint_box metal3 $bottom
    midrib::paint_box metal4 $top
    midrib::paint_box via3 [midrib::square {*}$centre $via3]
    return $bottom
}

proc midrib::capacitor::defaults {} {
    return [dict create counts {} rows 2 name c at {0 0}]
}

# midrib::cap_array LEAF -counts {N1 N2} ?-rows R? ?-name NAME? ?-at {x y}?
#   Draws capacitors 1 and 2 of N1 and N2 units in a common-centroid array of
#   R rows inside a ring of dummy units. Ports TOP1 TOP2 on metal4, BOTTOM1
#   BOTTOM2 on metal3, and VSS, which shorts both plates of every dummy.
proc midrib::cap_array {leaf args} {
    set caller "midrib::cap_array $leaf"
    set parameters [midrib::options $caller [capacitor::defaults] $args]
    midrib::check_placement $caller $parameters
    set counts [dict get $parameters counts]
    set rows [dict get $parameters rows]
    if {[llength $counts] != 2} {
        error "$caller: -counts takes two capacitors, got '$counts'"
    }
    foreach count $counts {
        midrib::count $caller counts $count 1
    }
    midrib::count $caller rows $rows 1
    set pattern [midrib::pattern $caller $counts $rows]
    set view [midrib::leaf_of_kind $caller $leaf MiM]
    lassign [capacitor::plates $view] bottom_inset top_inset

    variable capacitor::bottom_space
    variable capacitor::top_space
    variable capacitor::track
    variable capacitor::stub
    variable capacitor::stub_offset
    variable capacitor::overlap
    lassign [dict get $view box] lx1 ly1 lx2 ly2
    set width [expr {$lx2 - $lx1}]
    set height [expr {$ly2 - $ly1}]
    # Offsets of the tracks from the edge of the box below them. The metal4
    # track keeps top_space from that box's top plate, and the metal3 track
    # keeps bottom_space from both bottom plates, which sets the gap.
    set metal4_from [expr {$top_space - $top_inset}]
    set metal3_from [expr {$bottom_space - $bottom_inset}]
    set gap [midrib::snap [expr {$metal3_from + $track + $bottom_space - $bottom_inset}]]
    set columns [llength [lindex $pattern 0]]

    # Units, with a ring of dummies round the pattern
    lassign [dict get $parameters at] x0 y0
    set name [dict get $parameters name]
    set column_x [list $x0]
    set x [expr {$x0 + $width + $gap}]
    for {set column 0} {$column < $columns} {incr column} {
        lappend column_x $x
        set x [expr {$x + $width}]
    }
    set active_left [lindex $column_x 1]
    set active_right $x
    lappend column_x [expr {$x + $gap}]
    set grid_rows [expr {$rows + 2}]
    set grid_columns [expr {$columns + 2}]
    set placed [dict create]
    set devices [dict create]
    for {set r 0} {$r < $grid_rows} {incr r} {
        set y [expr {$y0 + $r * ($height + $gap)}]
        for {set c 0} {$c < $grid_columns} {incr c} {
            set instance ${name}_r${r}c$c
            dict set placed $r $c [midrib::place_leaf $leaf $instance [lindex $column_x $c] $y]
            if {$r > 0 && $r <= $rows && $c > 0 && $c <= $columns} {
                set number [expr {[lindex $pattern [expr {$r - 1}] [expr {$c - 1}]] + 1}]
                dict lappend devices $number $instance
            }
        }
    }

    # Tracks in the gap below each active row and above the last. Even gaps
    # hold capacitor 1 and odd ones capacitor 2, so that every row reaches
    # both, and their spines stand left and right of the pattern.
    set left_spine_x [expr {$active_left - $gap}]
    set right_spine_x [expr {$active_right + $gap}]
    set spine [dict create \
        1 [list metal4 [expr {$left_spine_x + $metal4_from}] metal3 [expr {$left_spine_x + $metal3_from}]] \
        2 [list metal4 [expr {$right_spine_x - $metal4_from - $track}] metal3 [expr {$right_spine_x - $metal3_from - $track}]]]
    set tracks [dict create]
    set ports [dict create]
    for {set j 0} {$j <= $rows} {incr j} {
        set number [expr {$j % 2 + 1}]
        set base [expr {$y0 + ($j + 1) * $height + $j * $gap}]
        foreach {layer from} [list metal4 $metal4_from metal3 $metal3_from] {
            set spine_x [dict get $spine $number $layer]
            if {$number == 1} {
                set x1 $spine_x
                set x2 $active_right
            } else {
                set x1 $active_left
                set x2 [expr {$spine_x + $track}]
            }
            set y1 [expr {$base + $from}]
            set rect [list $x1 $y1 $x2 [expr {$y1 + $track}]]
            midrib::paint_box $layer $rect
            dict set tracks $j $layer $rect
            set port [expr {$layer eq "metal4" ? "TOP" : "BOTTOM"}]$number
            if {![dict exists $ports $port]} {
                dict set ports $port [list $layer $rect]
            }
        }
    }
    # Both spines span every gap, so that the two capacitors carry spines of
    # one length, though capacitor 1 has one track more when the rows are even.
    foreach number {1 2} {
        foreach layer {metal4 metal3} {
            set spine_x [dict get $spine $number $layer]
            set y1 [lindex [dict get $tracks 0 $layer] 1]
            set y2 [lindex [dict get $tracks $rows $layer] 3]
            midrib::paint_box $layer [list $spine_x $y1 [expr {$spine_x + $track}] $y2]
        }
    }

    # Stubs from each active unit to its capacitor's tracks, below or above.
    # The metal3 and metal4 stubs of a unit going up sit left and right of
    # its centre, and those of a unit going down the other way round, so
    # that a unit and its image through the centre have the same stubs.
    for {set r 1} {$r <= $rows} {incr r} {
        for {set c 1} {$c <= $columns} {incr c} {
            set number [expr {[lindex $pattern [expr {$r - 1}] [expr {$c - 1}]] + 1}]
            set unit [dict get $placed $r $c]
            set below [expr {$r - 1}]
            set up [expr {$below % 2 + 1 != $number}]
            set j [expr {$up ? $r : $below}]
            lassign [dict get $unit box] bx1 by1 bx2 by2
            set centre [expr {($bx1 + $bx2) / 2.0}]
            set side [expr {$up ? -1 : 1}]
            foreach {layer pin offset} [list metal3 C2 $side metal4 C1 [expr {-$side}]] {
                lassign [lindex [dict get $unit pins $pin] 1] px1 py1 px2 py2
                lassign [dict get $tracks $j $layer] tx1 ty1 tx2 ty2
                if {$up} {
                    set y1 [expr {$py2 - $overlap}]
                    set y2 $ty2
                } else {
                    set y1 $ty1
                    set y2 [expr {$py1 + $overlap}]
                }
                midrib::paint_box $layer [capacitor::column [expr {$centre + $offset * $stub_offset}] $stub $y1 $y2]
            }
        }
    }

    # Dummy ring: each dummy joined to the next round the array
    set ring {}
    for {set c 0} {$c < $grid_columns} {incr c} { lappend ring [list 0 $c] }
    for {set r 1} {$r < $grid_rows} {incr r} { lappend ring [list $r [expr {$grid_columns - 1}]] }
    for {set c [expr {$grid_columns - 2}]} {$c >= 0} {incr c -1} { lappend ring [list [expr {$grid_rows - 1}] $c] }
    for {set r [expr {$grid_rows - 2}]} {$r > 0} {incr r -1} { lappend ring [list $r 0] }
    foreach place $ring next [concat [lrange $ring 1 end] [list [lindex $ring 0]]] {
        set first [dict get $placed {*}$place]
        set second [dict get $placed {*}$next]
        # Keep each pair in the order left to right, bottom to top
        lassign [dict get $first box] ax1 ay1
        lassign [dict get $second box] bx1 by1
        if {$bx1 < $ax1 || $by1 < $ay1} {
            lassign [list $second $first] first second
        }
        set strap [capacitor::join_dummies $first $second]
        if {![dict exists $ports VSS]} {
            dict set ports VSS [list metal3 $strap]
        }
    }

    set bbox [list $x0 $y0 [expr {[lindex $column_x end] + $width}] \
        [expr {$y0 + $grid_rows * $height + ($grid_rows - 1) * $gap}]]
    return [midrib::result [dict create kind cap_array bbox $bbox gap $gap ports $ports devices $devices]]
}
