# Three capacitors of 4, 2 and 1 cap_mim_m3_1_unit in three rows, two filling dummies, in a ring of dummies
set array [midrib::cap_array cap_mim_m3_1_unit -counts {4 2 1} -rows 3 -name cap]
midrib::label_ports $array ""
