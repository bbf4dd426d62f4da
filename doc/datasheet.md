# binnacle-loop PHY slice datasheet

binnacle-loop moves data between two chiplets on a silicon interposer. Each direction has sixteen data lanes, one spare lane and one forwarded-clock lane, each single-ended NRZ at 16 Gb/s over a 2 mm interposer line. The clock lane serialises the word 0xAA through the same serialiser and driver as the data, so it carries the transmitter's jitter and duty-cycle error in step with the data. Each receiver samples its unterminated pad with two StrongARM slicers, on both edges of its own deskewed copy of the forwarded clock.

Every transmitter pad, the clock lane's included, can be switched onto its own die's receiver pad through an on-die RC wire and a transmission gate. A wafer-sort run then trains each receiver on its own transmitter and reads its error counter. The switch and its off-state load are in every lane bench. The scheme follows the internal serial loopback of A. Loke et al., "Loopback Architecture for Wafer-Level At-Speed Testing of Embedded HyperTransport Processor Links" (Custom Integrated Circuits Conference, 2009), section "Enabling Internal Serial Loopback".

This version is a pre-layout design on the ASAP7 predictive models. Every figure below comes from schematic simulation in ngspice, or from the channel model where marked, and names the bench that made it. The logic, the link model and the training code are not built yet, so no figure comes from them.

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

## Performance

Every figure is from schematic simulation in ngspice unless it is marked as the channel model, and comes from one `signoff run signoff/lane.toml` in a clean clone (30 minutes on 8 cores). Lane runs compare the bits received after the clock has settled (176 of the 224 bits sent) with those sent. Such a short run proves no low error rate.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lane bit errors, bits compared | 0 of 176 | 0 of 176 | 0 of 176 | 0 errors, 127 bits or more | `lane` |
| Lane eye height at the slicer input | 510.5 mV | 358.5 mV | 721.9 mV | at least 220 mV | `lane` |
| Lane eye width at the slicer input | 0.889 UI | 0.767 UI | 0.945 UI | at least 0.55 UI | `lane` |
| Energy, data lane with a sixteenth of the clock lane | 0.185 pJ/bit | 0.158 pJ/bit | 0.228 pJ/bit | at most 0.6 pJ/bit at tt | `lane` |
| Channel loss at 8 GHz (channel model) | 2.17 dB | 2.37 dB | 1.96 dB | at least 2.0 dB at tt | `model` |
| Channel pulse against the inverse FFT of S21 (channel model) | 0.72 % | 0.74 % | 0.83 % | at most 5 % | `model` |
| Lane eye with wire loads doubled | | 357.9 mV, 0.752 UI | | 220 mV, 0.55 UI (stretch row) | `lane` |
| Driver pull-up / pull-down at mid-rail | 49.6 / 49.7 Ω | 59.8 / 58.9 Ω | 41.4 / 41.8 Ω | 42 to 62 Ω (design target) | `driver_impedance` |
| Driver resistor share | 85.6 % | 81.7 % | 87.2 % | at least 80 % (design target) | `driver_impedance` |
| Clock receiver settling from a stopped clock | 1.375 ns | 1.75 ns | 1.125 ns | at most 2 ns (design target) | `clkrx_settle` |
| Bits out of order over two divider start states | 0 of 200 | 0 of 192 | 0 of 200 | 0 | `divider_order` |

The pattern eye of the lane run at tt is drawn in [the lane eye](plots/lane_eye_tt.png) (bench `lane`, schematic, bits 26 to 205), and the channel model's S21 and crosstalk at tt in [the channel plot](plots/channel_loss.png) (`model/plot_channel.py`).

The lane, loopback, deskew and slicer rows not shown, the link model, the logic and its flow, the training code and the planted faults are not built or not met yet. Each stands in `signoff/pending` with its reason.

