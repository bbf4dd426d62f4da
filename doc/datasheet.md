# binnacle-loop PHY slice datasheet

binnacle-loop links two chiplets placed side by side on a silicon interposer. In each direction a slice carries sixteen data lanes, a spare lane and a forwarded-clock lane, each single-ended NRZ at 16 Gb/s over a 2 mm interposer line, which gives 256 Gb/s of data a direction. The transmitters are source-series terminated and the receivers are unterminated. The clock lane serialises the word 0xAA through the same serialiser and driver as the data, so the forwarded 8 GHz clock carries the transmitter's jitter and duty-cycle error in step with the data. Each receiver slices its pad with two StrongARM slicers, which fire on the rising edges of ck and ckb, made from a deskewed copy of that clock for that lane alone.

Each transmit pad, the clock lane's included, can be switched onto the receive pad of the same die through an on-die RC wire and a transmission gate. At wafer sort you train each receiver on its own transmitter through that path and read a 6-bit saturating error counter per lane, before any chiplet is bonded. The switch and its off-state load are present in every lane simulation. The scheme follows the internal serial loopback of A. Loke et al., "Loopback Architecture for Wafer-Level At-Speed Testing of Embedded HyperTransport Processor Links" (Custom Integrated Circuits Conference, 2009), section "Enabling Internal Serial Loopback".

The logic trains the link itself. It sweeps each lane's 7-bit deskew code, repairs at most one failed lane onto the spare in agreement with the other die over a sideband, aligns every lane to a marker and checks the whole 512-bit word. The training code in C runs these sequences from your host through the logic's APB register port.

This version is a pre-layout design on the ASAP7 predictive PDK. The lane is simulated as a schematic in ngspice, with junction areas and the wire that the floorplan estimates. No layout has been drawn or extracted for the lane. The whole logic, 18 slices and the core as a block, is routed by the OpenROAD flow in CI and timed flat (`doc/flow.md`).

```
 die A                                                                     die B
 phy_logic -> tx_gearbox 32:8 -> ser8 8:1 -> predrv -> sst_drv -> pad ==== 2 mm line ==== pad -+
                                  ^ ck8, ck4, ck2 from txclk (one for 18 lanes)                |
                                                                                               v
 phy_logic <- async_fifo <- rx_gearbox 8:32 <- demux8 1:8 <- srlatch x2 <- strongarm x2 (even, odd)
                                                  ^ rxdiv        ck, ckb ^
                                                                         |
 0xAA -> ser8 -> predrv -> sst_drv -> pad ==== 2 mm line ==== pad -> clkrx -> clkspine -> dsk_line -> ckgen
                                                                  (clkrx to ckgen on the vdd_ck rail)

 on each die: transmit pad -- lb_wire -- lb_switch -- own receive pad (switch on at wafer sort only)
 sideband: sb_tx and sb_rx between the two phy_logic instances, on clk_apb
```

Each block is described in a guide of its own: [Transmitter, serialiser and TX clocks](transmitter.md), [Pads and loopback path](loopback.md), [Interposer channel model](channel.md), [Receive clock](receive_clock.md), [Deskew line](deskew.md), [Receive data path](receiver.md), [Floorplan](floorplan.md), [Logic](logic.md), [Training code](firmware.md), [Link model](model.md), [Lane file](lane_file.md) and [Crossed corners](crossed_corners.md).

## Operating conditions

| Corner | Process | VDD | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | typical | 0.700 V | 25 °C | nominal | nominal |
| ss | slow | 0.665 V | 105 °C | +15 % | +15 % |
| ff | fast | 0.735 V | 0 °C | −15 % | −15 % |

Resistors and capacitors are ideal, because the PDK has none. Each local net carries 0.15 fF of estimated wire, and the long nets between blocks are RC sections whose lengths come from the floorplan. The results marked "wires doubled" repeat a margin at ss with every wire load, local and long, twice its estimate, which stands in for layout. The crossed corners (ss at 0 °C, ff at 0.665 V and 105 °C, passives opposite the transistors) were run once outside CI, and the cases that miss are listed under Rows not met and parts not built.

## Supplies and clocks

| Rail | Feeds | Requirement |
|---|---|---|
| `vdd` | transmitters, `txclk`, clock-lane transmitter, slicers, latches, `rxdiv`, `demux8`, loopback switch | 0.665 to 0.735 V |
| `vdd_ck` | `clkrx`, `clkspine`, and the `dsk_line` and `ckgen` of each lane | 0.665 to 0.735 V, filtered. The link model assumes 2 mV rms of noise on it. |
| `vss` | ground | |

The clock path's delay moves with `vdd_ck`, so noise on that rail becomes sampling error. At the trained code the delay moves 0.158 ps for each mV at tt and 0.176 ps at ss. The rail noise that would leave exactly 0.25 UI of timing margin is 8.25 mV rms at tt, 3.71 mV rms at ss and 16.0 mV rms at ff (model estimates, run CI below). You should keep `vdd_ck` separate from the transmitters' and the logic's rails. The lane simulations split the rails further to charge their energy (`vdd_tx`, `vdd_txclk`, `vdd_cktx`, `vdd_rx`, `vdd_ck`, `vdd_ckspine`), all at the corner's VDD.

