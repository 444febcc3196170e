# One ring of each kind: nwell abutted to ptap in x, dnwell abutted to both in y
set ptap_margin [midrib::ring::margin ptap]
set nfet [midrib::place_leaf nfet_01v8_unit u1 $ptap_margin $ptap_margin]
set ptap [midrib::ring ptap -enclose [dict get $nfet box]]
midrib::label_leaf $nfet 1 {B}
midrib::label_port VSS {*}[dict get $ptap ports VSS]
lassign [dict get $ptap bbox] - - right

set margin [midrib::ring::margin nwell]
set pfet [midrib::place_leaf pfet_01v8_unit u2 [expr {$right + $margin}] $margin]
set nwell [midrib::ring nwell -enclose [dict get $pfet box] -fill 1]
midrib::label_leaf $pfet 2 {B}
midrib::label_port VDD2 {*}[dict get $nwell ports VDD]
lassign [dict get $nwell bbox] - - - top

set margin [midrib::ring::margin dnwell]
set lvt [midrib::place_leaf nfet_01v8_lvt_unit u3 $margin [expr {$top + $margin}]]
set dnwell [midrib::ring dnwell -enclose [dict get $lvt box]]
midrib::label_leaf $lvt 3
midrib::label_port VDD3 {*}[dict get $dnwell ports VDD]
