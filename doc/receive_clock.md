# Receive clock

The forwarded 8 GHz clock reaches the clock lane's receiver pad as a near sine of 0.4 to 0.6 V peak to peak around vdd/2. `clkrx` squares it up, and `clkspine` carries it from the middle of the slice to the seventeen data lanes along two arms. In each lane a `dsk_line` delays it by a 7-bit code before `ckgen` makes the two sampling clocks. The even slicer samples on the rising edge of ck and the odd slicer on the rising edge of ckb. The data goes straight from its pad to the slicers, so the delay of this path plus the deskew code sets the sampling phase.

The whole receive clock path (`clkrx`, `clkspine`, `dsk_line` and `ckgen`) runs on its own filtered rail, `vdd_ck`, because its delay moves with its supply and every mV of noise on it becomes sampling error. The data slicers, latches, divider and demultiplexer stay on the receiver's rail.

## Blocks

`clkrx` couples the pad through 30 fF into a self-biased slvt inverter with a 24 kΩ feedback resistor. A shorted inverter loads the first stage and holds its gain near 1.4, so the bias settles with the same time constant in small and large signal. A second inverter of the same size restores full swing, and a NAND with en followed by an inverter drives the spine. When en is low the output is held low while the input stage keeps its bias, so the pad sees the same load in both states.

`clkspine` is fed from the middle of the slice, where the clock lane sits. A 24/26-fin slvt predriver drives two 96/112-fin arm drivers, one for each arm, and each arm is 425 µm of wire (a 25 µm pi section to the first lane, then eight 50 µm sections of 20 Ω and 10 fF). There is no repeater on an arm, so every lane sees the clock after exactly two inversions. The west arm feeds lanes 8 down to 1 and, at its far end (`out`), lane 0. The east arm feeds lanes 9 to 16 and ends in a dummy lane input that matches lane 0's load. Each tap that is not `out` carries a copy of a deskew line's input stage. A lane's clock arrives later the farther it sits from the middle, and the deskew code absorbs this.

`ckgen` inverts the input once, then splits it. The true path has two more inverters and the complement path an always-on pass gate and one inverter, then each has an output inverter of 6 fins. A weak cross-coupled pair between the two predriver outputs pulls the crossings together.

`dsk_line` is described in the deskew line's guide.

## Duty balance

The slicers use only rising edges, so the high time that matters is the time from a rising edge of ck to the next rising edge of ckb. Any change of it between the clock pad and the slicer clock pins moves the odd samples against the even ones, and the timing budget allows the whole path 2 ps for this.

The spine is balanced by the P to N ratio of its two stages. The predriver has two more p fins than n fins and the arm drivers one sixth more, which holds the spine's own change of high time within 0.3 ps at every corner (see the results). There is no repeater, because a repeater would add one more pair of unmatched edges.

## Clock-lane level

`cells/levels/clock_lane.sp` holds the clock lane from its serialiser to the far tap of the spine: the clock transmitter serialising 0xAA on die A, its pad, the coupled channel with both outer lines held low by one idle driver and open at the far end, the pads on die B, `clkrx` and `clkspine`. The lane level and the transmit calibration of the lane bench both instance it. The model bench builds the same path from the cells, because it drives the clock lane with a marker word that the level's fixed 0xAA does not allow.

| Port | Meaning |
|---|---|
| `ck8 ck8b ck4 ck4b ck2 ck2b` | transmit clocks from `txclk` |
| `zcode0 zcode1 zcode2` | driver segment enables |
| `en` | `clkrx` enable (high in mission mode) |
| `ck_far` | far end of the west arm, the clock of lane 0 |
| `vdd_cktx` | die A supply of the clock transmitter |
| `vdd_ck` | die B receive clock rail, `clkrx` and the spine |
| `vdd_agg` | supply of the idle driver and the outer lines' pads |
| `vss` | ground |

The inner nodes can be probed through the instance name (for example `v(xclocklane.rx_c)`):

| Node | Where |
|---|---|
| `tx_c` | clock transmitter pad, die A |
| `rx_c` | clock receiver pad, die B |
| `ck_rx` | `clkrx` output, spine input |
| `xspine.w1` to `xspine.w8` | west arm taps of lanes 8 down to 1 |
| `ck_far` | west arm end, lane 0 |
| `xspine.e1` to `xspine.e8` | east arm taps of lanes 9 to 16 |
| `xspine.e9` | east arm end, dummy load |

## Ports

| block | ports (then vdd vss) | input capacitance |
|---|---|---|
| `clkrx` | pad en out | 0.6 fF at the pad at 8 GHz, en high or low |
| `clkspine` | in out | 26 + 24 fins of slvt gate at in |
| `dsk_line` | in out code0 ... code6 | see the deskew line's guide |
| `ckgen` | in ck ckb | 3/3 lvt fins |

