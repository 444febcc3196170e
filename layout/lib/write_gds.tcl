# Write one cell's GDS from its .mag
set cell $env(MIDRIB_CELL)
set gds $env(MIDRIB_GDS)
# Magic's load makes an empty cell when it finds no file, so look first.
set found 0
foreach dir [split $env(MIDRIB_MAG_PATH) :] {
    addpath [file normalize $dir]
    if {[file exists [file join $dir $cell.mag]]} { set found 1 }
}
if {!$found} {
    puts stderr "write_gds: $cell.mag is not on $env(MIDRIB_MAG_PATH)"
    exit 1
}
load $cell
if {[catch {gds write $gds} message]} {
    puts stderr "write_gds: $message"
    exit 1
}
if {![file exists $gds]} {
    puts stderr "write_gds: Magic wrote no $gds"
    exit 1
}
quit -noprompt
