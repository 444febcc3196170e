# The layout rules and sizes that every primitive draws to, in microns

namespace eval midrib {
    variable rules [dict create]
}

proc midrib::define {name value} {
    variable rules
    dict set rules $name $value
}

# One value of the table
proc midrib::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "midrib: no rule '$name'"
    }
    return [dict get $rules $name]
}

# Set variables of the calling namespace from the table: {LOCAL RULE ...}
proc midrib::use_rules {names} {
    foreach {local name} $names {
        uplevel 1 [list variable $local [rule $name]]
    }
}

midrib::define grid 0.005

# Tap rails: tap, li and metal1 of one width, contacts inset from each edge
midrib::define tap_rail 0.41             ;# contact + 2 x tap_contact_inset
midrib::define tap_contact_inset 0.12    ;# tap enclosure of licon in one direction (licon.7)
midrib::define contact 0.17              ;# licon.1, ct.1
midrib::define licon_space 0.17          ;# licon.2
midrib::define mcon_space 0.19           ;# ct.2

# Ring wells
midrib::define nwell_band 0.84           ;# nwell.1
# 0.13 would do (difftap.11). 0.30 keeps the bands of two abutted rings
# 1.42 apart, more than the 1.27 of nwell.2a.
midrib::define band_to_ptap 0.30
midrib::define dnwell_inside 1.03        ;# nwell.6
midrib::define dnwell_outside 0.40       ;# nwell.5a
midrib::define dnwell_free 4.10          ;# 4.5 (nwell.7) less the band's 0.4 outside the deep n-well

# Space from the enclosed box to the ring. The least spaces hold for
# contents drawn to the leaf rules, with tap, li and metal1 up to the box
# edge, and the GDS fails DRC one grid step below each.
midrib::define ring_space 0.5
midrib::define least_space {ptap 0.27 nwell 0.20 dnwell 0.20}   ;# diff/tap.3 to a leaf's tap, diff/tap.9 to the band
# Around a thick-oxide leaf, whose hvi reaches 0.53 past its box: hvdifftap.23
# (0.18) from the hvi to the p-tap, and hvi.5 with nsd/psd.5 to the n-tap.
# Magic's DRC does not check hvdifftap.23 on tap, checks/thick_oxide.py does.
midrib::define least_space_thick {ptap 0.71 nwell 0.825 dnwell 0.825}
midrib::define thick_space 1.0
# The PNP leaves' n-well lies 0.64 inside their box, so the band keeps 1.64
# to it (1.27, nwell.2a) and leaves room for the emitter spine.
midrib::define pnp_ring_space 1.0

# Routing of the MOS arrays and the PNP array
midrib::define channel_slot 0.70         ;# a metal3 track and 0.36 to the next (met3.2, 0.3)
midrib::define channel_track 0.34        ;# a via2 with 0.03 of metal3 round it (met3.4, 0.025)
midrib::define via1 0.26                 ;# via.1a + 2 x via.4a
midrib::define via1_end 0.03             ;# via.5a - via.4a, in one direction
midrib::define via2 0.28                 ;# via2.1a + 2 x via2.4
midrib::define via2_end 0.045            ;# via2.4a - via2.4, in one direction
midrib::define metal2_width 0.28         ;# stubs and spines, as wide as a via2
midrib::define metal2_space 0.28         ;# spines clear of an array, and PNP tracks apart (met2.2, 0.14)
midrib::define spine_pitch 0.56
midrib::define pnp_spine 0.50

# MiM arrays
midrib::define mim_bottom_space 1.20     ;# metal3 to any bottom plate (capm.2b, capm.11 as Magic asks it)
midrib::define mim_top_space 0.40        ;# metal4 to a top plate wider than 3 um (met4.5b)
midrib::define mim_stub 1.00
midrib::define mim_stub_offset 1.00      ;# a unit's metal3 and metal4 stubs sit this far either side of its centre
midrib::define mim_strap 2.00            ;# dummy to dummy, on both metals
midrib::define via3 0.60
midrib::define plate_overlap 0.10        ;# paint reaching into a plate
midrib::define mim_column_slot 3.20      ;# metal5 tracks over a column, a width and a space apart
midrib::define via4 1.18                 ;# via4.1 + 2 x via4.4
midrib::define metal4_space 0.30         ;# met4.2
midrib::define metal5_width 1.60         ;# met5.1
midrib::define metal5_enclosure 0.12     ;# met5.3 - via4.4, past the via4's metal4
