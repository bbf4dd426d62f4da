# CI time

You can read here how long each part of CI takes, from the clean-clone `.ci/run` at commit d206e9d on an 8-core machine with nothing else running. The whole run took 72.8 minutes, and its bench and fault runs 457.7 CPU minutes:
- under a minute for installing and `make test`;
- 53.4 minutes (3,205 s) for the benches, where the spec check passed 47 of 48 items;
- 18.9 minutes (1,132 s) for the five planted faults, every one caught.

It ended in SIGNOFF OPEN, exit 0: the one item that failed, row `flow_electrical` with 4 slew violations, stands in `signoff/pending` (`doc/notes/flow-electrical-checks.md`). The plan's budget is 40 minutes and 300 CPU minutes for the whole run, and its aim is the specification's 30 minutes and 200 CPU minutes. This run misses both.

The table is the output of `python3 benches/run_times.py build/signoff/lane` on this run's build folder. Each bench prints its own wall and CPU time at its end. CPU minutes include every ngspice run that a bench starts. Every bench runs its ngspice parts one at a time (`jobs` in `signoff/lane.toml`), so only the flows (`flow_slice` and `flow`, 4 threads each) show more CPU than wall time.

| Part | Bench | Corner | Wall, min | CPU, min |
|---|---|---|---|---|
| faults/channel_section_milliohm/run | model | tt | 8.6 | 8.6 |
| faults/dsk_line_crossed_pick/run | deskew | ff | 6.5 | 6.5 |
| faults/dsk_line_crossed_pick/run | deskew | ss | 5.9 | 5.9 |
| faults/dsk_line_crossed_pick/run | deskew | tt | 6.5 | 6.5 |
| faults/floorplan_trunk_tenfold/run | loopback | ff | 4.5 | 4.5 |
| faults/floorplan_trunk_tenfold/run | loopback | ss | 4.0 | 4.0 |
| faults/floorplan_trunk_tenfold/run | loopback | tt | 4.3 | 4.3 |
| faults/flow_slice_period_ns/run | flow_slice | tt | 6.6 | 17.4 |
| faults/logic_repair_shift/run | logic | tt | 1.2 | 1.4 |
| . | clkrx_settle | ff | 0.2 | 0.2 |
| . | clkrx_settle | ss | 0.2 | 0.2 |
| . | clkrx_settle | tt | 0.1 | 0.1 |
| . | deskew | ff | 8.7 | 7.2 |
| . | deskew | ss | 7.5 | 6.5 |
| . | deskew | ss_wscale_2 | 8.9 | 6.3 |
| . | deskew | tt | 8.5 | 7.6 |
| . | divider_order | ff | 9.6 | 6.0 |
| . | divider_order | ss | 9.2 | 5.6 |
| . | divider_order | tt | 9.2 | 5.6 |
| . | driver_impedance | ff | 0.0 | 0.0 |
| . | driver_impedance | ss | 0.0 | 0.0 |
| . | driver_impedance | tt | 0.0 | 0.0 |
| . | flow | tt | 53.4 | 122.0 |
| . | flow_slice | tt | 12.2 | 21.7 |
| . | lane | ff | 36.5 | 30.2 |
| . | lane | ss | 32.4 | 27.2 |
| . | lane | ss_wscale_2 | 32.7 | 27.4 |
| . | lane | tt | 36.6 | 30.3 |
| . | logic | tt | 1.1 | 1.0 |
| . | loopback | ff | 6.8 | 6.2 |
| . | loopback | ss | 6.0 | 5.0 |
| . | loopback | ss_wscale_2 | 5.6 | 5.0 |
| . | loopback | tt | 6.8 | 5.7 |
| . | model | ff | 15.2 | 11.6 |
| . | model | ss | 13.6 | 10.8 |
| . | model | ss_wscale_2 | 12.2 | 10.4 |
| . | model | tt | 15.9 | 12.0 |
| . | slicer | ff | 6.4 | 4.3 |
| . | slicer | ss | 5.8 | 4.1 |
| . | slicer | tt | 5.4 | 4.1 |
| . | word_windows | ff | 7.2 | 4.8 |
| . | word_windows | ss | 7.1 | 4.7 |
| . | word_windows | tt | 7.7 | 4.7 |
| all finished runs |  |  |  | 457.7 |


## Where the time goes

Bench `flow` sets the end of the benches: 53.4 minutes of wall time for 122.0 CPU minutes.
- Its three levels took 52.2 minutes: the slice 18.5 and the core 28.7 side by side on 2 threads each, then the top 23.5 on 4 threads.
- Alone on 4 threads the slice takes 7.7 minutes and the core 12.1, and the top 18.2 (`doc/notes/flow-first-route-passes.md`). The plan allows 30 minutes for the bench in a whole CI run, and the miss stands as item `flow-time` in `signoff/pending`.
- Against the run at fd5a5c0 (63.1 minutes), the top's band of rows under the core and its sparser M5 stripes cut the top from 33.6 to 23.5 minutes, while the slice took 18.5 minutes against 21.1 and the core 28.7 against 27.8.

The four lane runs start first and end at 32 to 37 minutes, for 27 to 30 CPU minutes each, their model parts one block simulation at a time.

Among the faults:
- The channel fault reruns the model bench at tt (8.6 minutes) and sets the end of the fault phase with the deskew fault.
- The deskew fault reruns the deskew bench at three corners one after another, on one thread each (5.9 to 6.5 minutes each).
- The slice's flow fault reruns the slice's flow (6.6 minutes).
- The trunk fault reruns the loopback bench at three corners (4.0 to 4.5 minutes each).
