# Receive clock path

The forwarded 8 GHz clock reaches the clock lane's receiver pad as a near sine of 0.4 to 0.6 V peak to peak around vdd/2. `clkrx` squares it up, `clkspine` carries it past the seventeen lanes, and in each lane a `dsk_line` delays it by a 7-bit code before `ckgen` makes the two sampling clocks. The even slicer samples on the rising edge of ck and the odd slicer on the rising edge of ckb. The data goes straight from its pad to the slicers, so the delay of this path plus the deskew code sets the sampling phase.

## Blocks

`clkrx` couples the pad through 30 fF into a self-biased slvt inverter with a 24 kΩ feedback resistor. A shorted inverter loads the first stage and holds its gain near 1.4, so the bias settles with the same time constant in small and large signal. A second inverter of the same size restores full swing, and a NAND with en followed by an inverter drives the spine. When en is low the output is held low while the input stage keeps its bias, so the pad sees the same load in both states.

`clkspine` is 850 µm of wire as seventeen 50 µm pi sections (20 Ω and 10 fF each). A buffer at the input and a repeater after lanes 4, 8 and 12 each drive their segment with 48/56 slvt fins behind a 12/14-fin predriver. Every buffer is non-inverting, so all lanes get the same polarity. Taps 1 to 16 carry a copy of the `dsk_line` input stage and the far-end tap is `out`, which the simulated lane uses. Note that a lane's clock arrives later the farther it sits from `clkrx`, by up to the spine delay. The deskew code absorbs this.

`dsk_line` is an input inverter, 32 loaded inverter stages (4 lvt fins each side) and an output inverter, so it does not invert. Each stage carries four 0.6 fF capacitors, each switched to vss at its bottom plate by one slvt switch. The code fills the units round robin across the stages (unit k sits on stage k mod 32), so every stage load differs from any other by at most one unit, and rising and falling edges see the same loads in pairs. The 128th unit is never switched on and keeps the last stage load equal to the others. The decoder splits the code into a row (code6 to code4) and a column (code3 to code0). Unit k is on when the code exceeds k, which a single AOI21, NAND2 or NOR2 per unit forms from the decoded row and column lines.

`ckgen` inverts the input once, then splits it. The true path has two more inverters and the complement path an always-on pass gate and one inverter, then each has an output inverter of 6 fins. A weak cross-coupled pair between the two predriver outputs pulls the crossings together.

## Ports

| block | ports (then vdd vss) | input capacitance |
|---|---|---|
| `clkrx` | pad en out | 0.6 fF at the pad at 8 GHz, en high or low |
| `clkspine` | in out | 1.6 fF at in |
| `dsk_line` | in out code0 ... code6 | 0.23 fF at in, the same at every code |
| `ckgen` | in ck ckb | 3/3 lvt fins |

## Results

All figures come from schematic simulation. The `clkrx` and `clkspine` figures are from a private deck with the bench stimulus (pad driven through 50 Ω and 150 fF, 35 ps edges, 0.5 V around vdd/2) and the high time measured at mid-rail crossings about 3 ns after the start. The `ckgen` figures are with 3.5 fF on each output.

| figure | tt | ss | ff |
|---|---|---|---|
| clkrx delay, pad to out, rise / fall (ps) | 15.8 / 15.3 | 20.5 / 20.0 | 12.7 / 12.6 |
| clkrx high-time error at out (ps) | -0.5 | -0.7 | -0.2 |
| clkrx high-pass corner, pad to first stage input | 545 MHz | 393 MHz | 768 MHz |
| clkrx_settle bench, settle_ns | 1.375 | 1.75 | 1.125 |
| clkrx_settle bench, duty_error_ps | 0.67 | 0.93 | 0.30 |
| clkspine delay, rise / fall (ps) | 72.5 / 73.3 | 104.2 / 102.0 | 54.0 / 54.8 |
| clkspine change of high time (ps) | +0.8 | -2.3 | +0.8 |
| dsk_line delay at code 0 (ps) | 169.5 | 246.8 | 124.6 |
| dsk_line delay at code 127 (ps) | 378.2 | 705.3, see below | 250.7 |
| dsk_line range (ps) | 208.6 | | 126.1 |
| dsk_line steps in the code pairs run (ps) | 1.4 (0 to 1) | 2.3 (0 to 1), 2.6 (64 to 65), 2.5 (96 to 97), 2.5 (112 to 113), 2.3 (126 to 127) | 1.0 (126 to 127) |
| ckgen delay, in rise to ck rise / in fall to ckb rise (ps) | 25.9 / 27.6 | 35.8 / 37.6 | 20.0 / 21.0 |
| ckgen path mismatch (ps) | 1.7 | 1.8 | 1.0 |
| ckgen change of ck high time (ps) | -0.9 | -1.8 | -0.6 |

The `dsk_line` figures come from single codes run through the deskew bench's own deck writer (`run_code`), not from a full sweep.

## Benches

`benches/clkrx_settle.sp` holds the pad at 0 V for 1 ns (a stopped clock lane drives its line to 0), then starts the clock with 35 ps edges. Its pad slope at mid-rail is close to that of the received sine. The output is loaded by `clkspine`. For every output period after the start, the mean of out over exactly one period is taken. The high-time error of that period is |mean/vdd - 0.5| times 125 ps. settle_ns is the start of the first period after which every period is within 2 ps. duty_error_ps is the same error over the four periods from 3 ns after the start. Means over whole periods never fail, unlike an edge search on a period that has not yet started toggling, so no line depends on a measure that can fail. For linear edges the mean gives the same high time as the mid-rail crossings. On this design the two agree within about 1 ps.

Run it from the project root:

```
signoff sim signoff/lane.toml clkrx_settle --corner tt
```

`benches/deskew.py` sweeps all 128 codes of `dsk_line` in one transient. The clock reaches `in` through 50 Ω and a kit inverter (INVx2_ASAP7_75t_R) and starts with one wide period, because a first pulse of normal width can be swallowed while the switched plates settle. Each code bit comes from a PWL source through its own kit inverter, `out` is loaded by `ckgen` with 3.5 fF on each output, and each code is held for a window long enough that the measured edges leave the line before the next code arrives. It prints step_max_ps, step_min_ps and range_ps, writes the table to deskew_delays.csv, and fails if an edge saw two codes. A sweep of the present 988-device line takes about 16 CPU minutes a corner or more, and the bench has not yet been run through signoff at every corner, so it is not declared in `signoff/lane.toml` and the deskew rows stay open.

The lane run measures its own deskew table at nine codes with bursts of four clock periods (bench `lane`, file `lane/table.sp` in its run folder). In that run the 32-stage line with `ckgen` and the slicer loads gave 194 to 401 ps at tt, 144 to 268 ps at ff (a range of 124 ps) and 275 to 617 ps at ss.

## Limitations

At ss the per-code runs first read 702.6 ps and 705.3 ps at codes 126 and 127, about 125 ps above a straight line through codes 64 to 113. The burst table of the lane run, with other loads on `ckgen`, rises smoothly from 575 ps at code 112 to 617 ps at code 127, so the jump in the per-code runs was most likely an edge-count shift of the old bench. The waveforms of those runs were not checked.

The spine moves the high time by -2.3 ps at ss against +0.8 ps at tt and ff, because its repeaters are not balanced across corners. Together with `clkrx` and `ckgen` this exceeds the 2 ps that the timing budget allows the clock path at ss.