| Clock | Frequency | Requirement |
|---|---|---|
| `ck8_in` | 8 GHz for 16 Gb/s | The benches drive it through 50 Ω with 15 ps edges. Its input takes 2.8 fF at tt. The link model assumes 0.3 ps rms of transmitter jitter, white up to 8 GHz, and tones of 1 ps peak at 2 and 4 GHz. The forwarded clock tracks this jitter, so only the part that the clock path's excess delay Δτ does not follow reaches the sampling instant. |
| `clk_apb` | 100 MHz in the logic bench | Asynchronous to `ck8_in`. It runs the registers, the watchdog, the sideband (two cycles a bit) and the reset synchronisers, so a dead `ck8_in` ends in a fail status and never hangs an access. The sequence times in this datasheet hold at 100 MHz. |

## Pins of the slice

| Signal | Direction | Width | Clock | Meaning |
|---|---|---|---|---|
| `ck8_in` | in | 1 | | 8 GHz transmit clock for all 18 transmitters |
| `clk_apb` | in | 1 | | register, watchdog and sideband clock |
| `rst_n` | in | 1 | asynchronous assert | power-on reset, asserted low |
| `psel`, `penable`, `pwrite`, `paddr`, `pwdata` | in | 1, 1, 1, 8, 32 | `clk_apb` | APB access |
| `prdata`, `pready`, `pslverr` | out | 32, 1, 1 | `clk_apb` | read data. `pready` is always high and `pslverr` always low. |
| `sb_tx` | out | 2 | `clk_apb` | sideband to the other die, data on bit 0 and strobe on bit 1 |
| `sb_rx` | in | 2 | `clk_apb` | sideband from the other die |
| transmit bumps | out | 18 | | lanes 0 to 15, spare 16 and clock lane 17, a 50 Ω source at tt at driver code 4 |
| receive bumps | in | 18 | | unterminated, 170 fF of pad and ESD each |
| `vref` | in | 1 | static | slicer reference near vdd/2. Feed it through some impedance with a decoupling capacitor, because each decision kicks it (the benches use vdd/2 through 500 Ω and 200 fF). |
| `vdd`, `vdd_ck`, `vss` | supply | | | see Supplies and clocks |

The sideband pins are logic signals. No driver or receiver for them between the dies has been designed.

## Lane interface

Each lane connects to `phy_logic` as below. Widths are per lane.

| Signal | Direction, seen from the lane | Width | Clock | Meaning |
|---|---|---|---|---|
| `tx_word` (`d0` to `d7`) | in | 8 | rising edge of `tx_word_clk` | next eight bits, `d0` sent first. The logic launches a word on a rising edge of the lane's ck2 and `ser8` captures it on the next. |
| `tx_word_clk` | out, from `txclk` | 1 | | ck2, 2 GHz, from the lane's own tap of `txclk`'s wire, beside its `ser8` |
| `tx_rstb` | in, to `txclk` | 1, shared | asynchronous assert | holds the transmit dividers. `txclk` releases them on a falling edge of ck8. |
| `zcode0` to `zcode2` | in | 3, shared | static | driver segments. Code 4 gives 50 Ω at tt, and all figures in this datasheet are at code 4. |
| `rx_word` (`q0` to `q7`) | out | 8 | rising edge of `rx_word_clk` | eight received bits, `q0` the earliest, from the even slicer. `q` changes 3 to 13 ps after the falling edge of the word clock. |
| `rx_word_clk` | out | 1 | | 2 GHz word clock from the lane's `rxdiv`, at a phase of its own |
| `dsk_code` (`code0` to `code6`) | in | 7 | static | deskew code, changed only while the lane is not checked |
| `rx_rstb` | in | 1, shared | asynchronous assert | holds the `rxdiv` of lanes 0 to 16 (the data lanes and the spare) only. The sampling clock must run for at least three ck periods while it is low. The clock lane's `rxdiv`, on its spine, makes `rx_word_clk[17]` and has its `rx_rstb` tied high, so it runs whenever the forwarded clock does. It must not share this `rx_rstb`, which the logic releases only after it has seen `rx_word_clk[17]`. |
| `rx_clk_en` | in, to `clkrx` | 1, shared | static | parks the received clock low in idle |
| `lb_en`, `lb_enb` | in | 1 each | static | loopback switch on when `lb_en` is high and `lb_enb` low |
| `tx_en`, `rx_en` | out of the logic | 18, 17 | static | transmitter and receiver enables. The present lane cells have no input for them. |

The logic gives `lb_en` alone, so you must make `lb_enb` next to the switch. Drive both from a low-impedance static source close to the switch, because a weak or floating enable couples the transmit pad into the receive pad through the switch's gate overlap.

The present logic has no port for user data. It sends and checks only its sweep pattern, markers with PRBS7 or PRBS31, and sort words.

## Registers

