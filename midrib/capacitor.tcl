# MiM unit arrays: capacitors dealt about a common centroid in a dummy ring, and plain banks

namespace eval midrib::capacitor {
    midrib::use_rules {
        bottom_space mim_bottom_space top_space mim_top_space stub mim_stub
        stub_offset mim_stub_offset strap mim_strap slot mim_column_slot
        via3 via3 via4 via4 metal4_space metal4_space
        metal5_width metal5_width metal5_enclosure metal5_enclosure overlap plate_overlap
    }
    # A column carries this many metal5 tracks, each over a via4 on its units.
    variable column_tracks 3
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

# Join two neighbouring units' plates, bottom to bottom on metal3 and top to
# top on metal4, in the order left to right or bottom to top. With via, a
# via3 between the straps puts both plates on one net. Layers limits the
# straps drawn. Returns {metal3 rect metal4 rect}.
proc midrib::capacitor::join_units {first second via {layers {metal3 metal4}}} {
    variable strap
    variable via3
    variable overlap
    lassign [lindex [dict get $first pins C2] 1] ax1 ay1 ax2 ay2
    lassign [lindex [dict get $second pins C2] 1] bx1 by1 bx2 by2
    lassign [lindex [dict get $first pins C1] 1] tx1 ty1 tx2 ty2
    lassign [lindex [dict get $second pins C1] 1] ux1 uy1 ux2 uy2
    if {$bx1 > $ax2} {
        set y [expr {($ay1 + $ay2) / 2.0}]
        set straps [dict create \
            metal3 [row $y $strap [expr {$ax2 - $overlap}] [expr {$bx1 + $overlap}]] \
            metal4 [row $y $strap [expr {$tx2 - $overlap}] [expr {$ux1 + $overlap}]]]
        set centre [list [expr {($ax2 + $bx1) / 2.0}] $y]
    } else {
        set x [expr {($ax1 + $ax2) / 2.0}]
        set straps [dict create \
            metal3 [column $x $strap [expr {$ay2 - $overlap}] [expr {$by1 + $overlap}]] \
            metal4 [column $x $strap [expr {$ty2 - $overlap}] [expr {$uy1 + $overlap}]]]
        set centre [list $x [expr {($ay2 + $by1) / 2.0}]]
    }
    set straps [dict filter $straps script {layer rect} {expr {$layer in $layers}}]
    dict for {layer rect} $straps {
        midrib::paint_box $layer $rect
    }
    if {$via} {
        midrib::paint_box via3 [midrib::square {*}$centre $via3]
    }
    return $straps
}

# Deal the units of each capacitor over a grid of the given rows, as near a
# common centroid as the counts allow. Returns {grid offsets}: rows of net
# numbers bottom first (capacitors from 1, and 0 for a dummy that fills the
# grid), and each capacitor's centroid less the grid's centre in columns and
# rows, {dx dy}.
proc midrib::capacitor::deal {caller counts rows} {
    set total [tcl::mathop::+ {*}$counts]
    set columns [columns $caller $total $rows]
    set size [expr {$rows * $columns}]
    set fill [expr {$size - $total}]
    # Nets and their counts, the filling dummies last
    set nets [lmap index [lsearch -all $counts *] {expr {$index + 1}}]
    set sizes $counts
    if {$fill} {
        lappend nets 0
        lappend sizes $fill
    }
    set centre_x [expr {($columns - 1) / 2.0}]
    set centre_y [expr {($rows - 1) / 2.0}]
    set cells [lrepeat $size {}]

    # One unit of each odd count has no image. The smallest odd capacitor
    # takes the centre cell, if there is one, and the others go in pairs of
    # one small and one large to the image pairs nearest the centre.
    set singles {}
    foreach net $nets count $sizes {
        if {$count % 2} {
            lappend singles [list $net [expr {$net == 0 ? "Inf" : $count}]]
        }
    }
    set singles [lmap single [lsort -real -index 1 $singles] {lindex $single 0}]
    if {$size % 2} {
        lset cells [expr {$size / 2}] [lindex $singles 0]
        set singles [lrange $singles 1 end]
    }
    set near {}
    for {set slot 0} {$slot < $size / 2} {incr slot} {
        set dx [expr {$slot % $columns - $centre_x}]
        set dy [expr {$slot / $columns - $centre_y}]
        lappend near [list $slot [expr {hypot($dx, $dy)}]]
    }
    # lsort is a merge sort, so equal distances keep the slot order.
    set near [lmap pair [lsort -real -index 1 $near] {lindex $pair 0}]
    set broken [expr {[llength $singles] / 2}]
    for {set k 0} {$k < $broken} {incr k} {
        set slot [lindex $near $k]
        lset cells $slot [lindex $singles $k]
        lset cells [expr {$size - 1 - $slot}] [lindex $singles end-$k]
    }

    # Pairs of filling dummies from the corners, then every capacitor's pairs
    # dealt along the free slots in proportion
    set free [lsort -integer [lrange $near $broken end]]
    if {$fill} {
        set dummy_pairs [expr {$fill / 2}]
        foreach slot [lrange $free 0 [expr {$dummy_pairs - 1}]] {
            lset cells $slot 0
            lset cells [expr {$size - 1 - $slot}] 0
        }
        set free [lrange $free $dummy_pairs end]
    }
    set order [midrib::spread [lmap count $counts {expr {$count / 2}}]]
    foreach slot $free device $order {
        lset cells $slot [expr {$device + 1}]
        lset cells [expr {$size - 1 - $slot}] [expr {$device + 1}]
    }

    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend grid [lrange $cells [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
    }
    set offsets {}
    set net 0
    foreach count $counts {
        incr net
        set sx 0.0
        set sy 0.0
        foreach slot [lsearch -all $cells $net] {
            set sx [expr {$sx + $slot % $columns}]
            set sy [expr {$sy + $slot / $columns}]
        }
        lappend offsets [list [expr {$sx / $count - $centre_x}] [expr {$sy / $count - $centre_y}]]
    }
    return [list $grid $offsets]
}

# Columns for units in rows, refusing rows that would leave the last empty
proc midrib::capacitor::columns {caller total rows} {
    set columns [expr {($total + $rows - 1) / $rows}]
    if {($rows - 1) * $columns >= $total} {
        error "$caller: $total units in $rows rows leave a row empty"
    }
    return $columns
}

# The nets under each column of a grid
proc midrib::capacitor::column_nets {grid} {
    set result {}
    for {set c 0} {$c < [llength [lindex $grid 0]]} {incr c} {
        lappend result [lsort -integer -unique [lmap row $grid {lindex $row $c}]]
    }
    return $result
}

# The grid's worst offset in pitches, and a refusal if a column holds more
# nets than it has metal5 tracks
proc midrib::capacitor::check_grid {caller grid offsets} {
    variable column_tracks
    set c 0
    foreach nets [column_nets $grid] {
        incr c
        if {[llength $nets] > $column_tracks} {
            error "$caller: column $c of [llength [lindex $grid 0]] would hold [llength $nets] nets, and a column carries $column_tracks; use more rows"
        }
    }
    set worst 0.0
    foreach offset $offsets {
        set worst [expr {max($worst, hypot([lindex $offset 0], [lindex $offset 1]))}]
    }
    return $worst
}

# Rows for counts without -rows: the least worst offset, then the fewest
# units with the dummy ring, then the fewest rows
proc midrib::capacitor::choose_rows {caller counts} {
    set total [tcl::mathop::+ {*}$counts]
    set best {}
    for {set rows 1} {$rows <= $total} {incr rows} {
        if {[catch {deal $caller $counts $rows} dealt]} continue
        lassign $dealt grid offsets
        if {[catch {check_grid $caller $grid $offsets} worst]} continue
        set columns [llength [lindex $grid 0]]
        set score [list [format %.9f $worst] [expr {($rows + 2) * ($columns + 2)}] $rows]
        if {$best eq {} || [compare $score [lindex $best 0]] < 0} {
            set best [list $score $rows]
        }
    }
    return [lindex $best 1]
}

proc midrib::capacitor::compare {a b} {
    foreach x $a y $b {
        if {$x < $y} { return -1 }
        if {$x > $y} { return 1 }
    }
    return 0
}

# Which gap a unit routes into: the gap below row r is number r, the gap
# above it r + 1. Rows pair off to share a gap, and a unit and its image
# through the centre take gaps that are images too; the middle row of an odd
# count splits by column, its centre unit going down.
proc midrib::capacitor::gap_of {r c rows columns} {
    set middle [expr {($rows - 1) / 2.0}]
    if {$r == $middle} {
        set up [expr {$c > ($columns - 1) / 2.0}]
    } elseif {$rows % 2 == 0 || $r < $middle} {
        set up [expr {$r % 2 == 0}]
    } else {
        set up [expr {$r % 2 == 1}]
    }
    return [expr {$up ? $r + 1 : $r}]
}

proc midrib::capacitor::defaults {} {
    return [dict create counts {} rows auto dummies 1 name c at {0 0}]
}

# midrib::cap_array LEAF -counts {N1 N2 ...} ?-rows R|auto? ?-dummies 1|0? ?-name NAME? ?-at {x y}?
#   With dummies, draws the capacitors in a grid of R rows dealt about a
#   common centroid, inside a ring of dummy units, and returns the worst
#   offset of a capacitor's centroid from the grid's centre. Without, draws
#   one capacitor as a plain bank of units abutted in R rows. Ports TOPn on
#   metal4 and BOTTOMn on metal3, and VSS with dummies.
proc midrib::cap_array {{leaf ""} args} {
    midrib::check_first_argument midrib::cap_array leaf $leaf [capacitor::defaults]
    set caller "midrib::cap_array $leaf"
    set parameters [midrib::options $caller [capacitor::defaults] $args]
    midrib::check_placement $caller $parameters
    set counts [dict get $parameters counts]
    set dummies [dict get $parameters dummies]
    if {$dummies ni {0 1}} {
        error "$caller: -dummies is 1 or 0, got '$dummies'"
    }
    if {[llength $counts] < 1} {
        error "$caller: -counts needs at least one capacitor"
    }
    foreach count $counts {
        midrib::count $caller counts $count 1
    }
    set rows [dict get $parameters rows]
    if {$rows ne "auto"} {
        midrib::count $caller rows $rows 1
    }
    if {!$dummies} {
        if {[llength $counts] != 1 || [lindex $counts 0] < 2} {
            error "$caller: a bank without dummies holds one capacitor of at least 2 units, got -counts {$counts}"
        }
        set view [midrib::leaf_of_kind $caller $leaf MiM]
        return [capacitor::bank $caller $leaf $view [lindex $counts 0] $rows $parameters]
    }
    if {$rows eq "auto"} {
        set rows [capacitor::choose_rows $caller $counts]
    }
    lassign [capacitor::deal $caller $counts $rows] grid offsets
    capacitor::check_grid $caller $grid $offsets
    set view [midrib::leaf_of_kind $caller $leaf MiM]
    return [capacitor::draw $leaf $view $grid $parameters]
}

# One capacitor's units abutted in rows, bottom row first and full
proc midrib::capacitor::bank {caller leaf view count rows parameters} {
    if {$rows eq "auto"} {
        set rows [expr {max(1, int(floor(sqrt($count))))}]
    }
    set columns [columns $caller $count $rows]
    lassign [dict get $view box] lx1 ly1 lx2 ly2
    set width [expr {$lx2 - $lx1}]
    set height [expr {$ly2 - $ly1}]
    lassign [dict get $parameters at] x0 y0
    set name [dict get $parameters name]
    set placed [dict create]
    set instances {}
    for {set n 0} {$n < $count} {incr n} {
        set r [expr {$n / $columns}]
        set c [expr {$n % $columns}]
        set instance ${name}_r${r}c$c
        dict set placed $r $c [midrib::place_leaf $leaf $instance [expr {$x0 + $c * $width}] [expr {$y0 + $r * $height}]]
        lappend instances $instance
    }
    # Straps to the right and upper neighbour of every unit
    set ports [dict create]
    dict for {r line} $placed {
        dict for {c unit} $line {
            foreach {dr dc} {0 1 1 0} {
                if {![dict exists $placed [expr {$r + $dr}] [expr {$c + $dc}]]} continue
                set straps [join_units $unit [dict get $placed [expr {$r + $dr}] [expr {$c + $dc}]] 0]
                if {![dict exists $ports TOP1]} {
                    dict set ports TOP1 [list metal4 [dict get $straps metal4]]
                    dict set ports BOTTOM1 [list metal3 [dict get $straps metal3]]
                }
            }
        }
    }
    set bbox [list $x0 $y0 [expr {$x0 + $columns * $width}] [expr {$y0 + $rows * $height}]]
    return [midrib::result [dict create kind cap_bank bbox $bbox rows $rows ports $ports devices [dict create 1 $instances]]]
}

# The common-centroid array: the grid of nets inside a ring of dummies, with
# every net's bottom plates joined through tracks in the gaps between rows and
# its top plates through metal5 over the columns
proc midrib::capacitor::draw {leaf view grid parameters} {
    variable bottom_space
    variable top_space
    variable stub
    variable stub_offset
    variable slot
    variable via3
    variable via4
    variable metal4_space
    variable metal5_width
    variable metal5_enclosure
    variable overlap
    lassign [plates $view] bottom_inset top_inset
    lassign [dict get $view box] lx1 ly1 lx2 ly2
    set width [expr {$lx2 - $lx1}]
    set height [expr {$ly2 - $ly1}]
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set nets [lsort -integer -unique [concat {*}$grid]]
    set filled [expr {[lindex $nets 0] == 0}]

    # Gaps. A via4 stands on each top plate's edge towards its unit's gap, and
    # the bottom tracks lie between the via4s of the rows either side, clear
    # of both bottom plates.
    set track_pitch [expr {$via3 + $metal4_space}]
    set clear [expr {max($via4 - ($top_inset - $bottom_inset) + $metal4_space, $bottom_space)}]
    set gap_nets [dict create]
    for {set g 0} {$g <= $rows} {incr g} { dict set gap_nets $g {} }
    set unit_gap [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set g [gap_of $r $c $rows $columns]
            dict set unit_gap $r $c $g
            dict lappend gap_nets $g [lindex $grid $r $c]
        }
    }
    dict for {g here} $gap_nets {
        dict set gap_nets $g [lsort -integer -unique $here]
    }
    set gap_height [dict create]
    for {set g 0} {$g <= $rows} {incr g} {
        set count [expr {max([llength [dict get $gap_nets $g]], [llength [dict get $gap_nets [expr {$rows - $g}]]])}]
        set gap 0
        if {$count} {
            set gap [midrib::snap [expr {2 * $clear + $via3 + ($count - 1) * $track_pitch - 2 * $bottom_inset}]]
        }
        dict set gap_height $g $gap
    }

    # Side gap for the bottom spines, one per net, and the band below the
    # array for the top spines
    set side_gap [midrib::snap [expr {2 * ($bottom_space - $bottom_inset) + $via3 + ([llength $nets] - 1) * $track_pitch}]]
    set spine_pitch [expr {$via4 + $metal4_space}]
    set top_of_band [expr {$top_inset - $top_space}]
    set band [midrib::snap [expr {$metal5_enclosure + $via4 + ([llength $nets] - 1) * $spine_pitch - $top_of_band}]]

    # Units: dummy rows below and above, dummy columns left and right
    lassign [dict get $parameters at] x0 y0
    set name [dict get $parameters name]
    set column_x [list $x0]
    set x [expr {$x0 + $width + $side_gap}]
    for {set c 0} {$c <= $columns} {incr c} {
        lappend column_x $x
        set x [expr {$x + $width}]
    }
    set active_left [lindex $column_x 1]
    set active_right [lindex $column_x end]
    set row_y [list [expr {$y0 + $band}]]
    set y [expr {$y0 + $band + $height}]
    for {set g 0} {$g <= $rows} {incr g} {
        set y [expr {$y + [dict get $gap_height $g]}]
        lappend row_y $y
        set y [expr {$y + $height}]
    }
    set placed [dict create]
    set devices [dict create]
    for {set r 0} {$r < $rows + 2} {incr r} {
        for {set c 0} {$c < $columns + 2} {incr c} {
            set instance ${name}_r${r}c$c
            dict set placed $r $c [midrib::place_leaf $leaf $instance [lindex $column_x $c] [lindex $row_y $r]]
            if {$r > 0 && $r <= $rows && $c > 0 && $c <= $columns} {
                set net [lindex $grid [expr {$r - 1}] [expr {$c - 1}]]
                if {$net} {
                    dict lappend devices $net $instance
                }
            }
        }
    }

    # Bottom spines in the side gap, the filling dummies' net leftmost, and
    # a track of each net in each gap that it uses
    set spine_x [dict create]
    set i 0
    foreach net $nets {
        dict set spine_x $net [expr {$x0 + $width - $bottom_inset + $bottom_space + $i * $track_pitch}]
        incr i
    }
    set tracks [dict create]
    for {set g 0} {$g <= $rows} {incr g} {
        set here [dict get $gap_nets $g]
        if {![llength $here]} continue
        if {$g > $rows - $g} {
            set here [lreverse $here]
        }
        set base [expr {[lindex $row_y $g] + $height - $bottom_inset + $clear}]
        set i 0
        foreach net $here {
            set y1 [expr {$base + $i * $track_pitch}]
            set rect [list [dict get $spine_x $net] $y1 [expr {$active_right - $bottom_inset}] [expr {$y1 + $via3}]]
            midrib::paint_box metal4 $rect
            midrib::paint_box via3 [midrib::square [expr {[dict get $spine_x $net] + $via3 / 2.0}] [expr {$y1 + $via3 / 2.0}] $via3]
            dict set tracks $g $net $rect
            incr i
        }
    }
    set ports [dict create]
    set lowest [expr {$y0 + $bottom_space - $bottom_inset}]
    foreach net $nets {
        set highest $lowest
        dict for {g on} $tracks {
            if {[dict exists $on $net]} {
                set highest [expr {max($highest, [lindex [dict get $on $net] 3])}]
            }
        }
        set x [dict get $spine_x $net]
        set rect [list $x $lowest [expr {$x + $via3}] $highest]
        midrib::paint_box metal3 $rect
        if {$net} {
            dict set ports BOTTOM$net [list metal3 $rect]
        }
    }

    # Top spines in the band, the filling dummies' net uppermost
    set spine_y [dict create]
    set i 0
    foreach net $nets {
        set y2 [expr {$y0 + $band + $top_of_band - $i * $spine_pitch}]
        set rect [list [expr {$active_left + $top_inset}] [expr {$y2 - $via4}] [expr {$active_right - $top_inset}] $y2]
        midrib::paint_box metal4 $rect
        dict set spine_y $net [expr {$y2 - $via4 / 2.0}]
        if {$net} {
            dict set ports TOP$net [list metal4 $rect]
        }
        incr i
    }

    # Each unit: a metal3 stub from its bottom plate to its track, beside its
    # centre on the side of its gap, and a via4 on its top plate's edge under
    # its net's metal5 track in that column
    set column_nets [column_nets $grid]
    set reach [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set net [lindex $grid $r $c]
            set unit [dict get $placed [expr {$r + 1}] [expr {$c + 1}]]
            set g [dict get $unit_gap $r $c]
            set up [expr {$g == $r + 1}]
            lassign [dict get $unit box] bx1 by1 bx2 by2
            set centre [expr {($bx1 + $bx2) / 2.0}]
            lassign [dict get $tracks $g $net] tx1 ty1 tx2 ty2
            lassign [lindex [dict get $unit pins C2] 1] px1 py1 px2 py2
            if {$up} {
                set x [expr {$centre + $stub_offset}]
                midrib::paint_box metal3 [column $x $stub [expr {$py2 - $overlap}] $ty2]
            } else {
                set x [expr {$centre - $stub_offset}]
                midrib::paint_box metal3 [column $x $stub $ty1 [expr {$py1 + $overlap}]]
            }
            midrib::paint_box via3 [midrib::square $x [expr {($ty1 + $ty2) / 2.0}] $via3]

            set here [lindex $column_nets $c]
            if {$c > ($columns - 1) / 2.0} {
                set here [lreverse $here]
            }
            set track_x [expr {$centre + ([lsearch $here $net] - ([llength $here] - 1) / 2.0) * $slot}]
            lassign [lindex [dict get $unit pins C1] 1] qx1 qy1 qx2 qy2
            if {$up} {
                set via [list [expr {$track_x - $via4 / 2.0}] $qy2 [expr {$track_x + $via4 / 2.0}] [expr {$qy2 + $via4}]]
            } else {
                set via [list [expr {$track_x - $via4 / 2.0}] [expr {$qy1 - $via4}] [expr {$track_x + $via4 / 2.0}] $qy1]
            }
            midrib::paint_box via4 $via
            set key [list $net $track_x]
            set top [lindex $via 3]
            if {[dict exists $reach $key]} {
                set top [expr {max($top, [dict get $reach $key])}]
            }
            dict set reach $key $top
        }
    }
    # Metal5 tracks from each net's top spine up to its highest via4
    dict for {key top} $reach {
        lassign $key net x
        set y [dict get $spine_y $net]
        midrib::paint_box via4 [midrib::square $x $y $via4]
        set bottom [expr {$y - $via4 / 2.0 - $metal5_enclosure}]
        midrib::paint_box metal5 [column $x $metal5_width $bottom [expr {$top + $metal5_enclosure}]]
    }

