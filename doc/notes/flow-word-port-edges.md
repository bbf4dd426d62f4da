# Word ports timed without their measured edge

Every level's constraints put a `BUFx2` driving cell on every input before the word interface's lines set the 115 ps input transition of `rx_word` and `rx_word_clk`. OpenSTA ignores an input transition on a port that also has a driving cell, whichever comes first, so the timer never used the measured edge. Read with the slice's constraints in OpenSTA on the routed slice at the slow corner (one session on the routed results of the commit before this change), `rx_word_clk` took 38.6 ps and `rx_word[0]` 12.6 ps, both from the buffer. In the same session with the 115 ps edge, the worst setup slack from `rx_word` at the slow corner fell from 245.7 ps (`gearbox.raw0[6]`) to 234.2 ps (`gearbox.raw0[5]`).

Fix: the word ports with a measured edge get no driving cell at any level: `rx_word` and `rx_word_clk` in the slice and at the top, and the core's `clock_rx_word_clk`, which takes the transition of `rx_word_clk[17]` from the word interface. `tx_word_clk` has no measured edge and keeps the buffer. The flat timing prints the transition of every word port (section `word ports`), and bench `flow` stops unless each port that the word interface constrains takes exactly its edge. On the same routed results with the new constraints, all 154 ports (136 `rx_word` bits and 18 `rx_word_clk`) took 115 ps at both corners.
