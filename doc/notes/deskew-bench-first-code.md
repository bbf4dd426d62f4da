# deskew bench: the first code of a burst read its first edges

The bench holds the codes of one coarse tap in one clock burst. In its first version the first code was held for three clock periods from the start of the burst. At code 120 the line's delay (about 280 ps at tt) left only the first rising edge of the burst inside that hold, so no whole output phase was found for the swing, and the delay would have come from the first edges after the idle gap.

The first code is now held for the bench's delay bound of its tap (150 ps plus 22 ps a tap) and two more periods, so every code is read from edges at least two periods into the burst.
