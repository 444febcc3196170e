# Matched MOS arrays: the interdigitated pair and the common-centroid mirror

namespace eval midrib::matched {
    # Routing above each active row: metal3 tracks in slots of one pitch, and
    # vertical metal2 spines left of the array that join a net's tracks
    midrib::use_rules {
        slot channel_slot track channel_track via1 via1 via1_end via1_end via2 via2 via2_end via2_end
        metal2 metal2_width spine_pitch spine_pitch spine_gap metal2_space
    }
}

proc midrib::matched::centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# One active unit: its device and its terminal nets. An empty s or d is
# joined by metal1 to the next unit in the row, as in a series chain.
proc midrib::matched::unit {device s g d} {
    return [dict create device $device s $s g $g d $d]
}

# Tie a dummy's source, drain and gate to its body rail in metal1
proc midrib::matched::tie_dummy {pins} {
    lassign [lindex [dict get $pins S] 1] sx1 sy1 sx2 sy2
    lassign [lindex [dict get $pins D] 1] dx1 dy1 dx2 dy2
    lassign [lindex [dict get $pins G] 1] gx1 gy1 gx2 gy2
    lassign [lindex [dict get $pins B] 1] bx1 by1 bx2 by2
    midrib::paint_box metal1 [list $sx1 $by2 $sx2 $sy1]
    midrib::paint_box metal1 [list $dx1 $by2 $dx2 $dy1]
    midrib::paint_box metal1 [list $sx1 $sy2 $gx1 $gy2]
}

# Join a unit's drain to the next unit's source in metal1
proc midrib::matched::bridge {pins next} {
    lassign [lindex [dict get $pins D] 1] dx1 dy1 dx2 dy2
    lassign [lindex [dict get $next S] 1] sx1 sy1 sx2 sy2
    midrib::paint_box metal1 [list $dx2 [expr {max($dy1, $sy1)}] $sx1 [expr {min($dy2, $sy2)}]]
}

# Metal2 from bottom up to a track at y, and the via2 that lands it there
proc midrib::matched::land {x bottom y} {
    variable via2
    variable via2_end
    variable metal2
    set half [expr {$metal2 / 2.0}]
    midrib::paint_box metal2 [list [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$y + $via2 / 2.0 + $via2_end}]]
    midrib::paint_box via2 [midrib::square $x $y $via2]
}

# Source or drain column up to its track: via1 near the column's top, then a
# metal2 stub
proc midrib::matched::drop_column {rect y} {
    variable via1
    variable via1_end
    lassign $rect x1 y1 x2 y2
    set x [lindex [centre $rect] 0]
    set contact_y [expr {$y2 - $via1_end - $via1 / 2.0}]
    set contact [midrib::square $x $contact_y $via1]
    set bottom [expr {$contact_y - $via1 / 2.0 - $via1_end}]
    midrib::paint_box metal1 [list [lindex $contact 0] $bottom [lindex $contact 2] $y2]
    midrib::paint_box via1 $contact
    land $x $bottom $y
}

# Gate pad up to its track: a metal1 stub, then via1 and via2 stacked
proc midrib::matched::drop_gate {rect y} {
    variable via1
    variable via1_end
    variable via2
    variable via2_end
    lassign $rect x1 y1 x2 y2
    set x [lindex [centre $rect] 0]
    set half [expr {$via1 / 2.0}]
    midrib::paint_box metal1 [list [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y + $half + $via1_end}]]
    midrib::paint_box via1 [midrib::square $x $y $via1]
    land $x [expr {$y - $via2 / 2.0 - $via2_end}] $y
}

