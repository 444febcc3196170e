# n-well ring around one pfet_01v8_unit, its n-well filled to the band
set margin [midrib::ring::margin nwell]
set pfet [midrib::place_leaf pfet_01v8_unit u1 $margin $margin]
set ring [midrib::ring nwell -enclose [dict get $pfet box] -fill 1]
midrib::label_leaf $pfet "" {B}
midrib::label_ports $ring ""
