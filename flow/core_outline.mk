# Outline of the hardened phy_core, read by the core's run and the top
# 149.904 um wide (1041 M3 and M5 track pairs of 0.144 um) and 36.72 um tall (136 rows of 0.27 um,
# a whole number of M2 and M4 tracks), so that its pins stay on the top's routing grid. It sits in
# the strip of 43.74 um above the 38.88 um slices, 6.48 um (24 rows) above them. Past the 2 um row
# halo of the slices and of the core, that leaves a band of 8 rows under the core for the buffers of
# the wires that run under it: with a 2.16 um gap the band had no row, the repair's buffers under
# the core went to the rows beside it, and the wires across the core ran up to 155 um unbuffered,
# with up to 463 ps of slew at the slow corner (doc/notes/flow-electrical-checks.md).
export CORE_BLOCK_WIDTH_UM = 149.904
export CORE_BLOCK_HEIGHT_UM = 36.72
export CORE_BLOCK_GAP_UM = 6.48
# Its left edge lies this far from the first slice's left edge: the middle of the row of 18 slices,
# 9 pitches in, less half its width, brought down to a whole number of 0.144 um track pairs
export CORE_BLOCK_OFFSET_UM = 374.688
