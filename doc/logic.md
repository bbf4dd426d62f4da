# Logic

The logic (`rtl/`, synthesisable SystemVerilog) runs each lane at 32 bits a core cycle. The core clock is `tx_word_clk` (2 GHz) divided by four in `phy_core`, so it only runs while the transmit clock does. Registers, the watchdog on every sequence, the reset synchronisers and the sideband run on `clk_apb`, which does not depend on ck8. Every received lane has its own word clock from its `rxdiv`, and its words cross into the core clock through a FIFO with Gray pointers. The training sequencer runs in the core clock domain and keeps its own time-out on every wait.

Sixteen data lanes (0 to 15), the spare (16) and the clock lane (17) leave each die. The clock lane sends 0xAA in every byte while it runs and has no codes or counter. On the receive side its word clock (`rx_word_clk[17]`) only feeds the clock-present detector. That clock comes from an `rxdiv` on the clock lane's spine whose `rx_rstb` is tied high, so it runs whenever the forwarded clock does. It must not share the logic's `rx_rstb`, which the sequencer releases only after the detector has seen this clock: a divider held by it gives no `rx_word_clk[17]`, and cold training, wake and sort end in fail reason 3 (no forwarded clock) at the wait time-out. No netlist of the project holds this divider: `clock_lane` ends at `clkspine`, so the integrator adds it.

The logic is built the way the lanes are laid out. `phy_logic` holds one `lane_slice` for each physical lane 0 to 17, all alike, and one `phy_core`, and has no logic of its own. Each lane's training state (its code, pass map, pick, recentre and marker phase) lives in its own slice, and the core keeps only what is common to all lanes, so the core does not grow with the lane count.

## Modules

| Module | Function |
|---|---|
| `phy_logic` | top: 18 `lane_slice` (slice 17 carries the clock lane) and one `phy_core` |
| `lane_slice` | everything of one physical lane: its transmit bytes, generator, receive gearbox, FIFO, checker and error counter, its `lane_train`, the registers of its controls and status toward the core, and one readback word that the core selects by number |
| `lane_train` | training state of one lane: its deskew code, its sweep step and pass map, the pick of its own run and the fine edges, a pick stored by the training code, its recentre (window scan, extension of a cut run, centre, hop of one UI) and the cycle of its own marker |
| `phy_core` | resets, the core clock divider, the clock detectors, the transmit side of the repair, the receive repair map as lane numbers, the lane fail bits, the fetch of a lane's word, and the registers toward the slices |
| `phy_regs` | registers, commands, status, the sequence watchdog and the request side of the fetch on `clk_apb` |
| `train_seq` | the common part of cold training, idle, wake, recentre and sort: which step and when, a time-out on every wait, the commands that step every slice at once, and the repair decision from each lane's pass and fail bits |
| `sideband` | data-strobe serial link to the other die, messages with acknowledgement, time-out and retry |
| `tx_gearbox` | 32:8 of one lane, loaded on the word edge that it finds from its own core clock |
| `rx_gearbox` | bit slip 0 to 7 and word slip 0 to 3, which number each byte's place in its word, and the marker search that sets them: a compare of the window with the marker's sync field at every bit offset, with the word slip taken from the count that the marker's first byte carried through the slip |
| `async_fifo` | eight words, filled a byte at a time at the gearbox's byte place, read into a register of the core clock, Gray pointers |
| `prbs_gen` | pattern of one physical lane for the logical lane it carries: PRBS7 for the sweep, markers with PRBS7 or PRBS31, sort words, and 0xAA in every byte when it carries lane 17 |
| `prbs_check` | checker of one physical lane for the logical lane it is told to expect: self-synchronised PRBS7 for the sweep, locked PRBS7 or PRBS31, sort |
| `err_count` | 6-bit saturating bit-error counter of one physical lane |
| `reset_sync`, `bit_sync` | reset synchroniser, two-flop synchroniser |
| `phy_pkg` | constants, marker format, lane seeds, 32-bit PRBS step, the lane carried under a repair map |

Repair is carried as lane numbers, and no word crosses between slices. Under a repair map each physical lane below the failed one carries its own logical lane, the failed lane carries the spare's number (16), which no checker judges, and each lane above it carries the logical lane one below its own. The core sends every slice's generator the lane it carries under the transmit map, and every slice's checker the lane it carries under the receive map. A checker loads the seed of that lane at a marker and compares the marker's lane field, so a lane that carries a neighbour's pattern fails the locked check. The pass maps, transitions, codes, picks and counters belong to the physical lanes and are fetched by physical lane number, and the sweep runs without a repair. The training code maps a logical lane to the physical lane that carries it.

