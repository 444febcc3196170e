# Leaf cells: read a leaf's box and pins, and place it

namespace eval midrib {
    # The pins, each on its metal, that a primitive needs of a leaf of its kind
    variable leaf_pins {
        MOS {D metal1 G metal1 S metal1 B metal1}
        PNP {C metal1 B metal1 E metal1}
        resistor {R1 metal1 R2 metal1 B metal1}
        MiM {C1 metal4 C2 metal3}
    }
}

# A leaf's FIXED_BBOX, port labels in microns and layer types, read from its
# .mag on Magic's search path:
# {box {x1 y1 x2 y2} pins {NAME {LAYER {x1 y1 x2 y2}} ...} types {TYPE ...}}
proc midrib::leaf_view {name} {
    set file ""
    foreach directory [path search] {
        if {[file exists [file join $directory $name.mag]]} {
            set file [file join $directory $name.mag]
            break
        }
    }
    if {$file eq ""} {
        error "midrib::leaf_view: $name.mag is not on Magic's search path"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set scale 0.01
    set box {}
    set pins [dict create]
    set types {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> type]} {
            lappend types $type
        } elseif {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set box [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]
        } elseif {[regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 pin]} {
            dict set pins $pin [list $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]]
        }
    }
    if {$box eq {}} {
        error "midrib::leaf_view: $file has no FIXED_BBOX"
    }
    if {[dict size $pins] == 0} {
        error "midrib::leaf_view: $file has no port labels"
    }
    return [dict create box $box pins $pins types $types]
}

# The view of a leaf, after a check that it has the pins of its kind (MOS, PNP,
# resistor or MiM), so that a primitive refuses a wrong leaf before it draws.
proc midrib::leaf_of_kind {caller leaf kind} {
    variable leaf_pins
    set view [leaf_view $leaf]
    set needed [dict get $leaf_pins $kind]
    foreach {pin layer} $needed {
        if {![dict exists $view pins $pin] || [lindex [dict get $view pins $pin] 0] ne $layer} {
            error "$caller: leaf $leaf has no pin $pin on $layer, which a $kind leaf needs ([dict keys $needed])"
        }
    }
    return $view
}

# True for a leaf drawn in thick-oxide types, such as the native unit
proc midrib::thick_oxide {view} {
    return [expr {[lsearch -regexp [dict get $view types] {^(mv|nnfet)}] >= 0}]
}

proc midrib::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Place a leaf with its box's lower left at x y; returns its view moved there
proc midrib::place_leaf {name instance x y} {
    set view [leaf_view $name]
    lassign [dict get $view box] x1 y1
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    box [um $dx] [um $dy] [um $dx] [um $dy]
    getcell $name
    identify $instance
    set pins [dict create]
    dict for {pin place} [dict get $view pins] {
        lassign $place layer rect
        dict set pins $pin [list $layer [shift $rect $dx $dy]]
    }
    return [dict create box [shift [dict get $view box] $dx $dy] pins $pins]
}

# Label a placed leaf's pins in the edit cell, each on its own layer, as
# port NAME with the given suffix; pins in skip stay unlabelled
proc midrib::label_leaf {placed suffix {skip {}}} {
    dict for {pin place} [dict get $placed pins] {
        if {$pin in $skip} continue
        lassign $place layer rect
        paint_box $layer $rect
        label_port $pin$suffix $layer $rect
    }
}
