# Three rings of one kind abutted in x and in y, one leaf in each

# The shared outer rail is VSS. Rings with an n-tap rail label it VDD1 to VDD3,
# because their wells stay apart. Pins in skip are not labelled.
proc abut_rings {kind leaf fill skip} {
    set margin [midrib::ring::margin $kind]
    lassign [dict get [midrib::leaf_view $leaf] box] x1 y1 x2 y2
    set pitch_x [expr {$x2 - $x1 + 2 * $margin}]
    set pitch_y [expr {$y2 - $y1 + 2 * $margin}]
    set number 0
    foreach {column row} {0 0 1 0 0 1} {
        incr number
        set placed [midrib::place_leaf $leaf u$number \
            [expr {$column * $pitch_x + $margin}] [expr {$row * $pitch_y + $margin}]]
        set options [list -enclose [dict get $placed box]]
        if {$fill} {
            lappend options -fill 1
        }
        set ring [midrib::ring $kind {*}$options]
        midrib::label_leaf $placed $number $skip
        if {[dict exists $ring ports VDD]} {
            midrib::label_port VDD$number {*}[dict get $ring ports VDD]
        }
        if {$number == 1} {
            midrib::label_port VSS {*}[dict get $ring ports VSS]
        }
    }
}