The registers sit on the APB port of `phy_logic` at 8-bit addresses. An access completes in its access phase, whether or not the core clock runs. Addresses not listed read 0 and ignore writes.

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | W | | write 1 to start cold training |
| | | 1 | W | | write 1 to start idle |
| | | 2 | W | | write 1 to start a wake |
| | | 3 | W | | write 1 to start a recentre |
| | | 4 | W | | write 1 to start a sort run |
| | | 5 | W | | write 1 to continue a sequence that waits for picks (ignored unless pick wait is set) |
| | | 8 | R/W | 1 | repair enable |
| | | 9 | R/W | 0 | add the PRBS31 locked check after the PRBS7 one |
| | | 10 | R/W | 0 | hand the choice of each lane's run to the training code (pick wait) |
| 0x04 | STATUS | 31:0 | R | 0x0001_0000, bits 8 and 9 live | see the STATUS table |
| 0x08 | LANE_FAIL | 16:0 | R | 0 | lanes failed in the last sequence |
| 0x0C | TRAIN_TIMEOUT | 15:0 | R/W | 4000 | watchdog of each sequence, in `clk_apb` cycles |
| 0x10 | WAIT_TIMEOUT | 15:0 | R/W | 2048 | time-out of each wait of the sequencer, in core cycles |
| 0x14 | SIDEBAND | 15:0 | R/W | 200 | acknowledgement time-out, in `clk_apb` cycles |
| | | 19:16 | R/W | 15 | retries |
| 0x18 | DRIFT | 6:0 | R/W | 16 | drift allowance, in codes |
| | | 14:8 | R/W | 6 | hop margin, in codes |
| | | 22:16 | R/W | 12 | recentre half-window, in codes |
| 0x1C | SORT_WORDS | 15:0 | R/W | 1024 | core words counted in a sort run |
| 0x74 | ID | 31:0 | R | 0x5048_0117 | identifier |
| 0x78 | ZCODE | 2:0 | R/W | 4 | driver segments |
| 0x80 | FETCH | 4:0 | W, R | 0 | write: physical lane (0 to 16) of the word to fetch or the pick to store; read: lane of the request that has completed |
| | | 10:8 | W, R | 0 | write: word number (table below); read: its echo |
| | | 16 | W, R | 0 | write 1 to store PICK into the lane instead of fetching; read: its echo |
| | | 31 | R | 0 | valid: the echo equals the last write. A write clears it |
| 0x84 | FETCH_DATA | 31:0 | R | all ones | the fetched word while FETCH is valid, all ones otherwise |
| 0x88 | PICK | 4:0 | R/W | 0 | first coarse step of the chosen run, for the next store |
| | | 12:8 | R/W | 0 | last coarse step of the chosen run |
| | | 20:16 | R/W | 0 | first coarse step of the next run after it |
| | | 21 | R/W | 0 | next run found |
| | | 31 | R/W | 0 | lane failed |

| Word | Contents of the physical lane |
|---|---|
| 0 | pass map of the last coarse sweep, bit k set when code 4k passed |
| 1 | bits 6:0 deskew code now driven, bit 8 transitions seen in the last coarse sweep, bit 9 the lane's own pick found no usable run |
| 2 | pick that the lane holds, in the PICK format |
| 3 | bits 5:0 error counter, bit 8 sort checker locked |

A start bit is taken only while no sequence runs. If you set more than one start bit in one write, the lowest one wins. A CTRL write always stores bits 8 to 10, so you should write continue together with the bits that the sequence started with.

A lane's own words are fetched, because they live in the lane's slice on the core clock. You write the lane and word number to FETCH, poll FETCH until valid is set with the echo equal to your request, and read FETCH_DATA, which reads all ones until then, so a counter never reads a false 0. A die whose core clock is dead answers every access but never sets valid, and the training code then ends the call in a time-out after a bounded number of polls. To store a pick, you write PICK, then FETCH with bit 16 set and the lane's number, and compare the completed store's word 2 with the pick written. A lane number above 16 or a word number above 3 completes with the word 0. Counters and sort locks belong to the physical lanes, so under a repair map logical lane l is fetched from physical lane l below the failed lane and l + 1 from it on. You should read counters while no sequence counts, for example after sort-done.

ZCODE resets to 4, the driver code at which every figure below was taken. Other codes have not been simulated, and the training code does not write ZCODE.

| STATUS bits | Meaning |
|---|---|
| 0 | busy, a sequence runs |
| 1 | passed, the last sequence ended well |
| 2 | failed, the last sequence ended in a fail status |
| 7:4 | fail reason |
| 8 | core clock running |
| 9 | clock lane present |
| 10 | sort-done |
| 11 | a lane is repaired |
| 16:12 | repair map, the failed data lane, 16 for none |
| 19:17 | repair map version |
| 23:20 | cold training attempts of the last sequence |
| 24 | pick wait, the sequence waits for the training code's picks |

| Reason | Meaning |
|---|---|
| 1 | the watchdog ran out with the core clock running |
| 2 | the watchdog ran out without a core clock (no `ck8_in`) |
| 3 | no forwarded clock within the wait time-out |
| 4 | the sideband got no acknowledgement after its retries |
| 5 | more than one data lane failed, or the spare failed as well |
| 6 | the locked check failed after all attempts |
| 7 | a lane's marker was not found or could not be aligned |
| 8 | the named marker of a repair never came |
| 9 | a lane lost its eye while recentring |
| 10 | no continue came within the wait time-out while the sequence waited for picks |

