# Behavioural sources in place of PWL corners

Every corner of a PWL or PULSE source is a breakpoint, after which ngspice restarts at first order with a step near a tenth of the remaining gap, so the decks with a clock edge every 62.5 ps took 8 to 18 % more time points than the 1 ps maximum step alone would give. Three ways around the breakpoints were tried.

A behavioural source that plays the same PWL points of `time` sets no breakpoint. With the word windows' replayed ck2 and ck2b, whose points already hold the wave within 1 mV, the coarse and fine transmit sweeps at tt took 15,631 and 16,691 time points in place of 24,726 and 26,328 and about a third less CPU time. At tt, ss and ff every printed figure stayed within 0.02 ps of the clean-clone CI run at d206e9d (schematic), and the bench keeps this replay.

The same source with the deskew bench's and the loopback bench's sharp 15 ps edges stopped with "timestep too small" at the first edge (at the clock driver's input and at the data inverter).

Edges redrawn as a smoothstep in eight pieces, with the linear edge's midpoint and 10 % to 90 % time, ran through the first 2 ns of the deskew and receive word-window decks with 6 and 16 % fewer iterations. The whole receive deck at tt then stopped at 4.28 ns with "timestep too small" at the drain of its first clock inverter, so the receive, deskew and loopback decks keep their PWL sources.