In the lane level the lane's own `dsk_line` and `ckgen` sit on `vdd_ck`, and the clock lane's `clkrx` and spine on a second source of the same rail (`vdd_ckspine` in the lane decks), so that the lane bench can charge a data lane its own deskew line and `ckgen` in full and a sixteenth of the clock lane and its spine.

## Results

All figures come from schematic simulation with junction areas. The block figures come from private decks: `clkrx` and `clkspine` with the `clkrx_settle` stimulus and far-tap load, high time at mid-rail crossings from 3 ns after the start, and `ckgen` driven by a kit inverter (INVx2_ASAP7_75t_R) with an exact 62.5 ps high time and loaded by both slicers and `rxdiv`.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| `clkrx` settling from a stopped clock | 1.375 ns | 1.625 ns | 1.0 ns | `clkrx_settle` |
| `clkrx` duty error 3 ns after the start | 1.23 ps | 1.68 ps | 0.73 ps | `clkrx_settle` |
| spine delay to the far tap, rise / fall | 26.2 / 26.4 ps | 34.8 / 34.8 ps | 20.5 / 20.6 ps | private deck |
| spine change of high time | +0.22 ps | +0.07 ps | +0.09 ps | private deck |
| far-tap rising edge, 20 to 80 % | 17.9 ps | 27.0 ps | 12.6 ps | private deck |
| `ckgen` delay, in rising to ck rising | 25.5 ps | 34.3 ps | 20.2 ps | private deck |
| `ckgen` rising-edge mismatch (ckb after a falling input less ck after a rising one) | +0.16 ps | +0.11 ps | −0.59 ps | private deck |

The whole path is measured in the lane run (bench `lane`) at the code that the logic trained on the link model, over the bits of the pattern eye (176 bits compared at each corner). The figures come from one clean-clone `.ci/run`. The data lane is charged the first power in full and a sixteenth of the second.

| Figure | tt | ss | ff |
|---|---|---|---|
| deskew code | 27 | 26 | 57 |
| change of high time, clock pad to slicer clock pins (`clock_duty_ps`) | +1.79 ps | +0.85 ps | +0.95 ps |
| ck swing at the slicer clock pin | −0.013 to 0.717 V | −0.009 to 0.678 V | −0.015 to 0.754 V |
| ck and ckb rising edges from the eye centre | +3.33 / +4.38 ps | −4.31 / −3.01 ps | +1.56 / +1.67 ps |
| power of the lane's own deskew line and `ckgen` (`vdd_ck`) | 0.195 mW | 0.172 mW | 0.230 mW |
| power of `clkrx` and the spine, whole (`vdd_ckspine`) | 1.006 mW | 0.932 mW | 1.075 mW |

An earlier run with the code taken from the clock-path calibration (codes 23, 60 and 113) sampled 1 to 3.4 ps before the centre of the eye width at every corner. The best vertical opening lies later than that centre (41.8 ps into the bit at tt and 35.0 ps at ss in that run), so a sampling edge a few picoseconds late, as at tt with the logic's code, sees nearly the full eye height. The pattern eye of the tt run with its sampling instants is `doc/plots/lane_eye_tt.png`.

## Benches

`benches/clkrx_settle.sp` holds the pad at 0 V for 1 ns (a stopped clock lane drives its line to 0), then starts the clock with 35 ps edges. Its pad slope at mid-rail is close to that of the received sine. The output is loaded by `clkspine`. For every output period after the start, the mean of out over exactly one period is taken. The high-time error of that period is |mean/vdd - 0.5| times 125 ps. settle_ns is the start of the first period after which every period is within 2 ps. duty_error_ps is the same error over the four periods from 3 ns after the start. Means over whole periods never fail, unlike an edge search on a period that has not yet started toggling, so no line depends on a measure that can fail. For linear edges the mean gives the same high time as the mid-rail crossings.

Run it from the project root:

```
signoff sim signoff/lane.toml clkrx_settle --corner tt
```

The lane bench (`benches/link.py lane`) prints two figures of this path from the lane run itself, over the bits of the pattern eye:

| Figure | Meaning |
|---|---|
| `sample_offset_ps` | the larger of the ck and ckb rising edges' offsets from the centre of the eye width, at the slicer clock pins and referred to the slicer input, as an absolute value |
| `clock_duty_ps` | change of the high time from the clock pad (mid-rail crossings) to the slicer clock pins (ck rising to ckb rising), signed |

The sampling instants are drawn as dashed lines on the lane eye (`make plots`).

## Limitations

The spine's balance rests on the P to N ratio of two stages and has not been checked with mismatch. Its high time moves by about 0.7 ps at ss for each p fin of the predriver (see the note on the spine arms).

The whole-path figures come from one code a corner. Other codes pass other coarse taps of the deskew line and can change the high time. The lane bench picks the code whose sampling phase lands nearest the eye centre anywhere in the table, which at ff is code 113, although a code near 55 samples one UI earlier with about 62 ps less delay in the path.
