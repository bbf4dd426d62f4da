# Core clock latency at the top

The first top run built the core clock's tree over all 17 slices and the core's 2,660 registers, which the placement had spread along the strip above the slices. Timed one corner at a time after the tree, with the derate, `clk_core` reached the slices' pins 1,038 to 1,541 ps after `tx_word_clk` at the slow corner and 535 to 853 ps at the fast corner, against the slice's first window of 0 to 500 ps. The clock lane's byte registers in the core missed setup by 602 ps under the multicycle of two word periods, and the sequencer missed hold by 254 ps between far branches of the same tree. `tx_word_clk` itself reached the slices 460 to 662 ps after its port at the slow corner and 290 to 447 ps at the fast corner.

Every byte register, in the slices and in the clock lane, loads its core word on the `tx_word_clk` edge after a core-clock toggle, launched with the word, has passed a two-flop synchroniser. The word therefore has two word periods from its own launch whatever the core clock's latency, and it holds for two more after the load. The multicycle, which tied the capture edge to the trees, was replaced by a maximum delay of two word periods with `-ignore_clock_latency` and a false hold path, in both levels' constraints. The slice's windows were set to what the top's trees gave: `clk_core` within 0 to 1,800 ps of `tx_word_clk`, under one core period, and `tx_word_clk` 280 to 680 ps after the logic's edge. The core's cells are now held in their window during global placement with no band over the slices, so that the core's registers and their tree stay together.
