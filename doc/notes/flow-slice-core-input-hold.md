# Far slices took core words inside their hold window

Timed flat with the core clock chains read in full (`doc/notes/flow-core-clock-chain-parasitics.md`), the assembled logic missed hold by 8.5 ps at the fast corner, from the core's `check_lane[73]` to lane 14's `check_lane_in[2]`. The top chains `clk_core` from the core outward, a buffer a slice, so lane 14's slice, six places from the core, took its clock 303 ps after the core's registers, while the word took 290 ps from the core's register through the top's wire and buffers to the slice's flip-flop. The slice's core-side inputs had a minimum input delay of 0 ps, so the slice's own repair assumed that no core word reaches it before its own edge, and the core's outputs carry no hold allowance, because with one the core's hold repair stopped at its buffer limit (`doc/notes/flow-core-output-hold.md`). The top's repair sees the blocks through their abstract views, and a top run with a hold repair on its global routes found no violation there.

Fix: each slice takes a core-side input that changes up to 60 ps before its own edge (`input_hold_allowance` in `flow/clocks.sdc`, a minimum input delay of −60 ps in `flow/slice.sdc`), so the slice's hold repair pads its core-side ports once, and every one of the 18 instances carries the padding.

The first run with the allowance stopped in the slice's clock-tree step: the hold repair had inserted 1,270 buffers and reached the resizer's limit of 20 % of the cells (RSZ-0060), because the same inputs already take about 1,040 buffers for the slice's own clock tree. The slice's hook now lets the hold repair add up to 35 % (`HOLD_BUFFER_PERCENT` in `flow/slice.mk`). Run alone to its clock tree (`make cts` of the slice on 8 threads), the repair then inserted 1,429 buffers on the 152 endpoints and left no endpoint under its margin.
