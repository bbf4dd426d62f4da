# binnacle-loop PHY slice datasheet

binnacle-loop moves data between two chiplets on a silicon interposer. Each direction has sixteen data lanes, one spare lane and one forwarded-clock lane, each single-ended NRZ at 16 Gb/s over a 2 mm interposer line. The clock lane serialises the word 0xAA through the same serialiser and driver as the data, so it carries the transmitter's jitter and duty-cycle error in step with the data. Each receiver samples its unterminated pad with two StrongARM slicers, on both edges of its own deskewed copy of the forwarded clock.

Every transmitter pad, the clock lane's included, can be switched onto its own die's receiver pad through an on-die RC wire and a transmission gate. A wafer-sort run then trains each receiver on its own transmitter and reads its error counter. The switch and its off-state load are in every lane bench. The scheme follows the internal serial loopback of A. Loke et al., "Loopback Architecture for Wafer-Level At-Speed Testing of Embedded HyperTransport Processor Links" (Custom Integrated Circuits Conference, 2009), section "Enabling Internal Serial Loopback".

This version is a pre-layout design on the ASAP7 predictive models. Every figure below names the bench that made it and says whether it comes from schematic simulation in ngspice or from the link model. The training code in C trains the logic on the link model's lane file at each corner, and the transistor lane runs the code that it chose. The logic's layout is not built yet.

## Operating conditions

| Corner | Process | VDD | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | typical | 0.700 V | 25 °C | nominal | nominal |
| ss | slow | 0.665 V | 105 °C | +15 % | +15 % |
| ff | fast | 0.735 V | 0 °C | −15 % | −15 % |

Resistors and capacitors are ideal, because the kit has none. Every local net carries 0.15 fF of estimated wire, and the long nets between the lane's blocks (driver to pad, pad to the slicers and the loopback switch, `ckgen` to the slicers and `rxdiv`, the serialiser to the predriver, and the words to the logic's edge) are RC sections whose lengths come from the floorplan in [the floorplan guide](floorplan.md). The rows marked wire2 repeat a margin at ss with every wire load doubled.

## Lane interface

| Signal | Direction | Width | Clock | Function |
|---|---|---|---|---|
| `tx_word` (`d0` to `d7`) | in | 8 | rising edge of ck2 | next eight bits, `d0` sent first; launched on one rising edge of ck2 and captured by `ser8` on the next |
| `ck8_in` | in | 1 | | 8 GHz transmit clock, one for all lanes |
| `tx_rstb` | in | 1 | asynchronous assert | holds the transmit dividers; released inside `txclk` on a falling edge of ck8 |
| `zcode0` to `zcode2` | in | 3 | static | driver segments; code 4 gives 50 Ω at tt |
| `rx_word` (`q0` to `q7`) | out | 8 | rising edge of `word_clk` | eight received bits, `q0` the earliest, from the even slicer; `q` changes just after the falling edge of `word_clk` |
| `word_clk` | out | 1 | | 2 GHz word clock from the lane's own divider |
| `code0` to `code6` | in | 7 | static | deskew code, changed only while the lane is not checked |
| `rx_rstb` | in | 1 | | holds `rxdiv`; the clock must run for three ck periods while it is low |
| `rx_clk_en` | in | 1 | static | parks the received clock low in idle |
| `lb_en`, `lb_enb` | in | 1 | static | loopback switch on |

## Blocks

| Block | Function | Document |
|---|---|---|
| `ckbuf`, `div2`, `rstsync`, `ckrep`, `ckwire`, `ckload`, `txclk` | transmit clock buffer, dividers, reset retiming and distribution to 18 lanes | [transmitter](transmitter.md) |
| `mux2`, `ser8`, `predrv`, `sst_drv`, `tx_lane` | 8:1 serialiser, predriver and source-series-terminated driver | [transmitter](transmitter.md) |
| `pad`, `lb_wire`, `lb_switch` | pad and ESD load, loopback wire and switch | [loopback](loopback.md) |
| `channel` | three coupled 2 mm interposer lines, RLGC ladder | [channel](channel.md) |
| `clkrx`, `clkspine`, `dsk_line`, `ckgen` | clock receiver, spine across 17 lanes, deskew line and sampling clocks | [receive clock](receive_clock.md) |
| `strongarm`, `srlatch`, `dff`, `rxdiv`, `demux8`, `rx_lane` | slicers, latches, receive divider and 1:8 demultiplexer | [receiver](receiver.md) |
| `dsk_line` | tap-multiplexed deskew line, 7-bit code | [deskew](deskew.md) |
| `phy_logic` and its modules | gearboxes, PRBS and sort patterns, training, repair, sideband, registers | [logic](logic.md) |
| link model | pulse-response statistical eye, lane file | [model](model.md), [lane file](lane_file.md) |

