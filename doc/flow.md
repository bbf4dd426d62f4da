# Logic flow

The logic is placed and routed on ASAP7 in three levels by the stock OpenROAD flow scripts in `$FLOW_HOME`, unchanged. One `lane_slice` is hardened first, to its abstract views, then `phy_core`, to its own, and the top (`phy_logic`) is then run with the 18 slices and the core as blocks. `flow/run.sh` calls the flow's Makefile three times, into `build/flow` unless `FLOW_WORK` names another folder, and `flow/run.sh slice`, `flow/run.sh core` or `flow/run.sh top` runs one level. The core became a block of its own after the top that held its cells as standard cells routed clean but peaked at 12.8 GB in detailed routing, over the 12 GB a step of the plan (`doc/notes/flow-top-route-memory.md`, `doc/notes/flow-core-block.md`).

| Level | Configuration | Constraints | Pins | Hooks |
|---|---|---|---|---|
| slice | `flow/slice.mk` | `flow/slice.sdc`, `flow/clocks.sdc` | `flow/slice_pins.tcl` | `flow/post_cts.tcl`, `flow/post_grt.tcl` |
| core | `flow/core.mk`, `flow/core_outline.mk` | `flow/core.sdc`, `flow/clocks.sdc` | `flow/core_pins.tcl` | `flow/core_clock.tcl`, `flow/post_cts.tcl`, `flow/post_grt.tcl` |
| top | `flow/config.mk` | `flow/constraint.sdc`, `flow/clocks.sdc` | `flow/pins.tcl` | `flow/macros.tcl`, `flow/top_pre_place.tcl`, `flow/top_post_cts.tcl`, `flow/post_grt.tcl` |

Run the three levels:

```
make flow
```

You need `$FLOW_HOME`, Yosys with `read_slang`, OpenROAD, OpenSTA (`sta`) and the kit's platform files in the flow. The word-interface constraints must be in `flow/word_interface.sdc`, or in a file that `WORD_INTERFACE_SDC` names.

Every level synthesises on the slow corner (`CORNER = WC`) and repairs and times the slow and fast Liberty corners together (`CORNERS = slow fast`). Setup is repaired after the clock tree in at most 150 passes, with a margin of 10 ps in the slice, 20 ps in the core and 40 ps in the top, and hold with a margin of 20 ps in the slice and the core and 40 ps in the top (`doc/notes/flow-top-routed-margins.md`). The slice's hold repair may add buffers up to 35 % of its cells instead of the resizer's 20 %, because its core-side inputs take about 1,400 hold buffers (`doc/notes/flow-slice-core-input-hold.md`). The top's repair leaves out all 144 transmit-word bits, counted from the design's ports, because every lane's word, the clock lane's included, runs from a slice's pin straight to the lane's port with no top cell to repair, and the slice's abstract view gives its clock-to-output arc as 340 ps at the slow corner where the slice's own routed path takes about 272 ps; the slice meets them in its own run and bench `flow` times them flat. The top's repair also leaves out the register port and sideband, which run from the top's ports straight to the core's pins (`doc/notes/flow-top-register-port-hold.md`). Every level's constraints set the same slew limit of 120 ps, and every level repairs slew, capacitance and fanout to 20 % under it (`SLEW_MARGIN`) after placement, again after the clock tree (`flow/post_cts.tcl`) and once more on the global routes (`flow/post_grt.tcl`), which then writes the route guides again. The flow's own repair after global routing, which would also repair setup and hold, is skipped at every level (`doc/notes/flow-electrical-checks.md`). The top's detailed routing runs with the system's jemalloc in place of the C library's allocator, so that the memory of each batch of router workers is handed back when the batch ends (`doc/notes/flow-top-route-memory.md`). Placement is not timing-driven (`doc/notes/flow-timing-driven-placement.md`). The flow's seeds are its defaults, so a run from the same sources gives the same layout.

## Slice

