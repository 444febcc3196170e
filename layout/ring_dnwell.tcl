# Deep n-well ring around one nfet_01v8_lvt_unit, whose p-well it isolates
set margin [midrib::ring::margin dnwell]
set nfet [midrib::place_leaf nfet_01v8_lvt_unit u1 $margin $margin]
set ring [midrib::ring dnwell -enclose [dict get $nfet box]]
midrib::label_leaf $nfet ""
midrib::label_ports $ring ""
