# Slew, capacitance and fanout never checked

Every level sets `SKIP_REPORT_METRICS`, which also skips the flow's only slew, capacitance and fanout report, and the flat timing had no check of its own, so the top's 120 ps slew limit was never checked after routing. The flat timing now reports the three checks at both corners, against the kit's limits and the constraints' slew limit, and bench `flow` counts the violators (row `flow_electrical`).

Timed flat with the new checks (sessions of `flow/flat_timing.tcl` with bench `flow`'s parsers), the routed results of the commit before this change held 36,068 violations over the two corners: 30,720 slew and 14 capacitance violations at the slow corner, 5,317 and 17 at the fast one. The top's slew limit is a design limit, which the flat timing applies to every pin of the assembled logic. At the slow corner 28,060 of the slew violations were inside the slices (about 1,559 a slice, high-fanout controls among them; 3 pins a slice at 320.03 ps, past the kit's 320 ps tables), 2,460 inside the core (31 pins of the routed core over 320 ps, up to 360 ps) and 214 on the top's own wires, where the wire buffers of the controls from the core's bottom edge took up to 1,037.8 ps (`wire5855`, on `fifo_reset`: 56 fF of routed wire on one core output). The slices and the core set no limit of their own, and the top's repair after placement left none on its own estimate.

Fix, in the flow's repair settings and the constraints:
- One slew limit of 120 ps in `flow/clocks.sdc` for every level, so that the slices and the core repair to the limit that the flat timing applies to them.
- Slew repaired to 20 % under the limit (`SLEW_MARGIN = 20`) after placement, again after the clock tree, and on the global routes (`flow/post_grt.tcl`), which the flow's own repair after global routing would have done along with a second setup and hold repair.

In the next run of the three levels by hand (`flow/run.sh`, the slice and the core side by side on 2 threads each, then the top on 4, into a run folder of their own), the slice's repair after placement inserted 946 buffers and the core's 1,954. Both blocks routed with no violation and none of their own against the limit. Timed flat, 721 violations were left over the two corners (431 slew and 8 capacitance at the slow corner, 273 and 9 at the fast one). At the slow corner 174 were on the top's wire buffers, 163 on the core's output drivers and 102 on the slices' input hold buffers, up to 1,029 ps, all on nets from the core to the slices. The top's view of the core gives its outputs no transition at all (0 ps on `core/count_freeze` in the top's own routed timing), so the top's repair cannot see that a core output's own driver, sized in the core's run for the 2 fF that the core's constraints put on its ports, drives 50 to 65 fF of the top's wire to the first buffer. The pins on the core's bottom edge face the strip under the core, which has no row, so their first buffers sit beside the core, about 80 µm away, and the repair on the global routes brought 340 buffers back onto the rows by up to 92 µm. The top's own routed view still held 84 slew violations.

Second attempt: the core's constraints give each output toward the slices a load of 65 fF, the top's wire to its first buffer, so that the core's own repair sizes its drivers for it (`flow/core.sdc`). A capacitance limit in the top's own run is not set. In the clean-clone CI run at fd5a5c0, bench `flow` counted 187 violations, all of slew (107 at the slow corner, 80 at the fast one), and none of capacitance or fanout. The figure stands in `signoff/pending` until the row is met.

Third attempt. A run of bench `flow`'s three levels and its flat timing at the commit before this change (`benches/flow.py` into a run folder of its own, 4 threads, nothing else of weight beside the slice and the core) counted 195 violations, all of slew (112 at the slow corner, 83 at the fast one). Read by place at the slow corner:
- About 50 were the top's wire buffers on wires that run under the core. The core sat 2.16 µm above the slices, inside both blocks' 2 µm row halos, so the 150 µm under it had no row. The repair on the global routes put its buffers there and the legaliser moved them to the rows beside the core, up to 98.7 µm away: `wire8219`, left of the core, was driven from `wire8220`, right of it, 155 µm of unbuffered wire, with 462.9 ps of slew at its input.
- The core's clock root (`clk_core_root`, an AND2x2) drove the 150 µm of the top's wire to the two chains' first buffers beside the core: 337 ps at the root and up to 421 ps at the chains' heads.
- Five core outputs toward the lane ports (`lb_en`, `rx_clk_en`, `zcode[0]` to `zcode[2]`) and `tx_rstb` were driven by an INVx1 or INVx2 sized for the core's 2 fF port load, over the clock lane's slice with no row for a buffer: up to 249 ps at the port.
- Each slice's `clkbuf_0_rx_word_clk/A` took 121.1 ps: the port's measured 115 ps edge over 27.7 µm of wire to the tree root at the middle of the sinks.
- The rest were the clock lane's slice's input hold buffers and core pins on the same wires.

Fix:
- The core stands 6.48 µm above the slices (`flow/core_outline.mk`), which leaves a band of 8 rows under it between the two halos, and the top is 86.94 µm tall.
- One BUFx12f under the core's `clk_core` pin drives both chains (`flow/top_post_cts.tcl`), and the core's root gate is an AND2x6 (`flow/core_clock.tcl`).
- The core's static outputs toward the lane ports take the same 65 fF load as its outputs toward the slices (`flow/core.sdc`).
- After the clock tree, each input clock's root buffer goes to the row nearest its port (`flow/post_cts.tcl`).

In the next run of the three levels (the same way, with the top's M5 stripes every 8.64 µm, `doc/notes/flow-first-route-passes.md`), the legaliser's longest move after placement fell from 102.3 to 41.0 µm, the repair on the global routes found 28 slew violations and left 3 (157 and 76 before), and the flat timing counted 4 violations (3 at the slow corner, 1 at the fast one), with setup +11.7 ps and hold +3.9 ps. All 4 are on the core's two clock inputs from the lane ports under the clock lane's slice: `core/clkbuf_0_tx_word_clk/A` 133.3 ps, `core/clkbuf_0_clock_rx_word_clk/A` 128.9 and 129.9 ps, and the port `tx_word_clk[18]` itself, 126.7 ps. Those wires run 47 µm from the die's bottom edge over the slice, where no buffer can stand, and the band added 4.32 µm to them. The port `tx_word_clk[18]` has no measured edge, so the constraints drive it with a BUFx2 (`flow/constraint.sdc`). `clock_rx_word_clk` has its measured 115 ps edge. The next step is a measured edge for the core's taps, or a channel with rows for them beside the clock lane's slice. The row stays open in `signoff/pending` with 4 after three recorded attempts.

