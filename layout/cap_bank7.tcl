# A plain bank of seven cap_mim_m3_1_unit in two rows, the size of the reference's Miller capacitor
set bank [midrib::cap_array cap_mim_m3_1_unit -counts 7 -dummies 0 -rows 2 -name miller]
midrib::label_ports $bank ""
