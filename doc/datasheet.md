# binnacle-loop PHY slice datasheet

binnacle-loop moves data between two chiplets on a silicon interposer. Each direction has sixteen data lanes, one spare lane and one forwarded-clock lane, each single-ended NRZ at 16 Gb/s over a 2 mm interposer line. The clock lane serialises the word 0xAA through the same serialiser and driver as the data, so it carries the transmitter's jitter and duty-cycle error in step with the data. Each receiver samples its unterminated pad with two StrongARM slicers, on both edges of its own deskewed copy of the forwarded clock.

Every transmitter pad, the clock lane's included, can be switched onto its own die's receiver pad through an on-die RC wire and a transmission gate. A wafer-sort run then trains each receiver on its own transmitter and reads its error counter. The switch and its off-state load are in every lane bench. The scheme follows the internal serial loopback of A. Loke et al., "Loopback Architecture for Wafer-Level At-Speed Testing of Embedded HyperTransport Processor Links" (Custom Integrated Circuits Conference, 2009), section "Enabling Internal Serial Loopback".

This version is a pre-layout design on the ASAP7 predictive models. Every figure below names the bench that made it and says whether it comes from schematic simulation in ngspice or from the link model. The logic trains itself on the link model's lane file at each corner, and the transistor lane runs the code that it chose. The training code in C and the logic's layout are not built yet.

## Operating conditions

| Corner | Process | VDD | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | typical | 0.700 V | 25 °C | nominal | nominal |
| ss | slow | 0.665 V | 105 °C | +15 % | +15 % |
| ff | fast | 0.735 V | 0 °C | −15 % | −15 % |

Resistors and capacitors are ideal, because the kit has none, and every local net carries 0.15 fF of estimated wire. The rows marked wire2 repeat a figure with the wire loads doubled.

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

Cold training sweeps each lane's 128 deskew codes coarse to fine on PRBS7, takes the centre of the lowest-delay passing run that leaves a drift allowance at both ends of the range, repairs at most one lane onto the spare over the sideband, aligns every lane to a marker and ends with a locked check of the whole 512-bit word. A wake keeps the codes, restarts the clock lane on a word boundary and finds the slips and the marker again. A recentre sweeps a few codes around the kept code and hops one UI at a range end. In sort mode each lane is looped back, trained without repair, and its 6-bit counter is read after sort-done freezes it. The registers and the sequences are described in [the logic guide](logic.md).

| Sequence | Time (model, Verilated logic, 2 ns core clock, 100 MHz `clk_apb`) | Limit |
|---|---|---|
| Cold training, 17 lanes, one repair | 7.59 µs at tt, 7.59 µs at ss, 7.59 µs at ff | 16 µs |
| Wake to the first checked word | 0.50 µs at every corner | 1 µs |

## Performance

