# p-tap ring around one nfet_01v8_unit
set margin [midrib::ring::margin ptap]
set nfet [midrib::place_leaf nfet_01v8_unit u1 $margin $margin]
set ring [midrib::ring ptap -enclose [dict get $nfet box]]
midrib::label_leaf $nfet "" {B}
midrib::label_ports $ring ""