## Slices and core

Every signal between a slice and the core is registered at both ends on `clk_core`, so a wire across the strip of slices has a whole core period. A control set by the sequencer in one core cycle acts in the slice two cycles later, and the slice's status reaches the sequencer two cycles after the lane shows it, so a round trip takes four core cycles. Every wait of the sequencer that depends on an answer from the lanes counts these cycles. The static controls (lane enables, `rx_release`) are registered in the same way, and they and the codes that `lane_train` drives are false paths in timing.

The loops that must close within a cycle or two stay inside the slice:

- Once told to read, the slice reads its FIFO whenever the FIFO holds a word, so the read starts on the slice's own not-empty.
- The slice notes the cycle of its own marker. The core finds the latest marker over the lanes from their phases and sends that phase to every slice, and each slice holds its reads by the difference to its own phase.
- The checker takes the marker instant from its own FIFO output and loads the seed of its expected lane there. The core sends the word index and marker index that the lanes present (counted two ahead for the register path) and the repair map's version, and the checker fails a word where the marker comes at any other index, so a lane one word off fails.
- `lane_train` sets its own code at each step, judges its own checker's flags and keeps its own runs, edges and recentre window. The sequencer steps every slice at once with a command of an operation and an argument (17 bits), and reads back a few status bits a lane: failed, still extending, hop, lost, marker seen and marker phase.

A command reaches `lane_train` two core cycles after the sequencer sets it and acts a cycle later, one cycle after a control such as the checker's clear, so every settle after a code change counts that cycle too. A judge reads the checker's flags inside the slice, one cycle younger than at the core, so the sequencer sends it three cycles before it would have read them itself, and the judged words are exactly the dwell's. The first step of a recentre's extension follows a jump to the far end of the run, which may come from a failing code whose words were a bit off, so it settles for a marker period more, until the locked checker has found its place again.

The clock lane's slice is the same block. The core gives it lane number 17 on `tx_lane` and drives its `lane_off` from the sequencer's clock lane enable, so its generator sends 0xAA words and its `tx_en` follows that enable. Its receive word clock and byte are tied low in `phy_logic`, and its code, checker and counter are unused.

