# Routed top with 18 slices: one core path and one slice-to-core hold

The routed top of commit d8794ae, timed flat with the 18 routed slices at both corners (the bench's own timing step and parsers, run by hand on that run's results after the run stopped in its final report), met every group but two.

| Check | Corner | Slack | Start | End |
|---|---|---|---|---|
| setup, `clk_core` | slow | −20.7 ps | `core.sequencer.lane_fail[12]` | `core.sequencer.too_far` |
| setup, `tx_word_clk` | slow | −15.5 ps | `lanes[17].slice/transmit.tx_byte[7]` | `tx_word[143]` |
| hold, `clk_core` | fast | −0.9 ps | `lanes[9].slice/train.hop` | `core.hop_status[9]` |

The core path runs through 36 cells, four of them buffers that the repair put on wide nets (`load_slew1020` to `load_slew1022`, `wire1022`, `wire1045`), with 1,975 ps of data against a capture clock 145 ps earlier than the launch clock and 123 ps of pessimism given back. The top's repair after the clock tree ended with this endpoint as its worst, at 48.0 ps on the placed estimate, and routing took the rest. The path is the sequencer's own logic from one lane's fail bit to its `too_far` flag, so its cure is a register stage on it in the logic, or a larger setup margin in the top's repair.

The hold miss is a slice's training flag to the core's status register: the slice launched at 428.8 ps and the core captured at 568.5 ps of clock latency at the fast corner, 140 ps apart, where the slice holds its core-side outputs for 150 ps (`flow/slice.sdc`). Four hold buffers and an output buffer in the slice, and none at the top, left it 0.9 ps short.

The clock lane's word is in `doc/notes/flow-clock-lane-word-clock-tree.md`. The logic at commit 16e2ac8, merged after this run, splits the sequencer's search on that core path into three register stages; the flow has not been run on it, and the other two misses are not mended.