## Bringing up the link

You run the sequences through the training code (`fw/`), which you link into the host of each die and give one `struct phy_port` with a read and a write function for that die's APB bus. Only the outcome `PHY_PASS` is a pass. The code never waits without limit, because every wait counts STATUS reads.

After power-up:

1. Bring up `vdd` and `vdd_ck`, start `ck8_in` and `clk_apb`, and release `rst_n`. The logic releases `tx_rstb` sixteen `clk_apb` cycles later, and STATUS bit 8 shows the core clock once the transmit dividers run. ZCODE comes out of reset at driver code 4.
2. Call `phy_cold_train` on both dies. The dies need not start together, because a sideband message is retried until the other die answers.
3. Call `phy_recentre` whenever the temperature has moved by 10 °C or `vdd_ck` by 10 mV since the last training or recentre. The timing margin below assumes no more drift than that.
4. Call `phy_idle` and `phy_wake` to park and restart the link. Train again after a wake that ends in fail reason 7.

| Sequence | Call, CTRL written | Time (model) | APB accesses |
|---|---|---|---|
| Cold training of 17 lanes with one repair | `phy_cold_train`, 0x501, then 0x520 at each pick wait | 13.15 µs at tt, ss and ff | 734 |
| Wake to the first checked word, codes kept | `phy_wake`, 0x504 | 0.46 µs at tt, ss and ff | 114 |
| Recentre after a 10 ps drift step on one lane | `phy_recentre`, 0x508 | 2.94 µs at tt, 1.94 µs at ss, 4.28 µs at ff, 1.76 µs at ss with wires doubled | 239 at tt |
| Sort of 16 lanes, 1024 words, one word clock dead | `phy_sort`, 0x410, then 0x420 at each pick wait | 11.60 µs at tt, ss and ff | 753 |
| Idle | `phy_idle`, 0x502 | not measured | |

The times come from bench `model` of run CI (see Results), whose harness runs the training code of both dies on the Verilated logic with the lane file that the bench has just written, `clk_apb` at 100 MHz and a 2 ns core clock. Cold training and wake run from the first die's command until the later die's code reads the end in STATUS, and recentre and sort from the command until the code reads the end. Every slice judges and moves its own code, and the pick round goes through the fetch, which makes cold training longer than before the fetch (10.53 µs). The access counts come from run TB, as the Training code guide gives them. They are model figures, and the specification allows 16 µs for cold training and 1 µs for a wake.

**Cold training.** The receiving die asks the far die for PRBS7, steps all lanes through codes 0, 4, ..., 124 and checks 32 words at each. The logic then stops with each lane's pass map in its word 0 and sets pick wait. The training code fetches every lane's map and transition flag, picks the lowest-delay passing run that touches neither range end and whose centre leaves the drift allowance (16 codes) to both ends, stores it into the lane through PICK and FETCH and writes continue. The logic finds the run's edges code by code and centres the lane, aligns every lane to a marker, repairs at most one data lane onto the spare with the other die, and ends with a locked check of the whole 512-bit word. A failed check starts cold training again, up to four attempts. Each pick wait costs 222 accesses, about 4.4 µs at 100 MHz, and the sequencer waits WAIT_TIMEOUT core cycles for the continue. The reset value (2048, 4.1 µs) is too short for that, so the training code writes 4096 (8.2 µs) before every command. If your host bus is slower, raise WAIT_TIMEOUT, but keep it below 8192, because the sequencer's sideband wait is eight times its low 13 bits.

**Idle and wake.** Idle parks the clock receiver, holds the dividers of lanes 0 to 16 in reset and stops this die's clock lane. A wake keeps the codes and the repair map, restarts the clock lane on a word boundary, releases `rx_rstb`, finds each lane's bit and word slip on the marker again and ends with the locked check. If that check fails, one recentre follows by itself.

**Recentre.** Each lane is scanned over the recentre half-window (12 codes) either side of its code on the locked check and moves to the middle of its longest passing run. When the new code would come within the hop margin (6 codes) of a range end, the lane hops by one UI and finds its slips again. The lanes carry the logic's own pattern while a recentre runs.

**Wafer sort.** `phy_sort` loops each lane back onto the transmitter of the same die, presets the counters to 63, trains without repair, sends the sort word (two repeats of `0011111011000001`, runs of 1, 2 and 5 with zero disparity) and freezes the counters at sort-done before anything is parked. A counter is cleared once its lane's checker has seen eight clean words in a row and goes back to 63 whenever its lane delivers no word. A lane passes only at a count of 0. You should log the outcome, the fail reason and the sixteen counters of every die, and bin the die on the `pass` bits. Sort must run on an unbonded die, because with the 2 mm line hung on the transmit pad the loopback eye closes at ss (see Results). One sort run counts SORT_WORDS core words of 32 bits a lane, 32,768 bits at reset and at most 2.1 million bits (131 µs) at 65,535. The watchdog counts TRAIN_TIMEOUT `clk_apb` cycles over the whole sequence (40 µs at reset and 100 MHz, at most 655 µs), so for a longer run you must raise `train_timeout` in the settings until it outlasts the training and the run together. The 6.4e9 bits of the sort row are a model estimate, and a screen of that length on silicon would take about 3,050 runs of the longest length.