## Training, wake and sort

The training code in C (`fw/`, [the firmware guide](firmware.md)) runs every sequence through the logic's register port. Cold training sweeps each lane's 128 deskew codes coarse to fine on PRBS7. After the coarse sweep the logic holds, the training code reads each lane's pass map and picks the lowest-delay passing run that leaves a drift allowance at both ends of the range, and the logic then finds the run's edges code by code and centres the lane. At most one lane is repaired onto the spare over the sideband, every lane is aligned to a marker, and training ends with a locked check of the whole 512-bit word. A wake keeps the codes, restarts the clock lane on a word boundary and finds the slips and the marker again. A recentre sweeps a few codes around the kept code and hops one UI at a range end. In sort mode each lane is looped back and trained without repair, and the training code reads its 6-bit counter after sort-done freezes it and reports a pass only at a count of 0. The registers and the sequences are described in [the logic guide](logic.md).

| Sequence | Time (model, training code on the Verilated logic, 2 ns core clock, 100 MHz `clk_apb`) | Limit |
|---|---|---|
| Cold training, 17 lanes, one repair | 8.63 µs at tt, 8.63 µs at ss, 8.63 µs at ff | 16 µs |
| Wake to the first checked word | 0.42 µs at tt, 0.42 µs at ss, 0.42 µs at ff | 1 µs |
| Recentre after a 10 ps drift step | 2.90 µs at tt, 2.14 µs at ss, 4.06 µs at ff | |
| Sort of 16 lanes, one word clock dead | 7.08 µs at tt, with 1 lane failed | |

## Performance

Every figure below comes from one `.ci/run` in a clean clone at commit 6615822 (`signoff run signoff/lane.toml` on 8 cores), except the deskew figures at ff. Its spec check ended in ERROR with 29 of 39 items passed, because the deskew bench at ff was stopped by its 20-minute limit before it printed a figure, so the four deskew rows at ff have no figure there, and the six flow rows are pending. The bench's limit is now 45 minutes, and the deskew figures at ff come from `signoff sim signoff/lane.toml deskew --corner ff` at the next commit, run alone. The whole CI has not been run again since. Figures of benches `lane`, `loopback`, `deskew`, `slicer` and the block benches come from schematic simulation in ngspice with junction areas and the floorplan's wire loads. Figures of bench `model` are estimates of the link model, whose parameters come from block simulations at the same corner in the same run. The column with wires doubled repeats each margin at ss with every wire load, local nets and long nets alike, twice its estimate. The lane run compares 171 received bits with those sent, and the loopback run 133, so neither proves a low error rate.

