# FIFO backlog after a restart

The logic bench of the sliced logic counted the fill of every FIFO as its write side sees it. In steady reading, with no alignment hold, it reached 5 of the 8 words, one more than the synchronisers alone explain. After a restart the write side left reset about 1.5 ns after `rx_rstb` and the restart were released, while the read side's reset took three core cycles (6 ns). The words written in between stayed as a backlog, because the reader then takes one word a core cycle, just as many as arrive. With the alignment holds of up to 4 words that the sequencer allowed, a FIFO could fill up and drop words.

The write side's reset is now released by the read side's, so the first word finds the reader running, and the same count reads 4. The largest alignment hold is 3 words, so a FIFO never holds more than 7.
