# CI time

You can read here how long each part of CI takes, from the clean-clone `.ci/run` at commit 5f8f30a on an 8-core machine with nothing else running. The whole run took 90.2 minutes, and its bench and fault runs 527.3 CPU minutes:
- under a minute for installing and `make test`;
- 63.2 minutes (3,789 s) for the benches, where the spec check passed 45 of 48 items;
- 26.5 minutes (1,590 s) for the five planted faults, every one caught.

It ended in SIGNOFF FAIL, because rows `flow_setup` and `flow_slice_setup` missed by 3.4 ps on a path inside every slice. The commit after it mends that path in the logic (`doc/notes/flow-slice-bit-slip-setup.md`). The plan's budget is 40 minutes and 300 CPU minutes for the whole run, and its aim is the specification's 30 minutes and 200 CPU minutes. This run misses both.

The table is the output of `python3 benches/run_times.py build/signoff/lane` on this run's build folder. Each bench prints its own wall and CPU time at its end. CPU minutes include every ngspice run that a bench starts. Every bench now runs its ngspice parts one at a time (`jobs` in `signoff/lane.toml`), so only the flows (`flow_slice` and `flow`, 4 threads each) show more CPU than wall time.

| Part | Bench | Corner | Wall, min | CPU, min |
|---|---|---|---|---|
| faults/channel_section_milliohm/run | model | tt | 13.3 | 13.0 |
| faults/dsk_line_crossed_pick/run | deskew | ff | 8.1 | 8.1 |
| faults/dsk_line_crossed_pick/run | deskew | ss | 9.6 | 9.3 |
| faults/dsk_line_crossed_pick/run | deskew | tt | 8.8 | 8.8 |
| faults/floorplan_trunk_tenfold/run | loopback | ff | 6.4 | 6.4 |
| faults/floorplan_trunk_tenfold/run | loopback | ss | 5.5 | 5.5 |
| faults/floorplan_trunk_tenfold/run | loopback | tt | 7.8 | 7.5 |
| faults/flow_slice_period_ns/run | flow_slice | tt | 9.1 | 23.1 |
| faults/logic_repair_shift/run | logic | tt | 1.8 | 2.1 |
| . | clkrx_settle | ff | 0.1 | 0.1 |
| . | clkrx_settle | ss | 0.2 | 0.2 |
| . | clkrx_settle | tt | 0.2 | 0.2 |
| . | deskew | ff | 9.9 | 9.0 |
| . | deskew | ss | 8.0 | 7.7 |
| . | deskew | ss_wscale_2 | 10.8 | 7.9 |
| . | deskew | tt | 8.9 | 8.4 |
| . | divider_order | ff | 10.9 | 7.0 |
| . | divider_order | ss | 10.3 | 6.3 |
| . | divider_order | tt | 11.0 | 6.9 |
| . | driver_impedance | ff | 0.0 | 0.0 |
| . | driver_impedance | ss | 0.0 | 0.0 |
| . | driver_impedance | tt | 0.0 | 0.0 |
| . | flow | tt | 63.1 | 154.4 |
| . | flow_slice | tt | 16.4 | 30.7 |
| . | lane | ff | 35.3 | 29.1 |
| . | lane | ss | 31.3 | 25.9 |
| . | lane | ss_wscale_2 | 31.5 | 25.8 |
| . | lane | tt | 35.6 | 29.4 |
| . | logic | tt | 1.4 | 1.2 |
| . | loopback | ff | 6.5 | 5.7 |
| . | loopback | ss | 6.6 | 4.7 |
| . | loopback | ss_wscale_2 | 5.3 | 4.6 |
| . | loopback | tt | 6.8 | 5.2 |
| . | model | ff | 13.0 | 10.0 |
| . | model | ss | 11.6 | 9.1 |
| . | model | ss_wscale_2 | 12.4 | 9.9 |
| . | model | tt | 13.2 | 10.4 |
| . | slicer | ff | 7.5 | 5.4 |
| . | slicer | ss | 8.1 | 5.5 |
| . | slicer | tt | 6.5 | 5.2 |
| . | word_windows | ff | 8.6 | 6.0 |
| . | word_windows | ss | 8.5 | 5.6 |
| . | word_windows | tt | 9.0 | 5.8 |
| all finished runs |  |  |  | 527.3 |

## Where the time goes

Bench `flow` sets the end of the benches: 63.1 minutes of wall time for 154.4 CPU minutes.
- Its three levels took 61.4 minutes: the slice 21.1 and the core 27.8 side by side on 2 threads each, then the top 33.6 on 4 threads.
- Alone on 4 threads the slice takes 7.7 minutes, the core 12.1 and the top 24.0 (`doc/notes/flow-first-route-passes.md`). The plan allows 30 minutes for the bench in a whole CI run, and the miss stands as item `flow-time` in `signoff/pending`.
- The flat timing's repairs added buffers at every level (the slew repair and the slices' hold allowance), so each level routes longer than in the run at 8cecdcb (`doc/notes/flow-time-in-ci.md`).

The four lane runs start first and end at 31 to 36 minutes, for 26 to 29 CPU minutes each, their model parts now one block simulation at a time.

Among the faults:
- The deskew fault reruns the deskew bench at three corners one after another, now on one thread each (8.1 to 9.6 minutes each, 26.5 in all), and sets the end of the fault phase.
- The channel fault reruns the model bench at tt (13.3 minutes).
- The slice's flow fault reruns the slice's flow (9.1 minutes).
- The trunk fault reruns the loopback bench at three corners (5.5 to 7.8 minutes each).
