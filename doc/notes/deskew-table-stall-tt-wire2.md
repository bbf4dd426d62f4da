# Deskew table deck stops at tt with doubled wire

`make lane` runs the lane at tt and again at tt with wscale = 2. On a fresh clone the run with doubled wire ended in an error in its model part, while the run at tt gave every figure. The model asks the deskew bench's `delay_table` for the first and last code of every coarse tap (32 codes), and that deck stopped at 11.615 ns with "Timestep too small; time = 1.1615e-08, timestep = 1.25e-24: trouble with node "vdd#branch"". The model bench alone at the same condition (`signoff sim signoff/lane.toml model --corner tt --at wscale=2`) stopped in the same way, and so did the deck run by itself outside signoff.

## Cause

11.615 ns is the change from code 79 to code 80, in the gap between two clock bursts with the line at rest. Bits 0 to 3 fall and bit 4 rises, 5 ps apart, and tap 9 gives way to tap 10. The run stopped at the first corner of the code0 source. After that corner the accepted steps were about 5e-23 s long (code0's source had moved 2 pV), and after a few of them every step was rejected until the step fell below the minimum.

Each code bit came from a PWL source straight on the gate of its kit inverter, whose source pins sit on the line's vdd, also an ideal source. The inverter's gate capacitance therefore sat between two ideal sources with no node between them, so each code edge drove its charging current straight into the vdd branch. The clock already came through 50 Ω. The earlier stops of this deck were all at code changes and all on a supply branch: at ff with five bits at one instant (note "Deskew table deck stops at a coarse change at ff"), at ss with doubled wire with the bits 2 ps apart (note "Deskew table deck stops at ss with doubled wire"), and with a 0 V source on vss (note "deskew bench: a 0 V vss source and the operating point"). The first two were avoided by moving the bits apart in time, and this one came at a change where the 5 ps spacing did not help.

The vdd current of this deck alternates by 0.4 to 1.6 µA from one 1 ps step to the next in the quiet gaps, the trapezoidal rule's ringing. It is the same with the resistor below, so the resistor does not act through it.

## Fix

Each code source now feeds its inverter through 50 Ω (`CODE_SOURCE_OHMS` in `benches/deskew.py`), as the clock source does. The 5 ps spacing of the bits stays. The codes are static in the product, and every delay is read at least 100 ps after the last bit has settled, so the resistor should move no delay. No tolerance, maximum step or integration method was changed.

## Runs

The 32-code deck was written by `benches/deskew.py` with the header and netlist that signoff wrote for the model at tt with wscale = 2 (and the same header with wscale = 1), and run outside signoff, one ngspice thread each.

| Deck | wscale | Result |
|---|---|---|
| without the resistor, bits 5 ps apart | 2 | stops at 11.615 ns (code 79 to 80) |
| without the resistor, bits at one instant | 2 | stops at 7.832 ns (code 55 to 56) |
| with the resistor, bits 5 ps apart | 2 | finishes, 56.0 ps at code 0, 227.4 ps at code 127 |
| with the resistor, bits at one instant | 2 | finishes, every delay within 0.001 ps of the run above |
| without the resistor, bits 5 ps apart | 1 | finishes, 50.74 ps at code 0, 207.69 ps at code 127 |
| with the resistor, bits 5 ps apart | 1 | finishes, every delay, rising and falling, within 0.0006 ps of the run above |

With the fix, `signoff sim -j 1 signoff/lane.toml model --corner tt --out build/signoff/model.tt` ran the model at tt with wscale = 2 to its end in 10.3 minutes, with the delay table above in its log. There the logic trained code 59 and the timing margin was 0.3968 UI, with a clock path duty error of 0.041 ps. At tt with wscale = 1 the same command gave the tt figures of the Results table, from the CI run at cd93d27: code 26, timing margin 0.3969 UI, cold training 10.53 µs, wake 0.50 µs, statistical eye 402.5 mV and 0.512 UI, duty error 0.459 ps, channel loss 2.17 dB and no sort errors.

The deskew bench's own sweep of 128 codes uses the same deck. With the resistor, `signoff sim -D sweep_jobs=2 signoff/lane.toml deskew --corner tt --at wscale=1 --out build/signoff/deskew.tt` gave a largest step of 1.436 ps, a smallest step of 0.812 ps, a range of 156.95 ps and 50.74 ps at code 0, the figures of the Results table (1.44, 0.81, 157.0 and 50.7 ps). The bench was not run at ss or ff with the resistor.

`make lane` then ended in success, with every row met, in 30 minutes for its two runs side by side (run folders under `build/signoff/lane.sim.lane`). At tt it compared 171 bits with no error, with an eye of 463.78 mV and 0.8666 UI, code 26, the sampling edge 4.55 ps from the eye centre and 0.1981 pJ/bit, the figures of the Results table. At tt with wscale = 2 it compared 164 bits with no error, with an eye of 433.3 mV and 0.8362 UI, code 59, 3.94 ps and 0.2077 pJ/bit.
