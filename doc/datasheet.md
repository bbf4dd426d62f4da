# binnacle-loop PHY slice datasheet

binnacle-loop moves data between two chiplets on a silicon interposer. Each direction has sixteen data lanes, one spare lane and one forwarded-clock lane, each single-ended NRZ at 16 Gb/s over a 2 mm interposer line. The clock lane serialises the word 0xAA through the same serialiser and driver as the data, so it carries the transmitter's jitter and duty-cycle error in step with the data. Each receiver samples its unterminated pad with two StrongARM slicers, on both edges of its own deskewed copy of the forwarded clock.

Every transmitter pad, the clock lane's included, can be switched onto its own die's receiver pad through an on-die RC wire and a transmission gate. A wafer-sort run then trains each receiver on its own transmitter and reads its error counter. The switch and its off-state load are in every lane bench.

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

RESULTS_TABLE

Figures of rows that are not met, or not built, are listed with their reasons in `signoff/pending`.