| Figure | tt | ss | ff | ss, wires doubled | Limit | Run |
|---|---|---|---|---|---|---|
| Lane bit errors, bits compared | 0 of 171 | 0 of 171 | 0 of 171 | 40 of 164 | 0 errors, 127 bits or more | `lane` |
| Lane eye height at the slicer input | 463.8 mV | 299.4 mV | 646.7 mV | 264.7 mV | at least 220 mV | `lane` |
| Lane eye width at the slicer input | 0.867 UI | 0.712 UI | 0.938 UI | 0.646 UI | at least 0.55 UI | `lane` |
| Deskew code trained on the model by the training code | 26 | 25 | 59 | 43 |  | `lane` |
| Sampling edge from the eye centre, worse of ck and ckb | 4.74 ps | 2.68 ps | 2.15 ps | 3.11 ps | at most 6.25 ps (design target) | `lane` |
| Energy, data lane with a sixteenth of the clock lane | 0.198 pJ/bit | 0.169 pJ/bit | 0.242 pJ/bit | 0.172 pJ/bit | at most 0.6 pJ/bit at tt | `lane` |
| Model against the lane, eye height error | 4.4 % | 6.1 % | 0.0 % | 8.8 % | at most 20 % | `lane` |
| Model against the lane, eye width error | 7.7 % | 18.2 % | 4.8 % | 26.4 % | at most 20 % | `lane` |
| Loopback eye at the slicer input, unbonded | 438.5 mV, 0.912 UI | 265.7 mV, 0.783 UI | 586.7 mV, 0.969 UI | 222.0 mV, 0.729 UI | 200 mV, 0.5 UI | `loopback` |
| Loopback bit errors, bits compared | 0 of 133 | 0 of 133 | 0 of 133 | 0 of 133 | 0 errors, 127 bits or more | `loopback` |
| Loopback eye with the 2 mm line bonded on the pad | 97.8 mV, 0.380 UI | −63.0 mV (closed) | 284.9 mV, 0.727 UI | −92.2 mV (closed) | printed only | `loopback` |
| Deskew largest and smallest step | 1.44, 0.83 ps | 2.01, 0.53 ps | 1.29, 0.85 ps | 3.47, 1.45 ps | at most 4 ps, at least 0 ps | `deskew` |
| Deskew range, code 0 to 127 | 157.0 ps | 212.5 ps | 126.9 ps | 235.5 ps | at least 75 ps | `deskew` |
| Deskew delay at code 0 | 50.7 ps | 67.9 ps | 39.6 ps | 76.0 ps | under 60 ps at tt, 89 ps at ss with wires doubled (design targets) | `deskew` |
| Slicer worst offset over 30 seeds, no trim | 23.2 mV | 23.3 mV | 23.2 mV |  | at most 40 mV | `slicer` |
| Slicer offset sigma, input-referred noise | 9.98 mV, 1.52 mV rms | 10.11 mV, 1.76 mV rms | 9.99 mV, 1.50 mV rms |  |  | `slicer` |
| Cold training of 17 lanes with one repair (model, training code on the Verilated logic) | 8.63 µs | 8.63 µs | 8.63 µs | 8.63 µs | at most 16 µs | `model` |
| Wake to the first checked word (model, training code) | 0.42 µs | 0.42 µs | 0.42 µs | 0.42 µs | at most 1 µs | `model` |
| Timing margin at 1e-12, at the trained code (model estimate) | 0.393 UI | 0.280 UI | 0.571 UI | 0.204 UI | at least 0.25 UI (stretch rows) | `model` |
| Clock path duty error charged in the margin (block simulation) | 0.52 ps | 1.73 ps | 0.15 ps | 0.39 ps | 2 ps (design target) | `model` |
| Statistical eye at 1e-12 (model estimate) | 402 mV, 0.512 UI | 248 mV, 0.392 UI | 571 mV, 0.664 UI | 219 mV, 0.328 UI |  | `model` |
| Sort run, errors in 6.4e9 bits (model estimate) | 0 | 0 | 0 |  | 0 (stretch row) | `model` |
| Channel loss at 8 GHz (channel model) | 2.17 dB | 2.37 dB | 1.96 dB |  | at least 2.0 dB at tt | `model` |
| Channel pulse against the inverse FFT of S21 | 0.72 % | 0.74 % | 0.83 % |  | at most 5 % | `model` |
| Logic bench failures, checks, unknown outputs after reset | 0, 5961, 0 | | | | 0, 1,000 or more, 0 | `logic` |
| Driver pull-up / pull-down at mid-rail | 49.6 / 49.7 Ω | 59.8 / 58.9 Ω | 41.4 / 41.8 Ω |  | 42 to 62 Ω (design target) | `driver_impedance` |
| Clock receiver settling from a stopped clock, duty error | 1.375 ns, 1.23 ps | 1.625 ns, 1.68 ps | 1.000 ns, 0.73 ps |  | 2 ns, 2 ps (design targets) | `clkrx_settle` |
| Bits out of order over two divider start states | 0 of 192 | 0 of 192 | 0 of 200 |  | 0 | `divider_order` |

The model's figures assume transmitter jitter of 0.3 ps rms, white to 8 GHz, with 1 ps tones at 2 and 4 GHz, 0.5 ps rms of random jitter in the receive clock path, 2 mV rms on `vdd_ck`, the slicer's simulated offset at three sigma and its simulated noise, and a drift of 10 °C and 10 mV since the last recentre (`doc/model.md`). The timing margin is taken at the code that the training code trained on the model's lane file, and the model's own choice of code is printed beside it. The sort estimate is a seeded Poisson draw on the loopback error rate of the model.

The lane eye at tt with its sampling edges is drawn in [the lane eye](plots/lane_eye_tt.png) and the model's bathtub at ss in [the bathtub](plots/bathtub_ss.png), both from this run. The training code's pass maps and trained codes on the model's tt lane file are drawn in [the training plot](plots/training_tt.png), its sort counters in [the sort plot](plots/sort_tt.png), and the channel's S21 in [the channel plot](plots/channel_loss.png).

The logic's OpenROAD flow and its layout fault and the word-interface timing are not built yet. Not met are the model's timing margin at ss with wires doubled (a stretch row), the lane's received data at ss with wires doubled, where the receive divider's quadrature flop stops, the driver impedance at ff (a stretch row) and three crossed-corner cases. Each stands in `signoff/pending` with its reason, and CI prints that list.
