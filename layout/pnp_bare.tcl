# 3 x 3 PNP array at 1:8 without rings, its bases joined on the metal2 spine
set array [midrib::pnp_array pnp_05v5_unit -ring none -name q]
midrib::label_ports $array ""
