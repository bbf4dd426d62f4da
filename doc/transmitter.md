# Transmitter, serialiser and TX clocks

The transmitter turns an 8-bit word at 2 GHz into a 16 Gb/s NRZ stream at the pad. One `txclk` divides the 8 GHz input clock and distributes ck8, ck4 and ck2 to all 18 lanes. In each lane an 8:1 `ser8` tree of `mux2` cells serialises the word, and `predrv` feeds the source-series-terminated `sst_drv`. The pad follows q, so the overall lane is non-inverting. The clock lane is the same `tx_lane` with the word 0xAA.

## Clocks

`ckbuf` buffers ck8_in into ck8 and ck8b. The true output goes through two inverters, and the complement goes through an always-on pass gate and one inverter, with a weak cross-coupled pair between the outputs. Two `div2` stages make ck4 and ck2, each followed by its own `ckbuf`. `div2` is a static master-slave toggle flop with a NAND in the master and a NOR in the slave. In reset both are forced into a state the loop would hold anyway, so releasing reset never moves q by itself.

`tx_rstb` is asserted asynchronously. `rstsync` releases it to both dividers on the next falling edge of ck8. Because ck4 is held low in reset, the ck2 divider is released while its clock is low, and ck4 and ck2 both rise first after the following rising edge of ck8. Every `ser8` sees the same divider phase, because there is one divider for all lanes.

Each of the six clocks then runs 900 um along the lanes in four 225 um segments (`ckwire`, two pi sections of 0.4 ohm/um and 0.2 fF/um each). A `ckrep` inverter drives each segment, so four inversions keep the polarity. The far-end node is the output of `txclk`, where the four simulated lanes connect. Seven `ckload` cells on the intermediate nodes stand for the 14 lanes that are not simulated. Each `ckload` carries the clock gate fins of two `ser8` as MOS capacitors whose channels do not toggle.

`ser8` has no local clock buffers. Its load on the distribution is small compared with the wire, as shown below.

| clock pair | mux2 cells a lane | gate fins a lane, each line |
|---|---|---|
| ck8, ck8b | 1 | 17 |
| ck4, ck4b | 2 | 34 |
| ck2, ck2b | 4 | 68 |

## Serialiser

`mux2` captures d0 in a flip-flop and d1 in a flip-flop followed by a latch that is open while ck is low. A pair of tristate inverters then sends d0 while ck is low and d1 while ck is high. Both output edges are set by ck alone (the rising edge by the NMOS on ck, the falling edge by the PMOS on ck), so skew between ck and ckb does not reach the duty cycle of q.

The tree is wired so that d0 leaves first.

| stage | clock | inputs |
|---|---|---|
| 2 GHz | ck2 | (d0, d4), (d2, d6), (d1, d5), (d3, d7) |
| 4 GHz | ck4 | even pair, odd pair |
| 8 GHz | ck8 | even, odd |

The logic launches each word on a rising edge of ck2 (tx_word_clk is ck2), and `ser8` captures it on the next rising edge of ck2.

## Driver

`predrv` is two inverters (12/14 and 48/56 fins) after the 4/5-fin output of `mux2`. `sst_drv` has a main segment of weight 8 that is always on and three trim segments of weight 1, 2 and 4 on zcode0, zcode1 and zcode2. In each segment a NAND drives the output PMOS and a NOR drives the output NMOS, so a disabled segment is held off and the output devices break before make. A unit segment is 86 PMOS fins, 63 NMOS fins and 510 ohm, scaled by weight.

The default code is 4 (zcode2 high, zcode0 and zcode1 low), which enables a weight of 12 and gives 50 ohm at tt. The codes 0 to 7 set the weight from 8 to 15 for a later calibration. Only code 4 has been simulated.

## Ports

