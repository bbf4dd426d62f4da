# deskew bench: a swallowed first pulse shifted the edge count

The first version of the deskew bench drove the line with a regular clock from the start and paired the second rising edge at the input with the second rising edge at the output. At ss every code read 125 ps too long (305 ps at code 0 instead of 180 ps), and code 16 read one period longer again (471 ps between 344 ps and 349 ps).

The first pulse is swallowed because the switched plates start at their operating-point voltage, which slows the first edges by up to 30 ps. The output then has one edge fewer than the input, and the edge pairs are one period apart.

The bench was changed to start with one 300 ps pulse. On the 16-stage line, codes 0 to 17 at ss then stepped evenly from 180.5 ps to 223.9 ps. On the 32-stage line the bench now starts with a whole wide period (300 ps high, 300 ps low) and measures the fourth edges. Codes 126 and 127 at ss still read about one period high, so the cause is not fully removed.
