# clkrx: feedback resistor alone could not meet both bias targets

The first cut of `clkrx` had only a 60 kΩ feedback resistor around a plain slvt inverter (4 fins each side) behind the 30 fF coupling capacitor. Its small-signal high-pass corner was 920 MHz at tt, but after a stopped clock the output high time was still 1.9 ps long 2.6 ns after the start and 1.5 ps long at 2.9 ns.

The cause is the gain of the first stage. In small signal the resistor is divided by about 1 + A (A near 11), which sets the corner. With a 0.5 V clock the inverter output saturates, the loop gain of the bias drops to about 1, and the bias time constant grows to about 1.1 ns. No single resistor value meets a corner under 1 GHz and a 2 ns settle with that gain.

A shorted inverter (2 fins each side) was added as the load of the first stage. It holds the gain near 1.4 in both regimes, so the small-signal corner and the large-signal settling follow the same time constant. With 24 kΩ the corner is 545 MHz at tt (393 MHz at ss, 768 MHz at ff) and the `clkrx_settle` bench settles in 1.375 ns at tt.