The slice is 49.968 µm wide, the 50 µm lane pitch brought down to a whole number of M3 and M5 tracks so that every slice's pins stay on the top's grid (`doc/notes/flow-slice-pins-off-grid.md`), and 38.88 µm tall (136 rows inside its margin), which holds its cells at about 40 % of its core area now that it holds its lane's training. Its lane ports (`rx_word_clk`, `rx_word`, `dsk_code`, `rx_en`, `tx_word_clk`, `tx_word`, `tx_en`) are on the bottom edge, which faces its lane, and every other port, `clk_core` among them, is on the top edge toward the core. The pins are at least 6 M5 tracks apart, so that the 126 core ports spread over the top edge, and the cells are placed at a density of 0.50. Packed into the right part of the edge, the core ports had drawn the hold buffers of the core inputs into one corner, where the router left half of its violations (`doc/notes/flow-slice-hold-buffers-under-pins.md`). The power grid is the platform's block grid (`BLOCK_grid_strategy.tcl`), with an M4 and M5 ring and M5 stripes. The slice routes on M2 to M5, because its abstract view blocks every layer that it uses and the top's grid reaches the slice from M6 (`doc/notes/flow-slice-abstract-m6.md`). Its global router derates M2 by 0.6 instead of the kit's 0.25 (`flow/fastroute.tcl`), which keeps the long wires on M4 and M2 for the cells' pins: the detailed router's first pass then leaves 1,023 violations instead of 1,248, most of them end-of-line keep-outs on M2 (`doc/notes/flow-first-pass-m2-line-ends.md`).

`generate_abstract` writes `lane_slice.lef`, `lane_slice_slow.lib` and `lane_slice_fast.lib`. The top's run takes them by hand, and not through the flow's `BLOCKS`, whose rule asks for a typical view that a two-corner abstract does not write:

| Top variable | Slice view |
|---|---|
| `ADDITIONAL_LEFS` | `lane_slice.lef` |
| `ADDITIONAL_LIBS` (synthesis, as a black box) | `lane_slice_slow.lib` |
| `ADDITIONAL_GDS` | `6_final.gds` |
| `SLOW_LIB_FILES`, `FAST_LIB_FILES` | the kit's corner files and `lane_slice_slow.lib`, `lane_slice_fast.lib` |
| `PDN_TCL` | `flow/top_pdn.tcl`: the platform's grid for a top with blocks, with one V1 cut every 1.08 µm between the M1 and M2 rails instead of the full array (`doc/notes/flow-top-route-memory.md`) |

## Core

The core is 149.904 µm wide (1041 pairs of M3 and M5 tracks) and 36.72 µm tall (136 rows), so that its pins stay on the top's grid (`flow/core_outline.mk`). It sits in the strip above the slices, 6.48 µm above them, which leaves a band of 8 rows under it between the two blocks' 2 µm row halos, over the slices in the eighth to eleventh places (lanes 7, 17, 8 and 9), and its left edge lies 374.688 µm from the first slice's left edge, the middle of the row less half its width. The core's 6,996 cells after synthesis (1,000.8 µm²) fill about a fifth of its core area; the outline is set by its pins. Like the slice, it routes on M2 to M5 with the platform's block grid, and writes `phy_core.lef`, `phy_core_slow.lib` and `phy_core_fast.lib`.

`flow/core_pins.tcl` puts each slice's ports on the side that faces it: the left edge for lanes 0 to 6, the right edge for lanes 10 to 16 (441 pins on each, on M4, a track apart at the closest), and the bottom edge above their own slices for lanes 7, 17, 8 and 9. The controls shared by every slice, the core clock and resets, and the clock lane's and shared lane ports lie on the bottom edge above the clock lane's slice, and the register port and sideband on the top edge. The core's ports are not buffered (`DONT_BUFFER_PORTS`), because a buffer on its output `clk_core` made the tree builder skip the core clock's net (`doc/notes/flow-core-output-hold.md`).