| Slice port | Direction | Width | Clock | Meaning |
|---|---|---|---|---|
| `tx_word_clk`, `rx_word_clk`, `clk_core` | in | 1 each | | clocks |
| `core_rst_n`, `tx_rst_n` | in | 1 each | asynchronous | resets from the core, synchronised again inside the slice |
| `tx_word`, `tx_en` | out | 8, 1 | `tx_word_clk`, static | transmit byte and enable (low only on the clock lane's slice while it is stopped) |
| `rx_word` | in | 8 | `rx_word_clk` | received byte |
| `dsk_code`, `rx_en` | out | 7, 1 | static | deskew code from `lane_train`, receiver enable |
| `lane_off` | in | 1 | `clk_core`, static | receiver off on a failed lane, and the clock lane's stop on slice 17 |
| `train_op`, `train_argument`, `pick_store` | in | 4, 17, 1 | `clk_core` | command to `lane_train`, and the store of the training code's pick into this slice |
| `fetch_word` | in | 2 | `clk_core` | number of the readback word |
| `tx_lane`, `tx_pattern`, `tx_index`, `tx_marker`, `tx_version` | in | 5, 2, 4, 4, 3 | `clk_core` | generator: lane carried (17 for the clock lane), pattern, word index, marker index, map version |
| `rx_release`, `search`, `fifo_reset`, `read` | in | 1 each | `clk_core` | receive reset release, marker search, FIFO restart, read |
| `check_lane`, `check_mode`, `check_prbs31`, `check_clear` | in | 5, 2, 1, 1 | `clk_core` | checker: lane expected, mode, PRBS31, clear of its flags |
| `check_index`, `check_marker`, `check_version` | in | 4, 4, 3 | `clk_core` | word index, marker index and map version expected at the FIFO output |
| `count_clear`, `count_preset`, `count_sort`, `count_run`, `count_freeze` | in | 1 each | `clk_core` | error counter controls |
| `found`, `marker`, `marker_field` | out | 1, 1, 7 | `clk_core` | marker found by the gearbox, marker at the FIFO output with its index and version |
| `errors_seen` | out | 1 | `clk_core` | checker's error flag, for the locked check |
| `train_failed`, `train_active`, `train_hop`, `train_lost` | out | 1 each | `clk_core` | lane failed by its pick, extension still running, hop, no passing code in the recentre |
| `marker_seen`, `marker_phase` | out | 1, 4 | `clk_core` | marker seen in the alignment window and the cycle it came |
| `readback` | out | 32 | `clk_core` | the word that `fetch_word` selects (table in Registers) |

In steady reading a FIFO holds at most 4 of its 8 words as its write side counts them, because each word waits out the synchroniser of each pointer. Every word of an alignment hold adds one, and the sequencer holds a lane by at most 3 words and otherwise fails the alignment, so a FIFO holds at most 7 words and never drops one. The logic bench measures this on every lane of every case (Logic bench). The write side of a FIFO leaves reset only after its read side, so that no words left from a restart wait in it.

## Size

The stock flow's synthesis (`make synth` with the slang front end, the slow-corner Liberty and `ABC_CLOCK_PERIOD_IN_PS = 500`, Yosys 0.69) maps each level on its own, and its `synth_stat.txt` gives the figures below. The slice's figures come from `flow/slice.mk`'s synthesis, and the core's from the top's (`flow/config.mk`), which takes the 18 slices as black boxes from the slice's slow view, so its cells are the core's. Both were run on the logic of commit c1ee35f.

| Level | ASAP7 cells | Area | Flip-flops | Tie cells | Budget |
|---|---|---|---|---|---|
| `lane_slice` | 4,562 | 668.5 µm² | 857, of which 435 without a reset | 1 | 5,000 cells, 50 µm wide |
| `phy_core` | 7,007 | 976.6 µm² | 1,128, of which 325 without a reset | 2 | 8,000 cells |
| 18 slices and the core | 89,123 | 13,009.0 µm² | 16,554 | | |

A slice holds its lane's training (`lane_train`), which took it from 3,270 cells to 4,562, and the core lost every lane's sweep, pick and recentre registers and the serial passes over them, which took it from 21,496 cells and 3,558 flip-flops to 7,007 and 1,128. A flip-flop with a reset is the kit's set-and-reset flip-flop (DFFASRHQNx1), and one without is DFFHQx4.

## Ports

| Port | Direction | Width | Clock | Meaning |
|---|---|---|---|---|
| `clk_apb`, `rst_n` | in | 1 | | register clock, power-on reset (asserted low, asynchronous) |
| `psel penable pwrite paddr pwdata` | in | 1 1 1 8 32 | `clk_apb` | APB access |
| `prdata pready pslverr` | out | 32 1 1 | `clk_apb` | `pready` is always high, `pslverr` always low |
| `tx_word_clk` | in | 19 | | ck2 from taps of `txclk`'s wire: bits 0 to 17 each lane's own, bit 17 the clock lane's, and bit 18 the core's own tap beside the clock lane's |
| `tx_word` | out | 18 × 8 | `tx_word_clk` | next byte of each lane, bit 0 first |
| `tx_en`, `tx_rstb`, `zcode` | out | 18, 1, 3 | static | transmitter enables (bit 17 stops the clock lane), `txclk` reset, driver segments |
| `rx_word_clk` | in | 18 | | word clock of each lane's `rxdiv`, bit 17 from the clock lane's, whose reset is tied high |
| `rx_word` | in | 17 × 8 | `rx_word_clk` | received byte, captured on the rising edge |
| `dsk_code` | out | 17 × 7 | static | deskew code, changed only while the lane is not checked |
| `rx_en`, `rx_rstb`, `rx_clk_en`, `lb_en` | out | 17, 1, 1, 1 | static | receiver enables (off on failed lanes), reset of the dividers of lanes 0 to 16 (not the clock lane's), clock receiver enable, loopback |
| `sb_tx`, `sb_rx` | out, in | 2, 2 | `clk_apb` | sideband data (bit 0) and strobe (bit 1) |

## Resets

`rst_n` is synchronised to `clk_apb`. Sixteen register clocks later `tx_rstb` is released, and the transmit clock starts. The gearbox reset (`tx_rst_n`) is released four word clocks after that, and the core reset (`core_rst_n`) three core clocks later, so the core never leaves reset on the first edges of a clock that is just starting. Each slice synchronises both resets again on its own clocks, so neither reset has to reach the slices within one clock period. Each receive lane's gearbox leaves reset on its own word clock once `rx_rstb` is released, and its FIFO's write side after the FIFO's read side.

A register has an asynchronous reset only where its state needs one, because the kit's one resettable flip-flop has set and reset pins and takes a tie cell. The pass maps, picks, run and edge registers, the recentre's working registers, the training flags and phases, the command arguments, the readback words and the fetched word are written before they are read and have none. Every register that drives a port of `phy_logic` or reaches `prdata` keeps its reset (the codes, the slices' registered controls, the fetch's echo and held word) or is gated by the synchronised reset (the transmit bytes), because the reset test holds the core clock off through reset.

## Clocks for timing

| Clock | Source | Period | Drives |
|---|---|---|---|
| `tx_word_clk[n]` | port, one a lane and one for the core, one clock | 0.5 ns | slice n's `tx_gearbox`; bit 18 the core clock divider |
| `clk_core` | `phy_core`, bit 1 of its divider | 2 ns | sequencer, slice registers, `lane_train`, generators, checkers, counters, FIFO read sides |
| `rx_word_clk[n]` | port, one a lane | 0.5 ns | lane n's `rx_gearbox` and FIFO write side, the clock-present divider on lane 17 |
| `clk_apb` | port | 10 ns in the bench | registers, sideband, watchdog, clock detectors |

`clk_core` is a generated clock of the core's own tap of `tx_word_clk` divided by four; each tap drives one block's pin, so the core's load does not delay the clock lane's slice (`doc/notes/flow-clock-lane-word-clock-tree.md`). A core word is launched on the core edge together with a toggle. After its reset each slice's transmit gearbox takes that toggle through a two-flop synchroniser on `tx_word_clk`, loads the word on the edge after the toggle has crossed, and from then on counts four word clocks a word. The word is thus loaded at least two word clocks after any core edge at that slice, whatever the latency of the core clock's tree there, and is held for four. The gearbox sends the first byte at the load and keeps the other three. Every other crossing goes through `bit_sync`, a reset synchroniser or a FIFO's Gray pointers (each word is read from its slot into a register of the core clock, and the slot goes back to the write side on that edge), so `clk_apb`, the core clock and each `rx_word_clk` are asynchronous to each other. Five buses cross without their own synchroniser, because they do not change while they are read: the settings from the registers into the sequencer, the sequence results (sampled one toggle after they settle), the sideband message being sent and the last message received (held until the next toggle), the fetch request and PICK (held from the fetch toggle until the next FETCH write, and taken by the core two cycles after the toggle), and the fetched word with its echo (written by the core before the answer toggle and held until the next request). The fetched word changes with every fetch, so its crossing into `clk_apb` is bounded by a maximum delay in the flow's constraints rather than declared false.

## Registers

Every access completes in its access phase, whether or not the core clock runs. The repair map and the other sequence results are captured when a sequence ends. Every CTRL write stores bits 8 to 10, so you should write continue together with the bits that the sequence started with.

A lane's own words are fetched, never waited for. You write the lane and word number to FETCH, poll FETCH until bit 31 (valid) is set with the echo equal to your request, and read FETCH_DATA. The request crosses into the core clock through a toggle, the core sends the word number to every slice and takes the selected slice's readback word, and the word returns with the request echoed through a second toggle, about five register clocks after the write. FETCH_DATA reads all ones until the fetch is valid, so a counter never reads a false 0, and a die whose core clock is dead answers every access but never sets valid. To store a pick, you write it to PICK and then write FETCH with bit 16 set and the lane's number. The store completes as a fetch of word 2 of that lane, which you compare with the pick written. A lane number above 16 or a word number above 3 completes with the word 0. You should read counters while no sequence is counting, for example after sort-done.

| Address | Name | Access | Contents | Reset |
|---|---|---|---|---|
| 0x00 | CTRL | W, R | bits 0 to 4 start train, idle, wake, recentre and sort (write 1), bit 5 continues a sequence that waits for picks (write 1), bit 8 enables repair, bit 9 adds the PRBS31 check, bit 10 hands the run choice to the training code | 0x100 |
| 0x04 | STATUS | R | see below | |
| 0x08 | LANE_FAIL | R | bits 16:0, lanes failed in the last sequence | 0 |
| 0x0C | TRAIN_TIMEOUT | R/W | watchdog of every sequence, in `clk_apb` cycles | 4000 |
| 0x10 | WAIT_TIMEOUT | R/W | time-out of each wait of the sequencer, in core cycles | 2048 |
| 0x14 | SIDEBAND | R/W | bits 15:0 acknowledgement time-out in `clk_apb` cycles, bits 19:16 retries | 200, 15 |
| 0x18 | DRIFT | R/W | bits 6:0 drift allowance, bits 14:8 hop margin, bits 22:16 recentre half-window, all in codes | 16, 6, 12 |
| 0x1C | SORT_WORDS | R/W | core words counted in a sort run | 1024 |
| 0x74 | ID | R | 0x50480117 | |
| 0x78 | ZCODE | R/W | bits 2:0, driver segments (code 4 gives 50 Ω at tt, the code of every figure of the datasheet) | 4 |
| 0x80 | FETCH | W, R | write: bits 4:0 physical lane (0 to 16), bits 10:8 word number, bit 16 store PICK into the lane; read: bit 31 valid, bits 16, 10:8 and 4:0 echo the request that has completed. A write clears valid, and valid is set only when the echo equals the last write | 0 |
| 0x84 | FETCH_DATA | R | the fetched word while FETCH is valid, all ones otherwise | all ones |
| 0x88 | PICK | R/W | pick for the next store: bits 4:0 first and bits 12:8 last coarse step of the chosen run, bits 20:16 first step of the next run after it, bit 21 next run found, bit 31 lane failed | 0 |

| Word | Contents of physical lane n |
|---|---|
| 0 | pass map of the last coarse sweep, bit k set when code 4k passed |
| 1 | bits 6:0 deskew code now driven, bit 8 checker saw transitions in the last coarse sweep, bit 9 the lane's own pick found no usable run |
| 2 | pick that the lane holds, in the PICK format |
| 3 | bits 5:0 error counter, bit 8 sort checker locked |

| STATUS bits | Meaning |
|---|---|
| 0 | busy: a sequence runs |
| 1 | passed: the last sequence ended well |
| 2 | failed: the last sequence ended in a fail status |
| 7:4 | fail reason (below) |
| 8 | core clock running |
| 9 | clock lane present |
| 10 | sort-done |
| 11 | a lane is repaired |
| 16:12 | repair map: the failed data lane, 16 for none |
| 19:17 | repair map version |
| 23:20 | cold training attempts of the last sequence |
| 24 | pick wait: the sequence waits for the training code's picks |

| Reason | Meaning |
|---|---|
| 1 | the watchdog ran out with the core clock running |
| 2 | the watchdog ran out without a core clock (no ck8) |
| 3 | no forwarded clock within the wait time-out |
| 4 | the sideband got no acknowledgement after its retries |
| 5 | more than one data lane failed, or the spare failed as well |
| 6 | the locked check failed, after every attempt |
| 7 | a lane's marker was not found or could not be aligned |
| 8 | the named marker of a repair never came |
| 9 | a lane lost its eye while recentring |
| 10 | no continue came within the wait time-out while the sequence waited for picks |

## Words on the lanes

A marker is sent every 16 core words. Its 32 bits are, from bit 0: sixteen ones and four zeros (a run that PRBS7 and the sort word never contain), the logical lane number (5 bits), the repair map's version (3 bits) and the marker index (4 bits, counting markers). After each marker a lane restarts its sequence from its own seed, so each logical lane sends its own PRBS and a checker can load the same state at the marker. During the sweep the lanes send free-running PRBS7 with no markers, each from its own seed.

## Sequences

You start a sequence by writing its bit to CTRL, and poll STATUS until busy clears. Each die must be told to train. The two dies need not start together, because every message is retried until the other die answers.

**Cold training.** The receiving die asks the far die, over the sideband, for the sweep pattern. It then steps every lane through codes 0, 4, ..., 124, and at each code waits 8 words and checks 32 words with the self-synchronised PRBS7 checker. A code passes with no error and at least one transition in the first byte of a word or across a word boundary. Every slice judges its own lane at the end of each dwell and keeps its own runs. The lowest passing run that touches neither code 0 nor code 124 and whose centre leaves the drift allowance to both ends is kept, and its edges are found code by code over the three codes beyond each end. The lane's code is the middle of those edges. A lane that passes every code, never sees a transition or has no such run has failed. The die then asks for the marked pattern, finds each lane's bit and word slip on a marker that repeats at the same offset one marker period later (PRBS31 data can hold the sync field once), restarts the FIFOs and holds back the read pointer of every lane whose marker comes early, so that all lanes present the marker in one core cycle. If one data lane failed and the spare did not, the die sends the repair map with a marker index three markers ahead. The far die acknowledges and switches its transmit lanes at that marker, whose version field then reads 1. The receiving die switches at the first marker with that index and version after the acknowledgement. Training ends with the locked check. From a marker on, each lane's checker loads the seed's state of the logical lane that the lane carries, and 34 words of all 16 logical lanes (and the spare, when it is not in use) are compared whole. A failed locked check, alignment or commit starts cold training again, up to four attempts. With CTRL bit 9 set, a passed check on PRBS7 is followed by a request for PRBS31 and a second locked check on it.

**Picks by the training code.** With CTRL bit 10 set when a sequence starts, every coarse sweep of that sequence (cold training, each retry and sort) stops after its last step, with each lane's pass map in its word 0 and its transition flag in its word 1, and sets pick wait. The training code then fetches them, stores each lane's run, next run and fail bit into the lane through PICK and FETCH, and writes continue, which clears pick wait. Each slice then keeps the pick stored into it and the sequencer takes each lane's fail bit from it, and goes on exactly as after its own choice, with the fine edges, alignment, repair and locked check. A lane that is given no pick keeps its own. Continue is ignored unless pick wait is set. If no continue comes within WAIT_TIMEOUT core cycles, the sequence ends in a fail status (reason 10).

**Idle and wake.** Idle parks the clock receiver, holds the dividers of lanes 0 to 16 in reset and stops this die's clock lane. Wake keeps the codes and the repair map, restarts the clock lane on a word boundary, waits for the clock lane to be present, releases `rx_rstb`, finds the slips on the marker again, restarts the FIFOs, aligns the markers and ends with the locked check. If that check fails, one recentre follows. A lane whose marker is not found within the wait time-out ends the wake in a fail status (reason 7) instead of being given up, because the repair map must stay as both dies have it, and you should then train again.

**Recentre.** Every lane is scanned over the recentre half-window either side of its code on the locked check. A passing run that the window cuts is followed code by code until it fails or reaches a range end, and the lane moves to the middle of its longest run. The first step after the jump to the far end of a cut run settles for a marker period more than the others, because the code it jumps from may have sampled a bit off, and the locked checker finds its place again only at the next marker. When the new code would lie within the hop margin of either range end, or the run reaches code 0 or 127, the lane hops by one UI (its code distance between two eyes, measured during the coarse sweep), the slips are found again on the marker and the lane is scanned once more.

**Sort.** The die loops back its own lanes, presets every counter to 63 and trains on its own transmitter as in cold training but with no repair. It then sends the sort word with markers. A counter is cleared once its lane's sort checker has seen eight clean words in a row, adds every bit error after that, and goes back to 63 whenever its lane delivers no word. After SORT_WORDS words the counters freeze, sort-done is set, and only then are loopback, the clock receiver and the dividers parked.

| Figure | Value | Run |
|---|---|---|
| Cold training by the training code on both dies, one repair, from the first command until the later die's code reads the pass | 13.15 µs | `tb/build/phy_tb --lanes tests/cases/lanes_tt.txt` |
| Wake by the training code with codes kept, from the first command until the later die's code reads the pass | 0.46 µs | same run |
| Cold training on the sequencer's own picks, from the first command until both dies pass | 7.70 µs | case `S1_cold_tt` |
| Wake on the sequencer's own picks | 0.52 µs | case `R2_R3_S3_wake`, first wake |

These times come from the Verilated logic with `clk_apb` at 100 MHz and a 2 ns core clock, on the link model's lane files, and are model figures. The sequence lengths do not depend on the lane file, so the three corners give the same cold training and wake times. Serving the pick wait through the fetch, three fetches and a PICK write for each of the 17 lanes, adds about 5 µs to cold training. The specification allows 16 µs for cold training and 1 µs for a wake. The training code and its timing are described in the training code guide (`doc/firmware.md`).

## Sideband

Each message is 20 bits, sent most significant bit first at two `clk_apb` cycles a bit on data and strobe, with at least eight idle cycles between messages. A receiver drops a partial message after four quiet cycles and any message with bad parity.

| Bits | Field |
|---|---|
| 19:17 | type: 1 pattern request, 2 repair map, 3 acknowledgement |
| 16:14 | type being acknowledged (acknowledgement only) |
| 13:1 | payload, which is the pattern (bits 2:1), or the map (13:9), marker index (8:5) and version (4:2), and which an acknowledgement repeats |
| 0 | even parity |

A repeated message does no harm, because a repeated map names the same marker and version and a repeated pattern request sets the same pattern. Only a sweep request clears the far die's map.

## Logic bench

The bench (`tb/`) runs two `phy_logic` instances, die 0 and die 1, with separate resets released 0.4 µs apart and training commands 0.3 µs apart. It reads a lane file (described in Lane file) and fails on a missing or garbled one. Each die's transmitted bits reach the other die's lane after a latency of 40 UI plus the lane's skew and tap delay, shifted by the whole UIs that the lane's sampling phase at its current code (and drift) lies past the eye centre. Bits are flipped at the file's mission (or, in loopback, loopback) error rate for that phase, from a fixed seed. Every receive word clock starts at a random divider phase at each reset and wake, and the forwarded clock counts as present 2 ns after it reaches an enabled receiver. The word clock of lanes 0 to 16 runs only while `rx_rstb` is high, and lane 17's whenever the forwarded clock is present, as from the clock lane's divider with its reset tied high. The sideband wires are decoded and passed on as soon as six bits of a message are known, so that a case can drop, delay or repeat whole messages.

The bench reads the link model's lane files `tests/cases/lanes_tt.txt`, `lanes_ss.txt` and `lanes_ff.txt` (`make lanefiles`). Where one of them is missing it falls back to `tests/cases/synthetic_lanes_*.txt`, which `tests/cases/gen_lanes.py` generates (Gaussian-edged eyes repeating every UI, 1.3, 1.6 and 1.0 ps a code at tt, ss and ff).

| Case | Finding | What it does | What it checks |
|---|---|---|---|
| `S1_cold_tt`, `_ss`, `_ff` | S1 | cold training at each corner's file, lane 5 closed towards die 1 and lane 12 towards die 0 | both pass with one repair each, every code near the middle of its eye (error rate under 1e-5) in the lowest usable eye, whole words, every lane's code fetched, fetches past lane 16 or word 3 read 0, at most 16 µs |
| `S1_staggered` | S1 | die 0 starts training 2 µs before die 1 leaves reset | both pass with their repairs, codes and whole words as above |
| `V3_drop_repair`, `V3_drop_ack` | V3 | the first repair map, or its acknowledgement, is lost | a pass with the repair and whole words, or a fail status |
| `V3_delay_repair` | V3 | the first repair map arrives 4 µs late, after a retry | as above, and whole words again 6 µs later |
| `V3_repeat_pattern`, `V3_repeat_repair` | V3 | the first pattern request arrives three times, or the repair map twice | as above |
| `V3_fifo_word` | V3 | lane 9 moves by one word when die 1 starts its locked check | the check fails, training starts again and passes |
| `two_bad_lanes` | | lanes 3 and 9 closed | fail status (reason 5) within the watchdog time-out |
| `closed_lane` | | lane 0 closed at every code | the lane fails and is repaired, every lane's code fetched |
| `R6_stuck_lane` | R6 | lane 7 stuck at 0 | the lane fails and is repaired, every lane's code fetched |
| `R7_no_ck8` | R7 | die 1 has no transmit clock | APB accesses complete, the core-clock bit is clear, a fetch on die 1 never becomes valid and FETCH_DATA reads all ones, die 1 fails (reason 2) within its time-out, die 0 fails (reason 3) |
| `R5_eye_ends_tt`, `_ff` | R5 | lane 2's eye centred on code 2, lane 13's on code 125 | both skip the cut eyes and train in the lowest usable one |
| `R2_R3_S3_wake` | R2, R3, S3 | five idle and wake cycles with new divider phases, then cold training from idle | pass within 1 µs, whole words on both dies |
| `S4_V2_drift` | S4, V2 | lane 4 drifted in 10 ps steps each way with a recentre after each, then by 70 % of its margin across a wake, then on in 3 ps steps | codes follow the eye, one-UI hops at both ends, the wake passes within 1 µs, the later recentres hop, whole words |
| `S2_V4_sort_dead_lane` | S2, V4 | sort run of die 0 alone with lane 5's word clock dead | sort-done, fetched counters 0 except 63 on lane 5 and every sort checker locked but lane 5's, unchanged 3 µs after parking |
| `mission_prbs31` | | training with the PRBS31 check, then a wake and a recentre | whole words on PRBS31 |
| `firmware_pick_hold` | | die 1 trains with CTRL bit 10 and WAIT_TIMEOUT at 8000, and the bench fetches the maps and stores the picks over APB: the first lane with two usable runs gets its second, lane 11 is marked failed | every fetched pass map equals the coarse codes the bench saw, every lane saw transitions, FETCH echoes each lane, each lane's own pick and own-fail bit are the rule's on its map, PICK reads back and each lane holds the pick stored, pick wait clears on continue, the moved lane's code lies in its picked run, lane 11 is repaired, codes near their eye centres, whole words |
| `firmware_pick_retry` | | die 1 trains with CTRL bit 10, WAIT_TIMEOUT at 8000 and lane 5 closed, the bench picks every lane's lowest usable run, and lane 9 moves by one word at the first locked check | a second pick wait after the failed check, only lane 5 failed by the rule in both rounds, a pass on the second attempt with lane 5 repaired, codes in the lowest usable eye, whole words |
| `firmware_pick_timeout` | | die 1 trains with CTRL bit 10, lane 7's word clock dead, and is never continued | the fetched words show lane 7 without transitions or passes, a pass map fetched past lane 16 reads 0, reason 10 within 0.25 µs of the wait time-out, every APB access completes, a late continue changes nothing, training again without bit 10 repairs lane 7 |
| `code_cold_tt`, `_ss`, `_ff`, `code_two_bad_lanes`, `code_no_ck8`, `code_no_answer`, `code_wake_recentre`, `code_sort_dead_lane` | | the training code on each die's own APB bus, both dies at once (training code guide, Running it in the bench) | a pass with the repair and picks it reports, or a fail status or time-out from the code within its poll limit; on the die without a core clock, a counter fetch by the code ends in a time-out with every access complete and the die still in its fail status |

Every FETCH_DATA read that the training code or the bench makes is checked against the state of the lane that its FETCH selected: the pass map, transition flag and own-fail bit in that slice's `lane_train`, its deskew code at the port, the pick it holds, and its error counter and sort lock. A read while FETCH is not valid must return all ones, and an access without `pready` counts as a failure. The cases that train (cold training, repair, sort, wake and recentre) and the no-ck8 cases check these reads and print each die's count.

A whole-word check takes the 16 logical lanes of one core cycle from the FIFO outputs of the slices that carry them under the receive map, and compares them with the bench's own model of the far die's markers and PRBS, counting one check a cycle. The bench also counts, at every step, the fill of every FIFO as its write side sees it, and the alignment hold loaded since that FIFO's last restart. It fails if any FIFO fills up, and prints `fifo_highest_fill`, `fifo_base_fill` (the fill less the hold) and `alignment_hold_largest`. The bench prints each case as it runs and ends with `checks = N` and `failures = N`. The two cases that serve the pick wait from the bench set WAIT_TIMEOUT to 8000 core cycles, because the bench's own round, which also reads back PICK and the echo of every fetch, takes about 8 µs against the 4.1 µs of the reset value.

| Figure | Value | Run |
|---|---|---|
| failures, checks | 0 of 6,258 | `signoff sim signoff/lane.toml logic --corner tt` at commit c1ee35f |
| highest FIFO fill, fill less the hold, largest hold | 5, 4 and 1 of 8 words | same run |
| unknown outputs of the reset test | 0 | same run |

The reset test (`tb/reset_test.sv`, Icarus) asserts `rst_n` at power-up with the word clock withheld, releases it, reads STATUS, FETCH, FETCH_DATA and PICK without a core clock, then starts the word clock. It counts every output bit that is X or Z at any of those points, prints `reset_unknown_outputs`, and exits non-zero on any. It reports 0.

## Running it

You build and run everything from the project's root:

```
make -C tb                                   # Verilator bench and Icarus reset test
tb/build/phy_tb --cases tests/cases          # every case
tb/build/phy_tb --cases tests/cases --only R7_no_ck8
tb/build/phy_tb --cases tests/cases --seed-shift 1000   # every case from other seeds
tb/build/phy_tb --lanes tests/cases/lanes_tt.txt
vvp -n tb/build/reset_test.vvp
make logic                                   # the signoff bench
make training-plot                           # doc/plots/training_tt.png and sort_tt.png
make -C tb trace                             # bench with VCD output of die 1
tb/build/trace/phy_tb --lanes tests/cases/synthetic_lanes_tt.txt --vcd wake.vcd --vcd-from 9.3 --vcd-to 9.8
```

The training mode runs the training code (`fw/`) of both dies side by side: cold training with lane 5 closed towards die 1, so that one repair is made, a wake, a recentre after a drift step, and the sort of die 0 alone. It prints `cold_training_us`, `wake_us`, `recentre_us`, `sort_us`, one `trained_code LANE CODE` line for each of die 1's lanes 0 to 16 and `sort_count` and `sort_pass` lines for die 0's data lanes, and exits non-zero on any failed check. `--sweep FILE` also writes every code that die 1 visited with its pass or fail, and the maps, picks and trained codes of die 1's training code. Set `PHY_TB_TRACE=1` to print every sequencer state and sideband message.

`doc/plots/training_tt.png` shows the coarse pass maps that die 1's training code read on the model's tt lane file, the run it picked for every lane, the trained codes, and in grey the codes where the file's error rate is under 1e-12. Lane 5 is closed by the bench and shows as repaired. `doc/plots/sort_tt.png` shows die 0's sort counters from the same run.