| block | ports (then vdd vss) |
|---|---|
| `ckbuf` | in ck ckb |
| `div2` | ck ckb rstb q qb |
| `rstsync` | ck ckb rstb q |
| `mux2` | d0 d1 ck ckb q |
| `predrv` | in out |
| `sst_drv` | in pad zcode0 zcode1 zcode2 |
| `ckrep` | in out |
| `ckwire` | a mid b |
| `ckload` | ck8 ck8b ck4 ck4b ck2 ck2b |
| `txclk` (level) | ck8_in tx_rstb ck8 ck8b ck4 ck4b ck2 ck2b |
| `ser8` (level) | d0 ... d7 ck8 ck8b ck4 ck4b ck2 ck2b q |
| `tx_lane` (level) | d0 ... d7 ck8 ck8b ck4 ck4b ck2 ck2b zcode0 zcode1 zcode2 pad |

`rstsync`, `ckrep`, `ckwire` and `ckload` are leaves, so they must be listed with the other leaves in `signoff/lane.toml` before a bench can use `txclk`.

Note that qb of `div2` is also the node that closes its loop. If you load qb, keep the load to a few fins, or the divider slows down.

## Timing for the lane bench

These figures come from one `txclk` and one `ser8` with `predrv` and `sst_drv`. The 8 GHz clock came from a 50 ohm source with 15 ps edges, and tx_rstb rose through 50 ohm and crossed mid-rail at 207.5 ps. The input clock's first rising edge crossed mid-rail at 27.5 ps. The far-end taps carried the `ser8` and two `ckload` cells, which is one lane more than the four lanes of the lane bench. The pad was loaded with 170 fF in parallel with 50 ohm to VDD/2. Words changed 150 ps after a rising edge of ck2, with 15 ps edges through 200 ohm. All times are at mid-rail.

| figure | tt | ss | ff |
|---|---|---|---|
| tx_rstb release to the first rising edge of ck2 | 221.6 ps | 273.3 ps | 191.5 ps |
| ck2 rising edge to the start of bit d0 of the captured word, at q | 745.6 ps | 726.9 ps | 755.2 ps |
| the same, at the pad | 775.4 ps | 764.4 ps | 780.7 ps |
| duty-cycle error of q, 0xAA, mean of 25 periods | -0.50 ps | 0.10 ps | -0.61 ps |
| duty-cycle error at the pad, 0xAA | -0.40 ps | 0.34 ps | -0.51 ps |
| ck8_in capacitance, charge of one rising edge | 2.8 fF | 2.5 fF | 3.3 fF |
| word input capacitance (d0), charge of one rising edge | 1.04 fF | 1.03 fF | 1.08 fF |

The duty-cycle error is half of the high time minus the low time. The ck2 to q delay is measured from the ck2 edge that captured the word.

The first ck2 edge after reset depends on where tx_rstb lands within the ck8 period. A release later in the period can move the first ck2 edge by up to one ck8 period (125 ps). A release close to a falling edge of ck8 can leave `rstsync` undecided for a short time, but either outcome releases the dividers while ck8 is low.

In all three runs the bits at q and at the pad came out in order, d0 first, for the words 0x01, 0xCB and 0x0E followed by 0xAA. The same run at ss with wscale = 2 also sent every bit in order, with duty-cycle errors of 0.25 ps at q and 0.51 ps at the pad. At tt, ten pseudo-random words (80 bits) also came out in order, both from the separate blocks and through `tx_lane` itself.

## Driver impedance

The `driver_impedance` bench holds the pad at VDD/2 and drives the input high and then low at the default code. The resistor share is taken across the main segment's resistor while pulling up.

| corner | pull-up | pull-down | resistor share |
|---|---|---|---|
| tt | 49.6 ohm | 49.7 ohm | 85.6 % |
| ss | 59.8 ohm | 58.9 ohm | 81.7 % |
| ff | 41.4 ohm | 41.8 ohm | 87.2 % |

## Power

The table gives the mean supply power at tt over 4 ns of the serialiser run with pseudo-random words.

| supply | power |
|---|---|
| `txclk`, whole distribution | 3.73 mW |
| `txclk`, a share of 1/18 | 0.21 mW |
| `ser8` | 0.045 mW |
| `predrv` and `sst_drv` | 2.31 mW |

The driver figure includes the current into the 50 ohm termination of the test load, which is about 1.2 mW. With 0xAA `ser8` drew only 0.012 mW, because only its 8 GHz stage toggles with that word.
