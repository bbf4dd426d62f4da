# Receive data path

Each data lane slices its pad directly with two StrongARM slicers against a reference near vdd/2. The even slicer fires on the rising edge of ck and the odd slicer on the rising edge of ckb, so each has one 125 ps period to decide and reset. A NAND SR latch behind each slicer holds the decision for a whole period. The demultiplexer turns the two 8 Gb/s streams into one 8-bit word at 2 GHz, and one divider per lane (rxdiv) makes its clocks and the word clock.

## Slicer and latch

The slicer is a plain StrongARM with an NMOS input pair of 8 slvt fins a side. The pair gives an offset sigma of 15 mV / sqrt(8) a device, or about 7.5 mV at the input. The slvt flavour leaves the pair enough overdrive at the vdd/2 common mode at ss. When ck is low every internal node, the outputs included, is precharged to vdd. A decision pulls one output low, and outm falls when inp is above inm.

Connect outm to s and outp to r of srlatch. q then goes high when inp was above inm and holds until the next decision pulls the other input low.

| Block | Ports |
|---|---|
| strongarm | inp inm ck outp outm vdd vss |
| srlatch | s r q qb vdd vss (active-low inputs) |
| dff | d ck ckb q qb vdd vss |

The flip-flop is a static transmission-gate master-slave that captures on the rising edge of ck. You must supply ckb as the complement of ck. It has no reset. To make a flip-flop on the falling edge, swap the two clock pins.

## Receive divider

rxdiv divides the deskewed clock with two div2 cells. The first toggles on ck and makes ck4. A dff clocked by ckb makes ck4q, a copy of ck4 that is half a ck period later. The second div2 toggles on the falling edge of ck4 and makes ck2, and a kit inverter turns ck2 into word_clk.

rx_rstb passes two dff stages clocked by ckb before it reaches the div2 resets. The release therefore always lands between two rising edges of ck, and the divider phase after reset is set by the ckb edge that sees the release. Because of the retiming, the clock must run for at least three ck periods while rx_rstb is low. During reset ck4 and ck2 are held low and word_clk is held high.

| Port | Direction | Meaning |
|---|---|---|
| ck, ckb | in | sampling clocks from ckgen |
| rx_rstb | in | low holds the dividers, release is retimed on ckb |
| ck4, ck4b | out | 4 GHz, toggles after each rising edge of ck |
| ck4q, ck4qb | out | ck4 delayed by half a ck period |
| ck2, ck2b | out | 2 GHz, toggles after each falling edge of ck4 |
| word_clk | out | inverted ck2, for the logic |

## Demultiplexer

demux8 captures the even stream on both edges of ck4q and the odd stream on both edges of ck4. Each stream changes shortly after its own sampling edge, and these clocks place the capture edges near the middle of each bit. Three flip-flops then retime the nibble onto the rising edge of ck4, and four more hold the previous nibble. On the rising edge of ck2 the previous nibble goes to q0 to q3 and the current one to q4 to q7.

The ports are `even odd ck4 ck4b ck4q ck4qb ck2 ck2b q0 ... q7 vdd vss`. q0 is the earliest bit in time and comes from the even slicer. Every start state of the dividers gives eight consecutive received bits in order, so the bit and word slip of the logic can always align the word. A fixed rx_rstb release gives a fixed alignment.

q changes 3 to 13 ps after the falling edge of word_clk at tt, ss and ff. Capture q in the logic on the rising edge of word_clk, which leaves about 235 ps of setup and 250 ps of hold.

## Lane level

rx_lane contains dsk_line, ckgen, two strongarm, two srlatch, rxdiv and demux8. Its ports are `pad vref ck_in code0 ... code6 rx_rstb q0 ... q7 word_clk vdd vss`. The pad drives only the two slicer inputs, and vref should come from a source with some impedance and a decoupling capacitor because each decision kicks it.

## Results

The slicer figures come from a private testbench. It drives ck through 50 ohm with 15 ps edges, drives the inputs through 200 ohm with a differential input that changes sign every cycle, and loads the slicer with srlatch and the latch with a kit inverter. Delays run from ck at vdd/2 to the falling output at vdd/2 (decision) or to q at vdd/2. Every input tried, down to 2 uV, was resolved within the half period, because the simulation has no noise and no mismatch. The offset, not the gain, sets the smallest usable input.