## Results

The figures below come from one `.ci/run` in a clean clone at commit 8cecdcb (`signoff run signoff/lane.toml` on 8 cores, 72 minutes in all, 16 minutes of them the five planted faults), named CI, unless another run is named. That run ended in SIGNOFF PASS, and the commits after it change only documents. The runs are:

| Run | Command | Source |
|---|---|---|
| CI | `.ci/run` at 8cecdcb, all benches at tt, ss and ff and the wires-doubled rows at ss | schematic (benches `lane`, `loopback`, `deskew`, `slicer`, `driver_impedance`, `clkrx_settle`, `divider_order`, `word_windows`), model (bench `model`), logic (bench `logic`), routed layout of one slice (bench `flow_slice`) and of the whole logic timed flat (bench `flow`) |
| CI at d206e9d | `.ci/run` at d206e9d, which gave every figure of the CI run at 8cecdcb again at the precision printed here, and the logic flow's rows marked with it | routed layout (benches `flow`, `flow_slice`) |
| CI at 16dea65 | `.ci/run` at 16dea65, which gave every figure of the CI run at d206e9d again at the precision printed here except the deskew figures at ss and the lane's sampling edge, the model's margin and its statistical eye at ss with wires doubled, which are printed from it (`doc/ci_time.md`); its last step, the profile, stopped on a planted fault's deleted copy, which 705368c mends | schematic, model and routed layout, as CI |
| 99ead45 | `.ci/run` at 99ead45, the last run that simulated the bonded loopback case | schematic (bench `loopback`) |
| TB | `tb/build/phy_tb --lanes tests/cases/lanes_tt.txt`, the training code on the Verilated logic with the committed tt lane file | model |

Bench `lane` compares 171 received bits with those sent at each corner (164 at ss with wires doubled), and bench `loopback` 133, so neither proves a low error rate. Figures of bench `model` are estimates of the link model, whose parameters come from block simulations at the same corner in the same run. You can repeat a bench at one corner with `signoff sim signoff/lane.toml BENCH --corner C`, for example `signoff sim signoff/lane.toml loopback --corner ss`. The spec check of CI ended PASS with all 47 of its items.

### Rows of the specification

Figures in parentheses are printed by the bench at a corner that the row does not judge.

