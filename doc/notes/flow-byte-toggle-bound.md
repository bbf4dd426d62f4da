# Byte toggle bounded only by the core word's two periods

The paths from `clk_core` into each slice's `tx_word_clk` domain had one exception, a maximum delay of two word periods (1,000 ps) and a false hold path. The false hold rests on the gearbox loading the core word after its own toggle has passed the synchroniser, and that holds only while the toggle's own path is short. The toggle may reach the synchroniser just after an edge, and the load then comes on the third edge after it, up to the toggle's delay plus 1,500 ps after the launch, while the next word leaves 2,000 ps after it. A toggle of 700 ps, which the 1,000 ps bound allowed, would have loaded the next word's bytes with no check failing.

Fix: the toggle's path from `word_toggle` to `transmit.sync_toggle.meta` has its own maximum delay of 400 ps (`toggle_bound`, one word period less 100 ps for the synchroniser's setup, the byte register's hold, the hold uncertainty and the skew between the two registers' core clock pins), in the slice's constraints and in the flat timing, which reports the toggle paths of all 18 slices. On the routed results of the commit before this change, timed flat with the new constraints, the longest toggle path took 121.4 ps at the slow corner and 55.0 ps at the fast one, with at least 249.0 ps of slack.