| Figure | tt | ss |
|---|---|---|
| decision delay, 150 mV input (ps) | 6.9 | 9.1 |
| decision delay, 10 mV input (ps) | 9.6 | 12.6 |
| decision delay, 2 uV input (ps) | 12.6 | 17.4 |
| ck to q, 150 mV input (ps) | 15.1 | 19.9 |
| ck to q, 10 mV input (ps) | 19.1 | 24.9 |
| ck to q, 2 uV input (ps) | 26.4 | 33.4 |
| inp capacitance, ck low (fF) | 0.16 | 0.15 |
| inp capacitance, ck high (fF) | 0.46 | 0.39 |
| ck capacitance of one slicer, ck low / high (fF) | 0.56 / 0.67 | |
| dff clock pin capacitance (fF) | 0.14 to 0.18 | |

The timing figures come from a private testbench with one receiver, fed from a PWL source of 300 mV swing through 50 ohm into 170 fF at the pad. Times after the release are measured from the start of the 15 ps rx_rstb edge at its source. Margins are the time from the last data change to the capture edge (before) and from the edge to the next change (after), and they do not subtract the setup or hold time of the flip-flop.

| Figure | tt | ss | ff |
|---|---|---|---|
| ck to even latch output in the lane (ps) | 14 to 21 | 19 to 28 | 11 to 17 |
| release to first rising edge of ck4 (ps) | 271 | 279 | 266 |
| release to first rising edge of ck2 (ps) | 422 | 438 | 412 |
| release to first rising edge of word_clk (ps) | 685 | 708 | 672 |
| ck2 rising to q change (ps) | 13 to 17 | 18 to 23 | 10 to 13 |
| even at ck4q, before / after (ps) | 51 / 66 | 47 / 68 | 53 / 65 |
| odd at ck4, before / after (ps) | 60 / 54 | 59 / 51 | 61 / 55 |
| even1 at ck4 rising, before (ps) | 59 | 57 | 60 |
| word at ck2 rising, before / after (ps) | 133 / 110 | 136 / 104 | 132 / 112 |

At tt the slicers, latches and demux8 draw 0.038 mW and rxdiv draws 0.031 mW at 16 Gb/s with PRBS7 data, measured on separate supplies in the same private testbench. The clock drivers are not included.

## Divider order testbench

benches/divider_order.py checks that the received bits come out in order from two divider start states. It builds the transmit clocks from one 8 GHz source with 15 ps edges through 50 ohm, using ckbuf, div2 and a dff for the reset retiming, and serialises a PRBS7 word sequence with ser8. The serial data reaches the slicers through two kit inverters at full swing, without the pad, because the testbench checks the order and not the eye. Two receiver copies slice the same data. Copy b leaves reset one ck period after copy a, so its dividers start in the other phase against the data. The script samples q on each rising edge of word_clk, skips the first four words, and compares the rest with the sent bits at the one offset that gives the fewest errors. That offset stands in for the bit and word slip of the logic.

Run it with signoff at one corner, for example `signoff sim signoff/lane.toml divider_order --corner tt`. It prints the figures below and its wall and CPU time, and exits non-zero when ngspice fails or leaves no waves. The comparison is tested in tests/test_divider_order.py. The deck instantiates strongarm, srlatch, dff, div2, ckbuf, mux2 and INVx2_ASAP7_75t_R, so all of them must be in the cell list of the bench.

| Figure | Meaning |
|---|---|
| order_errors | bits out of order or wrong after the best alignment, both copies |
| bits_compared | bits compared, both copies |

The testbench passes when order_errors is 0. It was run outside signoff with a private netlist of the same cells, in which a plain inverter of the same fin count stood in for the kit inverter, because the kit netlist uses M devices that need the renaming signoff does.

| Corner | order_errors | bits_compared | CPU time (min) |
|---|---|---|---|
| tt | 0 | 200 | 6.9 |
| ss | 0 | 192 | 7.6 |
| ff | 0 | 200 | 7.4 |

An earlier version that drove the pad from a PWL source counted 15 errors at tt when the even and odd inputs of demux8 were swapped in a private copy, and none with the real demux8.

## Offset and noise testbench

