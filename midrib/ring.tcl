# Closed guard rings: ptap, nwell and dnwell

namespace eval midrib::ring {
    midrib::use_rules {
        rail tap_rail inset tap_contact_inset cut contact licon_space licon_space mcon_space mcon_space
        band nwell_band tap_gap band_to_ptap
        dnwell_inside dnwell_inside dnwell_outside dnwell_outside dnwell_free dnwell_free
        least least_space least_thick least_space_thick thick_space thick_space
    }
}

proc midrib::ring::defaults {} {
    return [dict create enclose {} space [midrib::rule ring_space] fill 0]
}

proc midrib::ring::check {kind parameters} {
    set caller "midrib::ring $kind"
    if {$kind ni {ptap nwell dnwell}} {
        error "midrib::ring: kind must be ptap, nwell or dnwell, got '$kind'"
    }
    midrib::check_box $caller enclose [dict get $parameters enclose]
    check_space $caller $kind [dict get $parameters space]
    set fill [dict get $parameters fill]
    if {$fill ni {0 1}} {
        error "$caller: -fill is 0 or 1, got '$fill'"
    }
    if {$fill && $kind ne "nwell"} {
        error "$caller: only an nwell ring can be filled"
    }
}

# Refuse a space that is not a number on the grid, or below the least that
# the ring needs around thin-oxide contents, or thick-oxide ones if thick is 1
proc midrib::ring::check_space {caller kind space {thick 0}} {
    variable least
    variable least_thick
    midrib::steps $caller space $space
    set floor [dict get [expr {$thick ? $least_thick : $least}] $kind]
    if {$space < $floor - 1e-9} {
        set contents [expr {$thick ? "a thick-oxide leaf" : "thin-oxide contents"}]
        error "$caller: -space $space is below the least of [format %g $floor] um that a $kind ring needs around $contents"
    }
}

# The parameters of a primitive with its ring's space checked, an empty
# space taking the default for its contents. The space of -ring none is not
# used, and is checked only as a number on the grid.
proc midrib::ring::resolve_space {caller kind parameters {thick 0}} {
    variable thick_space
    set space [dict get $parameters space]
    if {$space eq ""} {
        set space [expr {$thick ? $thick_space : [dict get [defaults] space]}]
        dict set parameters space $space
    }
    if {$kind eq "none"} {
        midrib::steps $caller space $space
    } else {
        check_space $caller $kind $space $thick
    }
    return $parameters
}

# Distance from the enclosed box to the outer edge of the ring
proc midrib::ring::margin {kind {space ""}} {
    variable rail
    variable band
    variable tap_gap
    variable dnwell_inside
    variable dnwell_outside
    variable dnwell_free
    if {$space eq ""} {
        set space [dict get [defaults] space]
    }
    switch -- $kind {
        ptap { return [expr {$space + $rail}] }
        nwell { return [expr {$space + $band + $tap_gap + $rail}] }
        dnwell { return [expr {$space + $dnwell_inside + $dnwell_outside + $dnwell_free}] }
    }
    error "midrib::ring: kind must be ptap, nwell or dnwell, got '$kind'"
}

# One closed tap rail: tap, contact, li, mcon, metal1
proc midrib::ring::tap_rail {tap contact outer} {
    variable rail
    variable inset
    variable cut
    variable licon_space
    variable mcon_space
    midrib::paint_loop $tap $outer $rail
    midrib::paint_loop_contacts $contact $outer $rail $inset $cut $licon_space
    midrib::paint_loop locali $outer $rail
    midrib::paint_loop_contacts viali $outer $rail $inset $cut $mcon_space
    midrib::paint_loop metal1 $outer $rail
}

# Bottom side of a rail on metal1, for the port label
proc midrib::ring::rail_port {outer} {
    variable rail
    lassign $outer x1 y1 x2 y2
    return [list metal1 [list $x1 $y1 $x2 [expr {$y1 + $rail}]]]
}

proc midrib::ring::draw {kind parameters} {
    variable rail
    variable band
    variable dnwell_inside
    variable dnwell_outside
    set enclose [dict get $parameters enclose]
    set inner [midrib::grow $enclose [dict get $parameters space]]
    set bbox [midrib::grow $enclose [margin $kind [dict get $parameters space]]]
    set ports [dict create]
    switch -- $kind {
        ptap {
            tap_rail psubdiff psubdiffcont $bbox
            dict set ports VSS [rail_port $bbox]
        }
        nwell {
            set band_outer [midrib::grow $inner $band]
            if {[dict get $parameters fill]} {
                midrib::paint_box nwell $band_outer
            } else {
                midrib::paint_loop nwell $band_outer $band
            }
            set ntap [midrib::grow $inner [expr {($band + $rail) / 2.0}]]
            tap_rail nsubdiff nsubdiffcont $ntap
            tap_rail psubdiff psubdiffcont $bbox
            dict set ports VDD [rail_port $ntap]
            dict set ports VSS [rail_port $bbox]
        }
        dnwell {
            set width [expr {$dnwell_inside + $dnwell_outside}]
            midrib::paint_box dnwell [midrib::grow $inner $dnwell_inside]
            midrib::paint_loop nwell [midrib::grow $inner $width] $width
            set ntap [midrib::grow $inner [expr {$dnwell_inside + $rail / 2.0}]]
            tap_rail nsubdiff nsubdiffcont $ntap
            tap_rail psubdiff psubdiffcont $bbox
            dict set ports VDD [rail_port $ntap]
            dict set ports VSS [rail_port $bbox]
        }
    }
    return [midrib::result [dict create kind $kind bbox $bbox enclose $enclose ports $ports devices {}]]
}

# midrib::ring KIND -enclose {x1 y1 x2 y2} ?-space S? ?-fill 0|1?
#   Draws a closed guard ring around the box into the edit cell and returns
#   {kind bbox enclose ports devices}, each port {metal1 rect}. Every kind ends
#   in a p-tap rail (VSS) at its bounding box, so rings abut in x and y on a
#   shared rail.
proc midrib::ring {{kind ""} args} {
    midrib::check_first_argument midrib::ring kind $kind [ring::defaults]
    set parameters [midrib::options "midrib::ring $kind" [ring::defaults] $args]
    ring::check $kind $parameters
    return [ring::draw $kind $parameters]
}