Every figure below comes from one `.ci/run` in a clean clone at commit 60074c0 (`signoff run signoff/lane.toml`, 57 minutes on 8 cores, 12 of them the planted faults). Figures of benches `lane`, `loopback`, `deskew`, `slicer` and the block benches come from schematic simulation in ngspice with junction areas. Figures of bench `model` are estimates of the link model, whose parameters come from block simulations at the same corner in the same run. The lane run compares 176 received bits with those sent, and the loopback run 133, so neither proves a low error rate.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lane bit errors, bits compared | 0 of 176 | 0 of 176 | 0 of 176 | 0 errors, 127 bits or more | `lane` |
| Lane eye height at the slicer input | 493.9 mV | 326.9 mV | 684.5 mV | at least 220 mV | `lane` |
| Lane eye width at the slicer input | 0.885 UI | 0.746 UI | 0.946 UI | at least 0.55 UI | `lane` |
| Lane eye with wire loads doubled | | 322.8 mV, 0.722 UI | | 220 mV, 0.55 UI (stretch rows) | `lane` |
| Deskew code trained by the logic on the model | 27 | 26 | 57 | | `lane` |
| Sampling edge from the eye centre, worse of ck and ckb | 4.38 ps | 4.31 ps | 1.67 ps | at most 6.25 ps (design target) | `lane` |
| Energy, data lane with a sixteenth of the clock lane | 0.184 pJ/bit | 0.156 pJ/bit | 0.226 pJ/bit | at most 0.6 pJ/bit at tt | `lane` |
| Model against the lane, eye height error | 4.3 % | 6.7 % | 1.9 % | at most 20 % | `lane` |
| Model against the lane, eye width error | 7.1 % | 15.9 % | 4.5 % | at most 20 % | `lane` |
| Loopback eye at the slicer input, unbonded | 476.9 mV, 0.933 UI | 308.9 mV, 0.828 UI | 614.9 mV, 0.977 UI | 200 mV, 0.5 UI | `loopback` |
| Loopback bit errors, bits compared | 0 of 133 | 0 of 133 | 0 of 133 | 0 errors, 127 bits or more | `loopback` |
| Loopback eye with wire loads doubled | | 307.8 mV, 0.827 UI | | 200 mV, 0.5 UI (stretch rows) | `loopback` |
| Loopback eye with the 2 mm line bonded on the pad | 132.1 mV, 0.455 UI | −32.7 mV (closed) | 319.2 mV, 0.793 UI | printed only | `loopback` |
| Deskew largest and smallest step | 2.33, 1.06 ps | 2.64, 1.57 ps | 1.65, 0.87 ps | at most 4 ps, at least 0 ps | `deskew` |
| Deskew range, code 0 to 127 | 171.9 ps | 235.2 ps | 136.4 ps | at least 75 ps | `deskew` |
| Deskew delay at code 0 | 49.8 ps | 66.8 ps | 39.2 ps | under 60 ps at tt (design target) | `deskew` |
| Deskew with wire loads doubled, largest step and range | | 5.55 ps, 279.9 ps | | 4 ps, 75 ps (stretch rows) | `deskew` |
| Slicer worst offset over 30 seeds, no trim | 23.2 mV | 23.3 mV | 23.2 mV | at most 40 mV | `slicer` |
| Slicer offset sigma, input-referred noise | 9.98 mV, 1.52 mV rms | 10.11 mV, 1.76 mV rms | 9.99 mV, 1.50 mV rms | | `slicer` |
| Cold training of 17 lanes with one repair (model, Verilated logic) | 7.59 µs | 7.59 µs | 7.59 µs | at most 16 µs | `model` |
| Wake to the first checked word (model, Verilated logic) | 0.50 µs | 0.50 µs | 0.50 µs | at most 1 µs | `model` |
| Timing margin at 1e-12 (model estimate) | 0.442 UI | 0.333 UI | 0.629 UI | at least 0.25 UI (stretch row) | `model` |
| Timing margin with wire loads doubled (model estimate) | | 0.328 UI | | 0.25 UI (stretch row) | `model` |
| Statistical eye at 1e-12 (model estimate) | 434 mV, 0.528 UI | 276 mV, 0.456 UI | 600 mV, 0.680 UI | | `model` |
| Sort run, errors in 6.4e9 bits (model estimate) | 0 | 0 | 0 | 0 (stretch row) | `model` |
| Channel loss at 8 GHz (channel model) | 2.17 dB | 2.37 dB | 1.96 dB | at least 2.0 dB at tt | `model` |
| Channel pulse against the inverse FFT of S21 | 0.72 % | 0.74 % | 0.83 % | at most 5 % | `model` |
| Logic bench failures, checks, unknown outputs after reset | 0, 4235, 0 | | | 0, 1,000 or more, 0 | `logic` |
| Driver pull-up / pull-down at mid-rail | 49.6 / 49.7 Ω | 59.8 / 58.9 Ω | 41.4 / 41.8 Ω | 42 to 62 Ω (design target) | `driver_impedance` |
| Clock receiver settling from a stopped clock, duty error | 1.375 ns, 1.23 ps | 1.625 ns, 1.68 ps | 1.000 ns, 0.73 ps | 2 ns, 2 ps (design targets) | `clkrx_settle` |
| Bits out of order over two divider start states | 0 of 200 | 0 of 192 | 0 of 200 | 0 | `divider_order` |

The model's figures assume transmitter jitter of 0.3 ps rms, white to 8 GHz, with 1 ps tones at 2 and 4 GHz, 0.5 ps rms of random jitter in the receive clock path, 2 mV rms on `vdd_ck`, the slicer's simulated offset at three sigma and its simulated noise, and a drift of 10 °C and 10 mV since the last recentre (`doc/model.md`). The sort estimate is a seeded Poisson draw on the loopback error rate of the model. At ff the model takes its timing margin at its own choice of code (7), one eye earlier than the code that the logic trained (57), which is listed in `signoff/pending`.

The lane eye at tt with its sampling edges is drawn in [the lane eye](plots/lane_eye_tt.png), the model's bathtub at ss in [the bathtub](plots/bathtub_ss.png), the logic's training sweep on the model's tt lane file in [the training plot](plots/training_tt.png), and the channel's S21 in [the channel plot](plots/channel_loss.png).

The logic's OpenROAD flow and its layout fault, the word-interface timing, the C training code and the crossed-corner misses are not built or not met yet. Each stands in `signoff/pending` with its reason, and CI prints that list.

