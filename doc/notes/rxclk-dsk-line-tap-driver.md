# dsk_line: one-fin tap drivers made code 0 too slow

With 1-fin slvt tristate inverters in both multiplexer levels, the delay at code 0 was 61.2 ps at tt, over the 60 ps target. Probing the path showed 5.9 ps to tap 0, 15 ps through the first level and 19 ps through the second, then 18 ps through the two fine nodes and 3.5 ps through the output inverter.

A pass-gate second level (2-fin slvt, one-hot) was tried with an extra input inverter to keep the polarity. It gave no gain: the first level then drove the group node, the pass gate and the merged node together and took 17 ps on the rising edge and 29 ps on the falling edge, for about 60 ps in all.

Both levels now use 2-fin slvt tristate inverters (12 ps and 13 ps at tt). To keep the coarse step near 8.6 ps at ff despite the larger tap load, the stage inverters are 2-fin slvt. The delay at code 0 is now 49.8 ps at tt.