`flow/core_clock.tcl` places the core clock's root gate `clk_core_root` after the divider when the netlist is first loaded. The gate drives the core's register clock pins and its port `clk_core`, which the top takes to the 18 slices (`doc/notes/flow-core-clock-root.md`). The slice-side port delays count from the core clock's arrival at the core's reset synchroniser once the tree is built, as the register port's do: 1,250 ps of the 2,000 ps period for the slice and the wire (the slice's 1,000 ps and 250 ps of wire), a minimum of 150 ps on the inputs, which each slice holds after its own edge, and 0 ps on the outputs (`doc/notes/flow-core-output-hold.md`). Each output toward the slices, and each static output toward the lane ports, is sized for a load of 65 fF, the top's routed wire from the core's pin to its first buffer or port, because the top's view of the core gives those outputs no transition and its repair cannot see a weak driver (`doc/notes/flow-electrical-checks.md`). The root gate is an AND2x6, because it also drives the top's wire to the clock chains' root buffer. After the clock tree, `flow/post_cts.tcl` moves each input clock's tree root to the row nearest its port, in the core and in the slice, so that the port's measured edge reaches the root over a micron or two of wire.

## Top

`flow/macros.tcl` places slice *i* at lane *i*'s place along the bottom of the core area, at the slice's own pitch of 49.968 µm: lanes 0 to 7, the clock lane's slice (lane 17) in the eighth place, then lanes 8 to 16. It stops unless it finds exactly lanes 0 to 17. It then places the core block above them at the offset its pins assume, and stops unless it finds one core. The strip's rows beside the core, and the band of 8 rows under it, take the top's own cells: the buffers of the long wires between the blocks and of the clock trees, and the tie cells of the clock lane's slice. The top's constraints set a slew limit of 120 ps, so that its repair buffers the long wires between the blocks, whose views carry no limit of their own (`doc/notes/flow-top-block-wires.md`). The ports are not buffered at the top (`DONT_BUFFER_PORTS`), so each slice drives its lane's pins right under it. Before each legaliser of the top, `flow/onto_rows.tcl` moves every cell that the resizer or the tree builder put off the rows, as in the strip between the slices and the core, to the nearest row (`doc/notes/flow-top-buffers-off-rows.md`). The move is put in front of the flow's `detailed_placement` itself, in the hooks before detailed placement, before the clock tree and before global routing, so it runs before the legaliser of detailed placement, the one that the clock-tree step runs right after it builds the tree (before any hook of that step), the one after the repair that follows the tree, and the one after the repair on the global routes (`doc/notes/flow-top-tree-legaliser-off-rows.md`). `flow/pins.tcl` puts each lane's ports on the bottom edge under its own slice, the shared lane ports (`tx_rstb`, `rx_rstb`, `rx_clk_en`, `lb_en`, `zcode`) and the core's tap `tx_word_clk[18]` beside the clock lane's under its slice, and the register port and sideband on the top edge above the core. The core area keeps 2.592 µm free of slices at each end, so that the ground ring runs its full height past the slices' row halo and joins the strip's ground rails to the grid over the slices (`doc/notes/flow-top-power-grid-vss.md`). The die is 909.504 µm by 86.94 µm. The top's power grid is the kit's grid for a top with blocks, with one V1 cut every 1.08 µm along its M1 and M2 rails and its own M5 stripes every 8.64 µm, a quarter of the kit's, because the detailed router loads every cut of the stacks from the rails to the stripes into each box it routes (`flow/top_pdn.tcl`, `doc/notes/flow-top-route-memory.md`, `doc/notes/flow-first-route-passes.md`).

