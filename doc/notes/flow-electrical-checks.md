# Slew, capacitance and fanout never checked

Every level sets `SKIP_REPORT_METRICS`, which also skips the flow's only slew, capacitance and fanout report, and the flat timing had no check of its own, so the top's 120 ps slew limit was never checked after routing. The flat timing now reports the three checks at both corners, against the kit's limits and the constraints' slew limit, and bench `flow` counts the violators (row `flow_electrical`).

Timed flat with the new checks (sessions of `flow/flat_timing.tcl` with bench `flow`'s parsers), the routed results of the commit before this change held 36,068 violations over the two corners: 30,720 slew and 14 capacitance violations at the slow corner, 5,317 and 17 at the fast one. The top's slew limit is a design limit, which the flat timing applies to every pin of the assembled logic. At the slow corner 28,060 of the slew violations were inside the slices (about 1,559 a slice, high-fanout controls among them; 3 pins a slice at 320.03 ps, past the kit's 320 ps tables), 2,460 inside the core (31 pins of the routed core over 320 ps, up to 360 ps) and 214 on the top's own wires, where the wire buffers of the controls from the core's bottom edge took up to 1,037.8 ps (`wire5855`, on `fifo_reset`: 56 fF of routed wire on one core output). The slices and the core set no limit of their own, and the top's repair after placement left none on its own estimate.

Fix, in the flow's repair settings and the constraints:
- One slew limit of 120 ps in `flow/clocks.sdc` for every level, so that the slices and the core repair to the limit that the flat timing applies to them.
- Slew repaired to 20 % under the limit (`SLEW_MARGIN = 20`) after placement, again after the clock tree, and on the global routes (`flow/post_grt.tcl`), which the flow's own repair after global routing would have done along with a second setup and hold repair.

In the next run of the three levels by hand (`flow/run.sh`, the slice and the core side by side on 2 threads each, then the top on 4, into a run folder of their own), the slice's repair after placement inserted 946 buffers and the core's 1,954. Both blocks routed with no violation and none of their own against the limit. Timed flat, 721 violations were left over the two corners (431 slew and 8 capacitance at the slow corner, 273 and 9 at the fast one). At the slow corner 174 were on the top's wire buffers, 163 on the core's output drivers and 102 on the slices' input hold buffers, up to 1,029 ps, all on nets from the core to the slices. The top's view of the core gives its outputs no transition at all (0 ps on `core/count_freeze` in the top's own routed timing), so the top's repair cannot see that a core output's own driver, sized in the core's run for the 2 fF that the core's constraints put on its ports, drives 50 to 65 fF of the top's wire to the first buffer. The pins on the core's bottom edge face the strip under the core, which has no row, so their first buffers sit beside the core, about 80 µm away, and the repair on the global routes brought 340 buffers back onto the rows by up to 92 µm. The top's own routed view still held 84 slew violations.

Second attempt: the core's constraints give each output toward the slices a load of 65 fF, the top's wire to its first buffer, so that the core's own repair sizes its drivers for it (`flow/core.sdc`). A capacitance limit in the top's own run is not set. In the clean-clone CI run at 5f8f30a, bench `flow` counted 187 violations, all of slew (107 at the slow corner, 80 at the fast one), and none of capacitance or fanout. The figure stands in `signoff/pending` until the row is met.
