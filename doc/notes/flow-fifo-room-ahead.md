# FIFO write pointer loop at 2 GHz

The first flow run of `lane_slice` missed setup by 77 ps at the slow corner after global routing, from the FIFO's write pointer to itself on `rx_word_clk`. The pointer's increment depended on the full flag through the write enable, and the full flag compared the Gray code of the pointer with the synchronised read pointer, nine gates in all.

The FIFO now judges its room a word clock ahead, at the last byte of a word, into a register, from two registered Gray codes of the pointer (as it is and after its next step). The increment depends only on registers. The read pointer only moves on, so judging it a word clock early can only refuse a word that would have fitted, and the fill stays far from full.
