# Top's global placement diverged after the ground-ring margin

The run after the routed top of 18 slices (bench `flow`, `signoff sim signoff/lane.toml flow --corner tt`, 4 threads) carried two mends: the sequencer's latest-marker search in three register stages and a core area 2.592 µm wider at each end of the row of slices, so that the ground ring reaches the strip's ground rails (`doc/notes/flow-top-power-grid-vss.md`). The slice's level finished as before. The top stopped in its global placement with GPL-0305 (an invalid step length in the gradient descent) at about iteration 1,150. Its overflow had come down to 0.14 at iteration 990, then the routability-driven inflation of the placer's cells (1.2 % more area) sent it back up to 0.39 and the wire length from 405,000 to 1,090,000 µm before the step failed, with the core's window at 35 % density.

This is not mended, and which of the two changes set it off was not found. The next steps are a run with the wider die and the earlier sequencer, and a run with the placer's routability mode off or a lower density in the core's window.