    # Dummy ring: each dummy joined to the next round the array. The strap
    # across the side gap in the lowest row is metal4 alone, because the
    # bottom spines pass under it.
    set ring {}
    set last_row [expr {$rows + 1}]
    set last_column [expr {$columns + 1}]
    for {set c 0} {$c <= $last_column} {incr c} { lappend ring [list 0 $c] }
    for {set r 1} {$r <= $last_row} {incr r} { lappend ring [list $r $last_column] }
    for {set c [expr {$last_column - 1}]} {$c >= 0} {incr c -1} { lappend ring [list $last_row $c] }
    for {set r [expr {$last_row - 1}]} {$r > 0} {incr r -1} { lappend ring [list $r 0] }
    foreach place $ring next [concat [lrange $ring 1 end] [list [lindex $ring 0]]] {
        set first [dict get $placed {*}$place]
        set second [dict get $placed {*}$next]
        lassign [dict get $first box] ax1 ay1
        lassign [dict get $second box] bx1 by1
        if {$bx1 < $ax1 || $by1 < $ay1} {
            lassign [list $second $first] first second
        }
        if {$place eq {0 0} && $next eq {0 1}} {
            set straps [join_units $first $second 0 metal4]
            dict set ports VSS [list metal4 [dict get $straps metal4]]
        } else {
            join_units $first $second 1
        }
    }

