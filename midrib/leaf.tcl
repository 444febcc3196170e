# Leaf cells: read a leaf's box and pins, and place it

# A leaf's FIXED_BBOX and port labels in microns, read from its .mag on
# Magic's search path: {box {x1 y1 x2 y2} pins {NAME {LAYER {x1 y1 x2 y2}} ...}}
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
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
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
    return [dict create box $box pins $pins]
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