After the clock tree, `flow/top_post_cts.tcl` puts every block pin at the end of each clock port's tree back on the port's own net (each slice's `tx_word_clk` and `rx_word_clk`, and the core's `tx_word_clk`, `clock_rx_word_clk` and `clk_apb`), and removes the buffers and dummy loads that then drive nothing (`doc/notes/flow-clock-lane-word-clock-tree.md`). The clock lane's slice has its `rx_word_clk` tied low by the logic, away from any port, and is left as it is. The run stops with an error if any clock port then drives anything but block pins, or if a cell of the tree builder is left once `clk_core` has its chains. It then removes the tree builder's buffers on `clk_core`, puts one BUFx12f in the band under the core's `clk_core` pin, and from it gives each slice a BUFx6f of its own in the strip above its pin, chained from the core outward to each end of the row, because the tree builder had driven nine slices from each of two leaves over 450 µm of wire (`doc/notes/flow-top-core-clock-clusters.md`). Each chain buffer's net has a name of its own, apart from the buffer's (`doc/notes/flow-core-clock-chain-parasitics.md`).

## Clocks

Every time in the constraints is in ps and every capacitance in fF, the units of the kit's Liberty. The periods, the core clock's division, the hold allowances on the slices' core side, the byte toggle's bound and the slew limit are written once, in `flow/clocks.sdc`, which `flow/slice.sdc`, `flow/core.sdc` and `flow/constraint.sdc` source. The flow copies a level's constraints into its results, so the file is found beside the file that `PHY_SDC` names.

| Figure | Value |
|---|---|
| word period (`word_period`) | 500 ps |
| core clock division (`core_division`) | 4 |
| core period (`core_period`) | 2000 ps |
| register clock period (`apb_period`) | 10000 ps |
| hold allowance on the slices' core-side outputs (`hold_allowance`) | 150 ps |
| hold allowance on the slices' core-side inputs (`input_hold_allowance`) | 60 ps |
| byte toggle bound (`toggle_bound`) | 400 ps |
| slew limit (`slew_limit`) | 120 ps |

| Clock | Source | Period | Reason |
|---|---|---|---|
| `tx_word_clk` | ports `tx_word_clk[0]` to `[18]`, one clock (`tx_word_clk` in the slice and the core) | 500 ps | ck2 of `txclk`, 2 GHz, from each lane's own tap of its wire and the core's tap beside the clock lane's |
| `rx_word_clk_0` to `rx_word_clk_17` | port `rx_word_clk[i]` (`rx_word_clk` in the slice) | 500 ps | each lane's own `rxdiv`, 2 GHz; `rx_word_clk[17]` comes from an `rxdiv` on the clock lane's spine whose `rx_rstb` is tied high, not the logic's `rx_rstb`, so it runs whenever the forwarded clock does, and reaches only the core's clock-present detector |
| `clk_core` | pin `clk_core_root/Y` in the core, generated from `tx_word_clk[18]` divided by `core_division` (the core block's pin `clk_core` in the top's own run, a port in the slice) | 2000 ps | 32 bits a lane at 500 MHz |
| `clk_apb` | port (top only) | 10000 ps | the SoC's peripheral clock |
| `tx_word_edge` | virtual (slice only) | 500 ps | `tx_word_clk` at the lane's port, the logic's edge, where the word interface's windows count from |

Every clock has 20 ps of setup and 10 ps of hold uncertainty, and cell and net delays carry a derate of 5 %, early and late.

Each slice takes `clk_core` from the top's tree and `tx_word_clk` straight from its lane's port, so the slice's constraints assume two windows of arrival. `flow/top_post_cts.tcl` prints, after the top's clock tree, every slice whose arrivals fall outside either, and bench `flow` times the real arrivals on the assembled logic.

| Window | Slice constraint | Bounds |
|---|---|---|
| `clk_core` after `tx_word_clk` at the slice's pins | source latency of `clk_core` at the window's middle, and the window's half width as extra uncertainty on the paths between the two clocks | 0 to 1800 ps |
| `tx_word_clk` at the slice's pin after its port | source latency of `tx_word_edge`, early and late | 0 to 20 ps |