| Row | Limit | tt | ss | ff | ss, wires doubled (`_wire2` row) | Source, run | Verdict |
|---|---|---|---|---|---|---|---|
| `lane_eye_height` | at least 220 mV | 463.8 mV | 299.4 mV | 646.7 mV | 264.7 mV (stretch) | schematic, CI | met |
| `lane_eye_width` | at least 0.55 UI | 0.867 UI | 0.712 UI | 0.938 UI | 0.646 UI (stretch) | schematic, CI | met |
| `lane_prbs_tt`, `lane_bits_tt` | 0 errors, at least 127 bits, tt | 0 of 171 | | | | schematic, CI | met |
| `lane_prbs`, `lane_bits` | 0 errors, at least 127 bits | 0 of 171 | 0 of 171 | 0 of 171 | (0 of 164, no row) | schematic, CI | met |
| `lane_energy` | at most 0.6 pJ/bit at tt | 0.198 pJ/bit | (0.169) | (0.242) | (0.178) | schematic, CI | met |
| `model_eye_height_agreement` | at most 20 % | 4.4 % | 6.1 % | 0.0 % | (8.8 %) | schematic against model, CI | met |
| `model_eye_width_agreement` | at most 20 % | 7.7 % | 18.2 % | 4.8 % | (26.4 %) | schematic against model, CI | met |
| `loopback_eye_height` | at least 200 mV | 438.5 mV | 265.7 mV | 586.7 mV | 222.0 mV (stretch) | schematic without `ser8`, CI | met |
| `loopback_eye_width` | at least 0.5 UI | 0.912 UI | 0.783 UI | 0.969 UI | 0.729 UI (stretch) | schematic without `ser8`, CI | met |
| `loopback_prbs`, `loopback_bits` | 0 errors, at least 127 bits | 0 of 133 | 0 of 133 | 0 of 133 | (0 of 133) | schematic without `ser8`, CI | met |
| `deskew_step` | at most 4 ps | 1.44 ps | 2.02 ps | 1.29 ps | 3.45 ps (stretch) | schematic, CI | met |
| `deskew_monotonic` | smallest step at least 0 ps | 0.81 ps | 0.52 ps | 0.85 ps | (1.45 ps) | schematic, CI | met |
| `deskew_range` | at least 75 ps | 157.0 ps | 212.5 ps | 126.9 ps | 235.5 ps (stretch) | schematic, CI | met |
| `slicer_offset` | at most 40 mV | 23.2 mV | 23.3 mV | 23.2 mV | | schematic, CI | met |
| `slicer_seeds` | at least 30 | 30 | 30 | 30 | | schematic, CI | met |
| `channel_loss` | at least 2.0 dB at tt | 2.17 dB | (2.37 dB) | (1.96 dB) | | channel netlist in ngspice, CI | met |
| `channel_pulse` | at most 5 % | 0.72 % | 0.74 % | 0.83 % | | channel netlist in ngspice, CI | met |
| `cold_training` | at most 16 µs | 13.15 µs | 13.15 µs | 13.15 µs | (13.15 µs) | model, CI | met |
| `wake` | at most 1 µs | 0.46 µs | 0.46 µs | 0.46 µs | (0.46 µs) | model, CI | met |
| `timing_margin` (stretch) | at least 0.25 UI | 0.397 UI | 0.280 UI | 0.575 UI | 0.188 UI | model, CI | met, missed with wires doubled |
| `sort_errors` (stretch) | 0 | 0 | 0 | 0 | | model, CI | met |
| `sort_bits` (stretch) | at least 6.4e9 | 6.4e9 | 6.4e9 | 6.4e9 | | model, CI | met |
| `logic_bench`, `logic_checks` | 0 failures, at least 1000 checks | 0 of 6,278 | | | | logic, CI | met |
| `logic_reset` | 0 unknown outputs | 0 | | | | logic (Icarus), CI | met |
| `flow_setup` | at least 0 ns, slow and fast corners, flat | 0.0117 ns (slow corner) | | | | routed layout, CI at d206e9d | met |
| `flow_hold` | at least 0 ns, slow and fast corners, flat | 0.0039 ns (fast corner) | | | | routed layout, CI at d206e9d | met |
| `flow_route` | 0 violations, every level | 0 | | | | routed layout, CI at d206e9d | met |
| `flow_electrical` | 0 slew, capacitance and fanout violations, slow and fast corners, flat | 4 (3 slew at slow, 1 at fast, on the core's two clock inputs) | | | | routed layout, CI at d206e9d | missed, in `signoff/pending` |
| `flow_derate` | at least 5 % | 5 % | | | | routed layout, CI | met |
| `flow_gearbox_clock` | at most 0.5 ns | 0.5 ns | | | | routed layout, CI | met |
| `flow_core_clock` | at most 2.0 ns | 2.0 ns | | | | routed layout, CI | met |

The loopback rows come from bench `loopback`, a driver, switch and receiver bench that feeds `predrv` from a kit inverter rather than from `ser8`. Their figures leave out the serialiser's duty-cycle distortion, which every wafer-sort run has, so they are not the eye of a sort run (see [Floorplan](floorplan.md), Figures with the long nets).

### Own rows

These rows come from the design review of the plan and from the hazards of the clock path.

| Row | Limit | tt | ss | ff | ss, wires doubled (`_wire2` row) | Source, run | Verdict |
|---|---|---|---|---|---|---|---|
| `driver_pullup` (stretch) | 42 to 62 Ω | 49.6 Ω | 59.8 Ω | 41.4 Ω | | schematic, CI | missed at ff |
| `driver_pulldown` (stretch) | 42 to 62 Ω | 49.7 Ω | 58.9 Ω | 41.8 Ω | | schematic, CI | missed at ff |
| `driver_resistor_share` | at least 80 % | 85.6 % | 81.7 % | 87.2 % | | schematic, CI | met |
| `clkrx_settle` | at most 2 ns | 1.375 ns | 1.625 ns | 1.000 ns | | schematic, CI | met |
| `clkrx_duty` | at most 2 ps | 1.23 ps | 1.68 ps | 0.73 ps | | schematic, CI | met |
| `lane_sample_offset` | at most 6.25 ps | 4.55 ps | 2.90 ps | 1.99 ps | 3.32 ps (stretch) | schematic, CI | met |
| `divider_order`, `divider_order_bits` | 0 errors, at least 127 bits | 0 of 192 | 0 of 192 | 0 of 200 | | schematic, CI | met |
| `deskew_code0_delay` | at most 60 ps at tt | 50.7 ps | (67.8 ps) | (39.6 ps) | 75.9 ps, at most 89 ps (stretch) | schematic, CI | met |
| `deskew_swing` | at least 95 % | 102.1 % | 101.3 % | 102.6 % | | schematic, CI | met |
| `clock_duty_error_wire2` (stretch) | at most 2 ps, ss with wires doubled | (0.46 ps) | (1.70 ps) | (0.07 ps) | 0.44 ps | block simulation in bench `model`, CI | met |
| `flow_slice_setup` | at least 0 ns, slow and fast corners | 0.0117 ns | | | | routed layout of one slice, CI at d206e9d | met |
| `flow_slice_hold` | at least 0 ns, slow and fast corners | 0.0136 ns | | | | routed layout of one slice, CI at d206e9d | met |
| `flow_slice_route` | 0 violations | 0 | | | | routed layout of one slice, CI at d206e9d | met |

The swing reads above 100 % because the output overshoots the rails by a few millivolts.

### Rows not met and parts not built

Each of these stands in `signoff/pending`, which CI prints.

| Item | Best figure | Reason |
|---|---|---|
| flow's time (the plan's 30 minutes for bench `flow` in a whole CI run) | 53.4 minutes in the CI run at d206e9d; alone on 4 threads the slice takes 7.7 minutes (8 allowed), the core 12.1 (8) and the top 18.2 (12), after three recorded attempts on each level | the first two detailed-routing passes reroute boxes over the whole outline, and the top's 288,000 µm of wire carries about 7,800 buffers (`doc/notes/flow-first-route-passes.md`, `doc/notes/flow-time-in-ci.md`) |
| `driver_pullup`, `driver_pulldown` at ff (stretch) | 41.4 Ω and 41.8 Ω | just under the 42 Ω of the plan |
| `timing_margin_wire2` (stretch) | 0.188 UI at the trained code 43, 0.234 UI at the model's own code 11 | the doubled pad and trunk wires narrow the statistical eye at 1e-12 to 0.320 UI. The wide nets' capacitance counts every strap as if alone, which overstates it. |
| `divider_order` at ss and 0 °C (crossed corner) | no figure | the bench stops at its first time point, because its deck starts from an operating point without a supply ramp |
| `driver_resistor_share` at ss with passives at 0.85 (crossed corner) | 76.4 % | the series resistor carries less of the impedance while the slow transistors carry more |
| `deskew_step` at ss with passives at 0.85 (crossed corner) | 4.006 ps | a figure of the previous deskew line. The present line has not been run at this crossing. |