    # Filling dummies join the ring through their spines
    if {$filled} {
        set x [dict get $spine_x 0]
        set dummy [dict get $placed 1 0]
        lassign [lindex [dict get $dummy pins C2] 1] px1 py1 px2 py2
        midrib::paint_box metal3 [row [expr {($py1 + $py2) / 2.0}] $stub [expr {$px2 - $overlap}] [expr {$x + $via3}]]
        set dummy [dict get $placed 0 1]
        lassign [lindex [dict get $dummy pins C1] 1] qx1 qy1 qx2 qy2
        set y [dict get $spine_y 0]
        midrib::paint_box metal4 [column [expr {($qx1 + $qx2) / 2.0}] $via4 $y [expr {$qy1 + $overlap}]]
    }

    # Worst offset in microns, from the units' places
    set centre_x [expr {($active_left + $active_right) / 2.0}]
    set centre_y [expr {([lindex $row_y 1] + [lindex $row_y $rows] + $height) / 2.0}]
    set offset 0.0
    dict for {net instances} $devices {
        set sx 0.0
        set sy 0.0
        foreach instance $instances {
            regexp {_r(\d+)c(\d+)$} $instance -> r c
            set sx [expr {$sx + [lindex $column_x $c] + $width / 2.0}]
            set sy [expr {$sy + [lindex $row_y $r] + $height / 2.0}]
        }
        set n [llength $instances]
        set offset [expr {max($offset, hypot($sx / $n - $centre_x, $sy / $n - $centre_y))}]
    }

    set bbox [list $x0 $y0 [expr {$active_right + $width}] [expr {[lindex $row_y end] + $height}]]
    return [midrib::result [dict create kind cap_array bbox $bbox rows $rows grid $grid \
        offset [format %.3f $offset] ports $ports devices $devices]]
}
