# Floorplan numbers of mbg_block (um). Core rows start at y = 5.44 so that
# row 0 (R0, VGND at the bottom) is where a double-height row may begin.
set die_area  {0 0 62.56 59.84}
set core_area {5.52 5.44 57.04 54.40}
set place_density 0.55