A single early and late source latency on `clk_core` would also split the core's own launch and capture at the slice's core ports (`doc/notes/flow-slice-core-window-hold.md`). Each slice loads its core word on the `tx_word_clk` edge after its own `clk_core` toggle, launched with the word, has passed a two-flop synchroniser, so its byte phase follows its own `clk_core` and the word has at least two word periods from its launch whatever the core clock's latency. The transmit words' paths into the byte registers are therefore bounded from their launch (`doc/notes/flow-core-clock-latency.md`), and the `clk_core` window only has to stay under one core period. The `tx_word_clk` window covers the few µm of unbuffered wire from the lane's port to the slice's pin. An earlier plan carried one `tx_word_clk` port across the strip through a tree, which reached the slices 290 to 662 ps late, more spread over the corners than `ser8`'s window allows (`doc/notes/flow-transmit-clock-tree.md`).

## Exceptions

| Paths | Exception | Reason |
|---|---|---|
| between each `rx_word_clk_i` and {`tx_word_clk`, `clk_core`, `clk_apb`}, and between `clk_apb` and {`tx_word_clk`, `clk_core`} | `set_max_delay` of the faster clock's period with `-ignore_clock_latency`, and a false hold path | every crossing is a Gray pointer, a toggle or a reset into a two-flop synchroniser, or a word qualified by one; no logic joins two receive lanes' word clocks |
| `clk_core` to `tx_word_clk` | `set_max_delay` of two word periods with `-ignore_clock_latency`, and a false hold path | the byte registers load a core word after its own toggle has crossed a synchroniser, at least two word periods after the word's launch, and the word holds two more |
| each slice's byte toggle (`word_toggle`) to its synchroniser (`transmit.sync_toggle.meta`) | `set_max_delay` of 400 ps with `-ignore_clock_latency`, in the slice and in the flat timing | the false hold above holds only while the toggle is this short, see below |
| from each transmit reset synchroniser to `tx_word` | false | the gate on the gearbox's reset holds the bytes at zero, and the release changes no byte (`doc/notes/flow-transmit-byte-register.md`) |
| `clk_core` to the register block's returned word, echo and valid bit (`data_held`, `echo_held`, `fetch_valid`) | `set_max_delay` of one core period with `-ignore_clock_latency`, and a false hold path | the core loads the word and its echo a core clock before it flips the fetch's done toggle, which then passes a two-flop synchroniser on `clk_apb`; the word changes with every fetch, so the bound is not a false path |
| to `dsk_code`, `zcode`, `tx_en`, `rx_en`, `rx_clk_en`, `lb_en` | false | static controls, changed only while a lane is not checked |
| from `rst_n`, `core_rst_n`, `tx_rst_n`, to `tx_rstb`, `rx_rstb` | false | asynchronous assertion, released through a synchroniser |
| to the reset pins of every `reset_sync` stage | false | the synchroniser's input is released asynchronously by design |
| hold from `sb_rx` | false | asynchronous, lands on a two-flop synchroniser |

OpenSTA takes no `-datapath_only` on `set_max_delay`; `-ignore_clock_latency` bounds the same data path from the launching register's clock pin.

The byte toggle's bound comes from the transmit gearbox. The toggle and the core word leave `clk_core` on the same edge. The toggle can reach the synchroniser just after a `tx_word_clk` edge, and the gearbox loads the word on the third edge after that, so the load comes up to the toggle's delay plus three word periods (1,500 ps) after the launch. The next word leaves one core period (2,000 ps) after the launch. The load therefore stays clear of the next word only while the toggle's delay, the synchroniser's setup, the byte register's hold and the hold uncertainty together stay under one word period. The bound of 400 ps keeps 100 ps for those and for the skew between the two registers' `clk_core` pins (the routed slice has about 30 ps of setup and under 20 ps of hold there). The next word's own delay to the byte registers only adds to the margin. The routed toggle path takes about 121 ps at the slow corner. The top's own run sees the slices only through their views, which hold no such path, so only the slice's run and the flat timing bound it.

## Ports