### Figures without a row

| Figure | tt | ss | ff | ss, wires doubled | Source, run |
|---|---|---|---|---|---|
| deskew code trained on the model by the training code | 26 | 25 | 59 | 44 | model, CI |
| loopback eye with the 2 mm line on the transmit pad | 97.8 mV, 0.380 UI | closed (−63.0 mV) | 284.9 mV, 0.727 UI | closed (−92.2 mV) | schematic, CI |
| slicer offset sigma over 30 seeds | 9.98 mV | 10.11 mV | 9.99 mV | | schematic, CI |
| slicer input-referred noise | 1.52 mV rms | 1.76 mV rms | 1.50 mV rms | | schematic, CI |

## Energy

Energy per bit is taken from the supply currents of the lane run over its bits after 3.5 ns. A data lane is charged its transmitter, receiver, deskew line and `ckgen` in full, an eighteenth of `txclk`, and a sixteenth of the clock lane's transmitter, `clkrx` and spine. The logic is not included.

| Corner | Energy | Source, run |
|---|---|---|
| tt | 0.198 pJ/bit | schematic, CI |
| ss | 0.169 pJ/bit | schematic, CI |
| ff | 0.242 pJ/bit | schematic, CI |
| ss, wires doubled | 0.178 pJ/bit | schematic, CI |

The limit of 0.6 pJ/bit holds at tt. At ss the charged power of 2.70 mW splits as follows.

| Supply | Power of the whole supply | Share charged | Charged |
|---|---|---|---|
| data transmitter (`vdd_tx`) | 1.790 mW | all | 1.790 mW |
| data receiver (`vdd_rx`) | 0.195 mW | all | 0.195 mW |
| the lane's deskew line and `ckgen` (`vdd_ck`) | 0.267 mW | all | 0.267 mW |
| transmit clocks (`vdd_txclk`) | 3.705 mW | 1/18 | 0.206 mW |
| clock-lane transmitter (`vdd_cktx`) | 2.949 mW | 1/16 | 0.184 mW |
| `clkrx` and spine (`vdd_ckspine`) | 0.932 mW | 1/16 | 0.058 mW |

## Statistical eye and timing margin

The link model builds a pulse-response statistical eye at the receive pad from block simulations at the same corner, with the forwarded clock's jitter correlated to the data's. Its assumptions are:

| Term | Value |
|---|---|
| transmitter jitter, shared by data and forwarded clock | 0.3 ps rms white up to 8 GHz, tones of 1 ps peak at 2 and 4 GHz |
| random jitter of the receive clock path | 0.5 ps rms |
| noise on `vdd_ck` | 2 mV rms, through the clock path's simulated supply sensitivity |
| drift since the last recentre | 10 °C and 10 mV of `vdd_ck`, through the simulated drift of the trained code |
| slicer offset | three times its simulated sigma (10 seeds of the slicer bench) |
| slicer noise | its simulated input-referred noise |
| data | each bit an independent fair coin, neighbours switching on the victim's edges |

The margin is the statistical eye width at 1e-12, less the centring error of the trained code, the clock path's duty-cycle error and the drift since the last recentre. Every term is taken at the code that the training code trained on the model's lane file.

| Figure (model estimate) | tt | ss | ff | ss, wires doubled | Run |
|---|---|---|---|---|---|
| statistical eye at 1e-12 | 402.5 mV, 0.512 UI | 248.0 mV, 0.392 UI | 571.0 mV, 0.664 UI | 219.0 mV, 0.320 UI | CI |
| timing margin at 1e-12 | 0.397 UI | 0.280 UI | 0.575 UI | 0.188 UI | CI |
| clock path duty-cycle error | 0.46 ps | 1.70 ps | 0.07 ps | 0.44 ps | CI |
| loopback statistical eye at 1e-12, unbonded | 376.0 mV, 0.552 UI | 233.5 mV, 0.368 UI | 519.0 mV, 0.544 UI | 191.0 mV, 0.256 UI | CI |

