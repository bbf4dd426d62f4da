# Top's tree legalised before its cells came onto the rows

`flow/onto_rows.tcl` brings every cell off the rows to the nearest row before a legaliser runs, because the top's legaliser had moved a wire buffer 441 µm from the strip between the slices and the core (`doc/notes/flow-top-buffers-off-rows.md`). It ran in the hook before detailed placement and in the hook after the clock tree, before the legaliser that follows the repair. The clock-tree step of the stock flow, though, legalises right after it builds the tree and before its hook runs, so a tree buffer that the builder put in the strip reached that legaliser off the rows.

The same hook said that it put the `rx_word_clk` pins back on their ports but moved only the `tx_word_clk` pins and the core's, so a receive word clock with tree buffers before its slice would have kept them.

Fix: `flow/onto_rows.tcl` now puts the move in front of the flow's `detailed_placement` command for the rest of the step, and the top sources it in the hooks before detailed placement, before the clock tree and before global routing, so every legaliser of the top runs after the move. The hook after the tree walks the tree of every clock port that the constraints name (every `tx_word_clk` and `rx_word_clk` port and `clk_apb`), puts every block pin at its end back on the port's net, and stops the run if a clock port then drives anything but block pins or a cell of the tree builder is left once `clk_core` has its chains. On the routed results of the commit before this change, read in OpenROAD, the check found the 38 clock ports clean, and with a buffer planted before lane 3's `rx_word_clk` pin it stopped, naming the buffer, and the move then put the pin back and removed the buffer.