# Nets of a row in track order: sources, then drains, then gates
proc midrib::matched::row_nets {row} {
    set nets {}
    foreach key {s d g} {
        foreach cell $row {
            if {$cell eq "dummy"} continue
            set net [dict get $cell $key]
            if {$net ne "" && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Draw a grid of one leaf with a routing channel above each row that holds an
# active unit. rows: bottom row first, each a list of cells, a cell being
# "dummy" or a [unit]. Rows of one band number in bands (all 0 by default)
# get channels of one height. Returns {enclose ports devices}: the drawn box, each
# net's port {metal3 rect} on its lowest track, the body B on the first rail
# {metal1 rect}, and each device's instances.
proc midrib::matched::grid {leaf name rows x y {bands {}}} {
    variable slot
    variable track
    variable via2
    variable via2_end
    variable metal2
    variable spine_pitch
    variable spine_gap
    set unit [midrib::leaf_view $leaf]
    lassign [dict get $unit box] lx1 ly1 lx2 ly2
    set width [expr {$lx2 - $lx1}]
    set height [expr {$ly2 - $ly1}]
    set columns [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $columns} {
            error "midrib::matched: rows of unequal length"
        }
    }

    # Tracks of each channel. The channels of a band are as tall as its
    # fullest, so that its rows stay symmetric about their centre in y.
    set channels [lmap row $rows {row_nets $row}]
    if {$bands eq {}} {
        set bands [lrepeat [llength $rows] 0]
    }
    set slots [dict create]
    foreach nets $channels band $bands {
        if {![dict exists $slots $band] || [llength $nets] > [dict get $slots $band]} {
            dict set slots $band [llength $nets]
        }
    }
    # A net on more than one channel gets a spine
    set count [dict create]
    foreach nets $channels {
        foreach net $nets {
            dict incr count $net
        }
    }
    set spines [dict create]
    dict for {net times} $count {
        if {$times > 1} {
            dict set spines $net {}
        }
    }
    set left [expr {[dict size $spines] ? $spine_gap + [dict size $spines] * $spine_pitch : 0}]
    set array_x [expr {$x + $left}]
    set right [expr {$array_x + $columns * $width}]
    set index 0
    foreach net [dict keys $spines] {
        set x2 [expr {$array_x - $spine_gap - $index * $spine_pitch}]
        dict set spines $net [list [expr {$x2 - $metal2}] $x2]
        incr index
    }

    # Units row by row, each active row with its channel above it
    set ports [dict create]
    set devices [dict create]
    set tracks [dict create]
    set top $y
    set row_number 0
    foreach row $rows nets $channels band $bands {
        set placed {}
        set column 0
        foreach cell $row {
            lappend placed [midrib::place_leaf $leaf ${name}_r${row_number}c$column \
                [expr {$array_x + $column * $width}] $top]
            incr column
        }
        set top [expr {$top + $height}]
        set track_y [dict create]
        set index 0
        foreach net $nets {
            set centre_y [expr {$top + ($index + 0.5) * $slot}]
            dict set track_y $net $centre_y
            dict lappend tracks $net $centre_y
            set start $array_x
            if {[dict exists $spines $net]} {
                set start [expr {[lindex [dict get $spines $net] 0] - $via2_end}]
            }
            set rect [list $start [expr {$centre_y - $track / 2.0}] $right [expr {$centre_y + $track / 2.0}]]
            midrib::paint_box metal3 $rect
            if {![dict exists $ports $net]} {
                dict set ports $net [list metal3 $rect]
            }
            incr index
        }
        if {[llength $nets]} {
            set top [expr {$top + [dict get $slots $band] * $slot}]
        }
        set column 0
        foreach cell $row view $placed {
            set pins [dict get $view pins]
            if {$cell eq "dummy"} {
                tie_dummy $pins
            } else {
                dict lappend devices [dict get $cell device] ${name}_r${row_number}c$column
                foreach {key pin} {s S d D} {
                    set net [dict get $cell $key]
                    if {$net ne ""} {
                        drop_column [lindex [dict get $pins $pin] 1] [dict get $track_y $net]
                    }
                }
                if {[dict get $cell d] eq ""} {
                    bridge $pins [dict get [lindex $placed [expr {$column + 1}]] pins]
                }
                drop_gate [lindex [dict get $pins G] 1] [dict get $track_y [dict get $cell g]]
            }
            incr column
        }
        incr row_number
    }

    # Spines, with a via2 at each of their tracks
    set reach [expr {$via2 / 2.0 + $via2_end}]
    dict for {net span} $spines {
        lassign $span x1 x2
        set ys [lsort -real [dict get $tracks $net]]
        midrib::paint_box metal2 [list $x1 [expr {[lindex $ys 0] - $reach}] $x2 [expr {[lindex $ys end] + $reach}]]
        foreach centre_y $ys {
            midrib::paint_box via2 [midrib::square [expr {($x1 + $x2) / 2.0}] $centre_y $via2]
        }
    }
    set body [lindex [dict get $unit pins B] 1]
    dict set ports B [list metal1 [midrib::shift $body [expr {$array_x - $lx1}] [expr {$y - $ly1}]]]
    return [dict create enclose [list $x $y $right $top] ports $ports devices $devices]
}

# An empty space takes the default for the leaf: 0.5, or 1.0 round a
# thick-oxide leaf such as the native unit.
proc midrib::matched::defaults {} {
    return [dict create name m at {0 0} ring ptap space {}]
}

# Check the options and the MOS leaf before anything is drawn; returns the
# parameters with the space filled in.
proc midrib::matched::check {caller leaf parameters} {
    midrib::check_placement $caller $parameters
    set ring [dict get $parameters ring]
    if {$ring ni {ptap nwell dnwell none}} {
        error "$caller: -ring is ptap, nwell, dnwell or none, got '$ring'"
    }
    set view [midrib::leaf_of_kind $caller $leaf MOS]
    set well [expr {"nwell" in [dict get $view types]}]
    # A filled nwell ring over NMOS units, or a PMOS unit's own well in the
    # p-well of a dnwell ring, fails Magic's DRC at any space.
    if {$ring eq "nwell" && !$well} {
        error "$caller: -ring nwell fills its well over the units, so it takes PMOS leaves only"
    }
    if {$ring eq "dnwell" && $well} {
        error "$caller: -ring dnwell isolates a p-well for NMOS leaves, and $leaf brings its own n-well"
    }
    return [midrib::ring::resolve_space $caller $ring $parameters [midrib::thick_oxide $view]]
}

# Draw the grid inside its ring, with the bounding box's lower left at -at
proc midrib::matched::enclosed {kind leaf parameters rows {bands {}}} {
    set ring [dict get $parameters ring]
    set space [dict get $parameters space]
    lassign [midrib::origin $parameters $ring $space] x y
    set drawn [grid $leaf [dict get $parameters name] $rows $x $y $bands]
    set enclose [dict get $drawn enclose]
    lassign [midrib::ring_around $ring $enclose $space {*}[expr {$ring eq "nwell" ? {-fill 1} : {}}]] bbox ring_ports
    return [midrib::result [dict create kind $kind ring $ring bbox $bbox enclose $enclose \
        ports [dict merge [dict get $drawn ports] $ring_ports] devices [dict get $drawn devices]]]
}

# midrib::pair LEAF ?-units N? ?-series N? ?-name NAME? ?-at {x y}? ?-ring KIND? ?-space S?
#   Draws devices A and B of N units each as D ABBA ... ABBA D in one row, each
#   unit a chain of -series leaves, with dummies tied to the body. Ports DA GA
#   DB GB S on metal3, the body B, and the ring's.
proc midrib::pair {{leaf ""} args} {
    set defaults [dict merge [matched::defaults] {units 4 series 1}]
    midrib::check_first_argument midrib::pair leaf $leaf $defaults
    set caller "midrib::pair $leaf"
    set parameters [midrib::options $caller $defaults $args]
    set parameters [matched::check $caller $leaf $parameters]
    set units [dict get $parameters units]
    set series [dict get $parameters series]
    midrib::count $caller units $units 2
    midrib::count $caller series $series 1
    if {$units % 2} {
        error "$caller: -units $units is odd; ABBA needs an even count"
    }
    set row [list dummy]
    for {set group 0} {$group < $units / 2} {incr group} {
        foreach device {A B B A} {
            for {set link 1} {$link <= $series} {incr link} {
                set s [expr {$link == 1 ? "S" : ""}]
                set d [expr {$link == $series ? "D$device" : ""}]
                lappend row [matched::unit $device $s G$device $d]
            }
        }
    }
    lappend row dummy
    return [matched::enclosed pair $leaf $parameters [list $row]]
}

# midrib::mirror LEAF -ratios {R1 R2 ...} ?-units N? ?-rows N? ?-cascode 0|1?
#         ?-name NAME? ?-at {x y}? ?-ring KIND? ?-space S?
#   Draws devices 1 to N at R1 x N, R2 x N ... units in a common-centroid array
#   of -rows rows, with a ring of dummies. Ports D1 ... DN, G and S on metal3,
#   the body B, and the ring's. -cascode 1 adds the same array of cascodes
#   C1 ... CN above, from D1 ... DN to O1 ... ON with their gates on CG.
proc midrib::mirror {{leaf ""} args} {
    set defaults [dict merge [matched::defaults] {ratios {} units 1 rows 2 cascode 0}]
    midrib::check_first_argument midrib::mirror leaf $leaf $defaults
    set caller "midrib::mirror $leaf"
    set parameters [midrib::options $caller $defaults $args]
    set parameters [matched::check $caller $leaf $parameters]
    set ratios [dict get $parameters ratios]
    set units [dict get $parameters units]
    midrib::count $caller units $units 1
    midrib::count $caller rows [dict get $parameters rows] 1
    if {[llength $ratios] < 2} {
        error "$caller: -ratios needs two devices or more, got '$ratios'"
    }
    foreach ratio $ratios {
        midrib::count $caller ratios $ratio 1
    }
    set counts [lmap ratio $ratios {expr {$ratio * $units}}]
    set pattern [midrib::pattern $caller $counts [dict get $parameters rows]]
    set columns [expr {[llength [lindex $pattern 0]] + 2}]
    set dummies [lrepeat $columns dummy]
    set cascode [dict get $parameters cascode]
    if {$cascode ni {0 1}} {
        error "$caller: -cascode is 0 or 1, got '$cascode'"
    }
    set rows [list $dummies]
    set bands [list 0]
    foreach band [lrange {0 1} 0 $cascode] {
        foreach numbers $pattern {
            set row [list dummy]
            foreach number $numbers {
                set device [expr {$number + 1}]
                if {$band} {
                    lappend row [matched::unit C$device D$device CG O$device]
                } else {
                    lappend row [matched::unit $device S G D$device]
                }
            }
            lappend rows [lappend row dummy]
            lappend bands $band
        }
    }
    lappend rows $dummies
    lappend bands 0
    return [matched::enclosed mirror $leaf $parameters $rows $bands]
}
