# A plain bank of four cap_mim_m3_1_unit, the size of one output filter of the reference
set bank [midrib::cap_array cap_mim_m3_1_unit -counts 4 -dummies 0 -name filter]
midrib::label_ports $bank ""