benches/slicer.py measures the input offset of the slicer under threshold mismatch and its input-referred noise. Every device of strongarm and srlatch gets its own `delvtrand`, drawn with a sigma of 15 mV / sqrt(nfin × m) from a fixed seed (seeds 1 to 30, NumPy's default generator). The bench reads both subcircuits from `$SIGNOFF_NETLIST` and writes one mismatched copy of each per seed to `mismatch.sp` in its run folder, so the header's `.option seed` plays no part. An unmismatched copy runs beside them and gives the offset that the bench itself causes.

Each slicer is driven as in the lane. Its clock comes from its own kit inverter (INVx2_ASAP7_75t_R) with 15 ps edges at 8 GHz, its input from a 50 Ω source into a `pad`, its reference from vdd/2 through 500 Ω with 200 fF, and its outputs drive srlatch. The input steps once per clock period, a quarter period before the decision, while the slicer is in reset. The first decision comes 1 ns into the run, when the reference has settled. The search has two sweeps, each up and then down: 4 mV steps from −64 mV to +64 mV, then 0.2 mV steps over ±3 mV around the first result. Each sweep opens with four decisions 10 mV below its range, so that the latch starts the up sweep in a known state. The offset of a seed is the mean of the up and down switching points, so a hysteresis from the latch state cancels. A seed whose decision never changes in a sweep, or changes the wrong way, gives no offset and is not counted in `seeds`. The seeds are split over two ngspice runs that run at once.

The noise is read from a `.noise` analysis (default solver) in the integration phase of a decision. A short transient of the nominal slicer on a 1 mV input gives the integration window, from the clock's mid-rail crossing until the first output has fallen to 90 % of vdd, and the mean voltage of xp and xm over it. A copy of strongarm with xp and xm as ports is then biased with the clock high, the outputs held 5 mV under vdd and xp and xm held at that mean voltage, and the differential current into xp and xm is the output. The inputs are driven directly with noiseless sources, so the figure is the slicer's own. The density is flat up to about 100 GHz, and it is integrated through the window as a box integrator of length T, whose weight is sinc²(fT) and whose noise bandwidth is 1/(2T), from 1 MHz to 1 THz.

Run it with signoff at one corner, for example `signoff sim signoff/lane.toml slicer --corner tt`. It takes 2 to 3 minutes on two cores and exits non-zero when ngspice fails. The search and the noise reading are tested in tests/test_slicer.py.

| Figure | Meaning |
|---|---|
| offset_max_mv | worst absolute offset over the seeds |
| seeds | seeds that gave an offset |
| offset_sigma_mv | sample standard deviation of the offsets |
| offset_mean_mv | mean of the offsets |
| offset_nominal_mv | offset of the copy without mismatch |
| noise_mv_rms | input-referred noise over one integration window |

The link model calls the same code from its own bench at the same corner:

| Function | Returns |
|---|---|
| `offset_sigma(header, netlist, folder, vdd, seeds=SEEDS, jobs=2)` | dict with `offset_sigma`, `offset_mean`, `offset_max`, `offset_nominal` (V), `offsets` and `gaps` (seed to V) |
| `input_noise(header, netlist, folder, vdd)` | dict with `noise_rms` (V), `integration_time` (s), `bias` (V) and `density` (V/√Hz at 1 GHz) |

header and netlist are the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, whose cells must include strongarm, srlatch, pad and INVx2_ASAP7_75t_R, and folder is a scratch folder that the function creates. Both raise `model.ngspice.SimulationError` when a run fails and `ValueError` when a wave cannot be read.

The figures below come from `signoff sim signoff/lane.toml slicer` at each corner, on the schematic, 30 seeds. Each seed made 136 decisions.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| offset_max_mv | 23.2 | 23.3 | 23.2 | at most 40 |
| seeds | 30 | 30 | 30 | at least 30 |
| offset_sigma_mv | 9.99 | 10.11 | 9.99 | |
| offset_mean_mv | 1.57 | 1.73 | 1.64 | |
| offset_nominal_mv | 0.2 | 0.1 | 0.2 | |
| noise_mv_rms | 1.52 | 1.76 | 1.50 | |
| noise density at 1 GHz (nV/√Hz) | 6.36 | 8.46 | 5.45 | |
| integration window (ps) | 8.51 | 11.30 | 6.43 | |
| xp and xm in the noise run (V) | 0.561 | 0.537 | 0.590 | |

The worst seed is seed 13 at every corner, and the up and down sweeps of every seed switched within one 0.2 mV step of each other. The offset sigma of 10 mV sits under the 12 mV that the architecture allows the slicer. The mismatch of the input pair alone would give 7.5 mV, and the rest comes from the cross-coupled pair, the loads and the reset devices.

## Simulation cost

demux8 holds 19 flip-flops and is most of the devices in the lane receiver. One divider_order run, with the transmit side, two receiver copies and 136 bits, takes 7 to 8 CPU minutes. An earlier version of the testbench with a PWL data source ran twice as long with a 0.5 ps step as with a 1 ps step, and both steps gave the same bits.
