# Transmit word hold in the slice

The first slice run missed hold on every `tx_word` output by up to 28.9 ps at the fast corner, after its hold repair had put a chain of nine BUFx2 on each bit. Each byte leaves on the falling edge of `tx_word_clk`, and `ser8` must still hold the previous byte at the next rising edge, where its measured hold at ff is −37.4 ps (`flow/word_interface.sdc`, with 10 ps of margin). The byte therefore needs about 210 ps from the falling edge to the logic's edge at ff. In the flat logic the clock tree supplied most of that. The slice's constraints took `tx_word_clk` at the slice's own pin for the logic's edge, where the window is measured, so the slice's 45 ps tree left the buffers to make up the rest, and chains that long also eat the setup at ss.

The transmit words are now timed against a virtual clock at the logic's edge (`tx_word_edge`), which leads the slice's `tx_word_clk` by the top's tree delay, a window of 60 to 300 ps. The hold repair then adds only what the shortest top tree does not give, and the setup check sees the longest. `flow/top_post_cts.tcl` stops the top's run when its tree puts a slice outside that window.
