# Core clock chains half read from their parasitics

Timed flat, the routed top's parasitics gave 1,975 warnings (STA-1652) at each corner, every one a node of a `clk_core` chain net, such as `core_clock_right_9:61`. `flow/top_post_cts.tcl` named each chain buffer and its output net alike (`core_clock_right_9`), and in the parasitics file a node is written as the net's name, a colon and an index, which is also how a pin of an instance is written. OpenSTA took the nodes for pins of the buffer of the same name, found none, and left those nets' networks incomplete, so the flat timing of `clk_core` at the 18 slices ran on partly read wires.

Fix: each chain net is named `core_clock_SIDE_net_N`, apart from its buffer `core_clock_SIDE_N`.

In the next run of the three levels (`doc/notes/flow-electrical-checks.md`), whose parasitics read with no warning, the slices farthest from the core took `clk_core` up to 1,101.9 ps after `tx_word_clk` at the slow corner and 564.8 ps at the fast one, against 895.4 and 452.0 ps in the flat timing of the earlier run with the dropped nodes. The layout had changed as well, so the shift is not the parasitics' alone. The fast corner then missed hold by 8.5 ps from the core's `check_lane[73]` to lane 14's `check_lane_in[2]`, with the slice's capture clock 303 ps after the core's launch clock. A top run from the same slice and core views with a hold repair on the global routes (margin 40 ps) found no hold violation in the top's own view and was stopped in detailed routing, since its layout would have matched the run before. The miss is one that only the flat timing sees: the slice's core-side inputs take a minimum input delay of 0 ps, so the slice's own repair assumes no core word arrives before the slice's own edge, and the core's outputs carry no hold allowance either (`flow/core.sdc`). The slices now take a hold allowance on their core-side inputs (`doc/notes/flow-slice-core-input-hold.md`).
