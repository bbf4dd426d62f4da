# Clock lane's word clock behind the core's tree

The first top with the clock lane as an 18th slice (bench `flow`, flow at commit 2e6516c) printed, after its clock tree, every slice's `tx_word_clk` 6.7 to 16.8 ps after its port except the clock lane's, which arrived 85.8 to 178.2 ps after it, outside the slice's window of 0 to 20 ps. Every other slice's port drives its pin alone, but `tx_word_clk[17]` also clocks the core's divider and its gearbox reset synchroniser. The tree builder then split the port's sinks into a tree for the registers and one for the macro pin, and put two BUFx24 before the slice's pin (`clkbuf_0_tx_word_clk[17]`, `clkbuf_1_0__f_tx_word_clk[17]`), so the clock lane's word would have left its slice up to 178 ps late against a window counted from the port.

Fix: `flow/top_post_cts.tcl` puts every slice's `tx_word_clk` pin back on its port's own net after the tree is built, removes the buffers that then drive nothing, and estimates the parasitics again before the repair. The registers' tree below the port is left as built. On the tree of that run it moved the clock lane's pin and removed both buffers.
