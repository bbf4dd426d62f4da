# Core clock window split the slice's core ports

The slice's first constraints gave `clk_core` its window of arrival after `tx_word_clk` as a source latency with an early value of 50 ps and a late value of 700 ps. After the clock tree the slice's hold repair left 103 buffers and a worst hold slack of −806 ps on `check_marker_in[0]`, and every core-side input failed the same way. The source latency applies to both ends of a path on `clk_core`, so the input delay of a core port launched on the early latency and its register in the slice captured on the late one, as if the core and the slice ran on two clocks 650 ps apart.

`clk_core` now has one source latency, the middle of its window, and the paths between `clk_core` and `tx_word_clk` carry the window's half width as extra setup and hold uncertainty (`set_clock_uncertainty -from -to`). The crossings see the whole window, and the core's own ports see one clock. The window itself was narrowed to 0 to 500 ps, because the slice's core word reaches its byte registers about 190 ps after the core edge at the slow corner and the slice's own `clk_core` tree runs about 75 ps behind its `tx_word_clk` tree, which missed setup by 15 ps with the 700 ps bound.