| Timing budget in ps, run CI (model estimate) | tt, code 26 | ss, code 25 | ff, code 59 | ss with wires doubled, code 43 |
|---|---|---|---|---|
| Δτ, clock path delay beyond the data's | 162.3 | 219.5 | 159.4 | 279.9 |
| eye width at 1e-12 without jitter | 47.00 | 36.00 | 56.00 | 31.50 |
| eye width at 1e-12 with jitter | 32.00 | 24.50 | 41.50 | 20.00 |
| centring error | 3.34 | 0.90 | 2.21 | 2.41 |
| duty-cycle error | 0.46 | 1.70 | 0.07 | 0.44 |
| drift since the last recentre | 3.40 | 4.37 | 3.29 | 5.37 |
| timing margin | 24.80 (0.397 UI) | 17.52 (0.280 UI) | 35.93 (0.575 UI) | 11.77 (0.188 UI) |
| untracked transmitter jitter, random, rms | 0.40 | 0.44 | 0.40 | 0.41 |
| untracked tones at 2 and 4 GHz, peak | 1.70, 1.78 | 1.96, 0.75 | 1.68, 1.82 | 1.96, 0.73 |
| `vdd_ck` noise through the clock path, rms | 0.32 | 0.35 | 0.28 | 0.47 |
| random jitter at the sampling instant, rms | 0.71 | 0.76 | 0.70 | 0.80 |
| supply sensitivity of the clock path, ps/mV | 0.158 | 0.176 | 0.138 | 0.238 |
| drift, ps per °C and per mV | 0.143, −0.197 | 0.171, −0.266 | 0.150, −0.179 | 0.211, −0.330 |

The bathtub at ss is drawn in `doc/plots/bathtub_ss.png`. At ss jitter takes 11.5 ps of the eye width at 1e-12, and the drift since the last recentre takes 4.4 ps more. The untracked transmitter jitter, the rail noise through the clock path and the drift all grow with Δτ, which is why the margin falls with wires doubled.

## Error rates

A short simulation proves no low error rate, and ngspice's devices make no noise in a transient, so each count below is given with its bits.

| Run | Bits | Errors | What it bounds |
|---|---|---|---|
| lane, tt, ss, ff (schematic, CI) | 171 at each corner | 0 | a rate under 1.8e-2 at 95 % confidence, nothing lower |
| lane, ss with wires doubled (schematic, CI) | 164 | 0 | a rate under 1.8e-2 at 95 % confidence, nothing lower |
| loopback, tt, ss, ff and ss with wires doubled (schematic, CI) | 133 each | 0 | a rate under 2.3e-2 at 95 % confidence |
| divider order, two start states (schematic, CI) | 200, 192, 200 | 0 | bit order only |
| logic bench (logic, CI) | 5,961 whole-word checks | 0 failures | the logic's function on the model's lane files |
| sort estimate (model, CI) | 6.4e9 a corner | 0 | a Poisson draw with a fixed seed on the model's loopback error rate |

The sort estimate reads the loopback bathtub at the eye centre moved by the centring error, with no crosstalk from neighbouring loopback paths. That rate is under 1e-300 a bit at tt and ff (the model's floor), 7.1e-88 at ss and 5.4e-42 at ss with wires doubled, so the draw is 0 at every corner. Zero errors in 6.4e9 bits would bound a measured rate below 4.7e-10 at 95 % confidence. Here it is an estimate of the model and carries its assumptions.

## Plots

| Plot | What it shows | Run |
|---|---|---|
| `doc/plots/lane_eye_tt.png` | pattern eye at the receive pad at tt, about 180 bits, with the ck and ckb sampling instants | schematic, CI, `make plots` |
| `doc/plots/bathtub_ss.png` | bathtub at the slicer threshold at ss, mission with and without jitter and loopback with jitter | model, CI, `make bathtub` |
| `doc/plots/training_tt.png` | die 1's coarse pass maps, the run that the training code picked and the trained code of each lane, with lane 5 closed and repaired | model, TB, `make training-plot` |
| `doc/plots/sort_tt.png` | die 0's sort counters, 0 on all lanes but lane 5, whose word clock the bench kills | model, TB, `make training-plot` |
| `doc/plots/channel_loss.png` | S21 of the victim line with near-end and far-end crosstalk, 2.17 dB at 8 GHz | channel netlist in ngspice at tt, `python3 model/plot_channel.py` |
| `doc/plots/layout.png` | the routed logic, M2 to M7: the 18 slices along the bottom, the clock lane's slice between lanes 7 and 8, and the core above | routed layout, CI, `make layout-plot` on that run's `6_final.gds` |

## Open items

- The logic's flow takes 63.1 minutes in CI against the plan's 30, and its flat timing counts 187 slew violations against none allowed.
- No layout of the lane is drawn. All its wire is an estimate from the floorplan, and the wires-doubled figures stand in for extraction.
- At ss with wires doubled the model's timing margin falls to 0.188 UI.
- The driver sits 0.6 Ω under its 42 Ω target at ff, and only driver code 4, the reset value of ZCODE, has been simulated.
- The present logic has no port for user data, the lane cells have no input for `tx_en` and `rx_en`, and the sideband has no driver or receiver between the dies.
- The crossed corners miss in three cases listed above.