Inputs are driven by a `BUFx2` and outputs carry 2 fF, except the word ports, whose transitions and loads come from `flow/word_interface.sdc`. OpenSTA drops an input transition on a port that also has a driving cell, so `rx_word` and `rx_word_clk` (the core's `clock_rx_word_clk` included) get no driving cell and take their measured edge of 115 ps. `tx_word_clk` has no measured edge in the file and keeps the `BUFx2` (`doc/notes/flow-word-port-edges.md`). The slew limit of 120 ps holds at every pin of every level. `flow/word_interface.py` writes that file from the `word_windows` bench (`doc/word_interface.md`) for every lane of `phy_logic`. The top sources it as it is. The slice applies lane 0's lines to its own ports, with `tx_word` timed against `tx_word_edge`, and refuses the file when another lane differs from lane 0. The clock lane's lines need only be among lane 0's, because its slice takes no receive word.

| Ports | Clock | Input or output delay, max and min |
|---|---|---|
| `psel`, `penable`, `pwrite`, `paddr`, `pwdata`, `prdata`, `pready`, `pslverr` | `clk_apb` | 4000 and 0 ps |
| `sb_rx`, `sb_tx` | `clk_apb` | 5000 and 0 ps |
| `rx_word`, `tx_word` | `rx_word_clk_i`, `tx_word_clk` (`tx_word_edge` in the slice) | from `flow/word_interface.sdc` |
| the slice's core ports | `clk_core` | 1000 ps each side of the wire, half the core period; minimum −60 ps on inputs, which the slice takes up to 60 ps before its edge, and −150 ps on outputs, which the slice holds 150 ps after its edge, both against the skew of the top's core clock chains |
| static controls and resets | `clk_apb` at the top, `clk_core` in the slice | 0 ps, false paths |

## Results

### Three levels, the core as a block

These figures come from bench `flow` in the clean-clone CI run at commit d206e9d (`signoff run signoff/lane.toml`, 4 threads), routed layout timed flat. It ran the slice and the core side by side on 2 threads each, then the top on 4, and timed the assembled logic flat at the slow and fast corners with the 5 % derate.

| Figure | Slice | Core | Top |
|---|---|---|---|
| ASAP7 cells after the flow's synthesis (budget) | 4,616 (5,000) | 6,996 (8,000) | 19 of its own, beside 18 slices and the core |
| cell area after synthesis | 676.3 µm² | 1,000.8 µm² | 1.3 µm² |
| flip-flops after synthesis (with set and reset) | 858 (423) | 1,220 (803) | 0 |
| outline | 49.968 × 38.88 µm | 149.904 × 36.72 µm | 909.504 × 86.94 µm |
| violations after each detailed-routing pass | 1,088, 132, 56, 1, 1, 0 | 2,264, 268, 164, 3, 2, 2, 0 | 782, 64, 21, 0 |
| minutes of the first two passes | 3.8, 3.6 | 7.2, 6.8 | 8.5, 9.6 |
| wall time in the CI run | 18.5 min on 2 threads | 28.7 min on 2 threads, beside the slice | 23.5 min on 4 threads |
| wall time alone (`doc/notes/flow-first-route-passes.md`) | 7.7 min on 4 threads | 12.1 min on 4 threads | 18.2 min on 4 threads |
| peak memory of a step | 3.22 GB | 4.60 GB | 5.59 GB |
| static IR drop, VDD and VSS (target 14 mV) | 1.48 and 1.78 mV | | 2.75 and 1.85 mV (the top's own cells) |

The three levels took 52.2 minutes in the CI run and the bench 53.4, against the 30 minutes that the plan budgets for the flow in a whole CI run. The targets alone are met by the slice and missed by the core and the top, after three recorded attempts on each level (`doc/notes/flow-first-route-passes.md`), and the miss stands as item `flow-time` in `signoff/pending`. The first two passes of each level take about as long as each other, because the second reroutes every box that holds a violation and the first leaves violations over the whole outline. The slice's and the core's times alone were measured before their last changes (the clock roots beside their ports, the core's root gate and static-output loads), which left their first passes' violation counts within 7 % of those runs.

| Flat timing of the assembled logic, CI run at d206e9d | Slow corner | Fast corner |
|---|---|---|
| worst setup slack | +11.7 ps | |
| worst hold slack | | +3.9 ps (`clk_apb`) |
| slew, capacitance and fanout violations | 3, 0, 0 | 1, 0, 0 |
| word ports at their measured 115 ps edge | 154 | 154 |
| longest byte toggle path (bound 400 ps) | 119.2 ps | 54.3 ps |
| `clk_core` after `tx_word_clk` at the slices | 437.2 to 912.9 ps | 218.9 to 475.0 ps |
| derate, gearbox clocks, core clock | 5 %, 0.5 ns, 2.0 ns | 5 %, 0.5 ns, 2.0 ns |

The 4 electrical violations are all on the core's two clock inputs from the lane ports under the clock lane's slice (`core/clkbuf_0_tx_word_clk/A`, `core/clkbuf_0_clock_rx_word_clk/A` at both corners, and the port `tx_word_clk[18]`, 126.7 to 133.3 ps at the slow corner). They stand open under row `flow_electrical` in `signoff/pending` (`doc/notes/flow-electrical-checks.md`). Bench `flow_slice` in the same run met its rows.

`doc/plots/layout.png` is drawn from the routed top of the CI run at d206e9d (`flow/plot_layout.py` on its `6_final.gds`, as `make layout-plot` does). It shows the 18 slices along the bottom, the clock lane's slice in the eighth place, the core above the middle of the row with the band of rows under it, and the buffered wires between them along the strip, with M2 to M7 shown.

![Routed logic](plots/layout.png)

### Two levels, the core in the top

The earlier run of bench `flow` (`signoff sim signoff/lane.toml flow --corner tt`, 4 threads) at commit d8794ae held the core's cells in the top. Both levels routed with 0 violations in 52 minutes, and the top's detailed router peaked at 12.8 GB. The flow's final report stopped on unconnected ground rails, since mended (`doc/notes/flow-top-power-grid-vss.md`). Timed flat by hand, setup missed by 20.7 ps on a core path of the sequencer, since staged (`doc/notes/logic-align-search-stages.md`), and by 15.5 ps on the clock lane's word, and hold by 0.9 ps at the fast corner (`doc/notes/flow-top-routed-misses-18-slices.md`). The next run stopped in the top's global placement (`doc/notes/flow-top-global-place-diverged.md`).

Bench `flow_slice` on a copy with the planted fault `flow_slice_period_ns` printed a setup slack of −1.650 ns and a hold slack of −0.173 ns in the CI run at 8cecdcb, so row `flow_slice_hold` failed and the fault was caught (9.5 minutes, `doc/ci_time.md`).

## Benches

Bench `flow` (`benches/flow.py`) runs the three levels from source into its own run folder, then times the assembled logic flat in OpenSTA (`flow/flat_timing.tcl`), one corner a session, because the blocks' abstract views hold no path between two of their clock ports. The session reads the top's, the core's and the slice's `6_final.v`, links `phy_logic`, reads `flow/constraint.sdc` with the trees built, the top's `6_final.spef`, the core's `6_final.spef` at its instance, and the slice's with `read_spef -path` at each of the 18 instances, whose count it takes from the design's `tx_word_clk` ports less the core's tap.

| Figure | Source |
|---|---|
| `setup_slack_ns`, `hold_slack_ns` | worst of every path group, slow and fast corners, flat |
| `route_violations` | last violation count of detailed routing, slice, core and top added |
| `electrical_violations` | pins over their maximum slew, capacitance or fanout, slow and fast corners added, flat, against the kit's limits and the constraints' 120 ps slew limit on every pin |
| `derate_pct` | smallest of the early and late derates on cell and net delays, as written back by the timer |
| `gearbox_period_ns` | longest period of `tx_word_clk` and every `rx_word_clk_i` |
| `core_period_ns` | period of `clk_core` |

The flat report also holds sections that the bench reads and checks at each corner, and it stops with an error on any of them that is missing or holds a line it does not parse:

| Section | Check |
|---|---|
| `word ports` | every port that `flow/word_interface.sdc` gives an input transition takes exactly that transition, rising and falling |
| `electrical`, `electrical violators`, `electrical counts` | the worst pin of each check, the violators, and the timer's own counts of slew and capacitance violators, which must equal the pins listed |
| `toggle paths` | each of the 18 slices' byte toggle paths against its own maximum delay; the longest path and the least slack are printed |
| `core divider` | the registers of the core's clock divider found behind `clk_core_root` in the core's routed netlist; a counter of *n* bits divides by 2ⁿ, which must equal the ratio of `clk_core`'s period to `tx_word_clk`'s in the constraints |
| `clock lane receive registers` | the clock lane's slice and the count of its register clock pins behind its `rx_word_clk` pin |

It also prints, for each level, its ASAP7 cells after the flow's synthesis against its budget (the slice's against 5,000, the core's against 8,000, an overrun printed as such, and the top's own beside its 18 slices and one core, which it checks), its cell area, flip-flops (those with set and reset among them) and tie cells from `synth_stat.txt`, its wall time, threads and the peak memory of its largest step, each detailed-routing pass with the violations left after it and its minutes (from `5_2_route.log`), and the arrival of `clk_core` after `tx_word_clk` at the slices at each corner. A route log in which a pass has no violation count or time stops the bench.

The bench prints the worst static IR drop of the slice and of the top, on VDD and on VSS, from the flow's own analysis in its final report (`analyze_power_grid`, which runs because the ASAP7 platform sets `PWR_NETS_VOLTAGES` to VDD at the corner's voltage, 0.63 V at the slow corner, and `GND_NETS_VOLTAGES` to VSS at 0 V). The design target is 14 mV on each rail, 2 % of the 0.7 V supply. The slow corner's library already assumes a supply 10 % under nominal, and the static drop is held to a fifth of that, so that the dynamic drop of the 2 GHz gearboxes and the regulator's own tolerance keep the rest. The top's figure counts the top's own cells alone, because the blocks' abstract views carry no power. Synthesis keeps one tie cell of each kind for a level, and the floorplan step then gives every tied pin its own, so the tie-cell count after synthesis is one or two; the flip-flops with set and reset show how many set pins the floorplan will tie. Bench `flow_slice` runs the slice alone and times it with `flow/slice_timing.tcl` in OpenROAD at each corner, against its own constraints, and prints `setup_slack_ns`, `hold_slack_ns` and `route_violations` (rows `flow_slice_setup`, `flow_slice_hold`, `flow_slice_route`). A report section that is missing, a line that does not parse, a missing `synth_stat.txt` or step log, or a port or clock that `check_setup` reports without a delay stops either bench with an error. The only names taken out of `check_setup`'s list are register clock pins under the clock lane's slice (`lanes[17].slice`) that the timer holds at a constant 0 or 1, which the report lists in a section of their own, and only when their count equals that slice's receive registers: the clock lane's slice has its receive word clock tied low by the logic, so its receive registers never capture and no clock can reach them. A tied clock pin anywhere else stays on the list and stops the bench (`doc/notes/flow-clock-lane-receive-clock-tied.md`). The parsers are tested in `tests/test_flow.py`.

The planted fault `flow_slice_period_ns` (`tests/faults/`) writes the word period in ns in `flow/clocks.sdc`, and bench `flow_slice` then misses row `flow_slice_hold` as well as `flow_slice_setup`. On a patched copy of this design (`signoff sim signoff/lane.toml flow_slice --corner tt`, 4 threads), it printed a setup slack of −1.856 ns and a hold slack of −0.167 ns.

The flow's `make lvs` is not run, because it fails as installed. `make layout-plot` draws the routed top into `doc/plots/layout.png` with the klayout module (`flow/plot_layout.py`), M2 to M7 only.
