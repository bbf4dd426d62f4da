# CI time

You can read here how long each part of CI takes, from the clean-clone `.ci/run` at commit cd93d27 on an 8-core machine with nothing else running. The whole run took 44.1 minutes (2,644 s): under half a minute for installing and `make test`, 30.9 for the benches (the spec check, 1,855 s, ended OPEN with only the six flow rows of `signoff/pending` failing) and 12.8 (767 s, every fault caught) for the five planted faults. It ended in SIGNOFF OPEN.

The run before it, at d97f220, took 73.2 minutes (49.2 for the benches, 23.4 for the faults) with the same benches, the same corners and the same figures. No bench changed between the two runs, yet every bench took about a third less CPU time in this one (the benches 237 CPU minutes against 386, the faults 58 against 94, each lane run 23 to 26 against 36 to 41), so the difference lies in the machine and not in the work; the earlier run is the one to plan by.

The table is the output of `python3 benches/run_times.py build/signoff/lane` on this run's build folder. Each bench prints its own wall and CPU time at its end, and the ngspice decks print theirs in their logs. CPU minutes include every ngspice run that a bench starts, so a bench that runs its sweep in parts side by side (`deskew`, `word_windows`) or a flow on several threads (`flow_slice`, 4) shows more CPU than wall time.

| Part | Bench | Corner | Wall, min | CPU, min |
|---|---|---|---|---|
| faults/channel_section_milliohm/run | model | tt | 6.6 | 8.4 |
| faults/dsk_line_crossed_pick/run | deskew | ff | 2.3 | 6.9 |
| faults/dsk_line_crossed_pick/run | deskew | ss | 1.5 | 5.5 |
| faults/dsk_line_crossed_pick/run | deskew | tt | 2.0 | 6.4 |
| faults/floorplan_trunk_tenfold/run | loopback | ff | 4.1 | 4.1 |
| faults/floorplan_trunk_tenfold/run | loopback | ss | 3.9 | 3.7 |
| faults/floorplan_trunk_tenfold/run | loopback | tt | 4.8 | 4.2 |
| faults/flow_slice_period_ns/run | flow_slice | tt | 7.7 | 16.9 |
| faults/logic_repair_shift/run | logic | tt | 1.5 | 1.4 |
| . | clkrx_settle | ff | 0.1 | 0.1 |
| . | clkrx_settle | ss | 0.1 | 0.1 |
| . | clkrx_settle | tt | 0.1 | 0.1 |
| . | deskew | ff | 4.8 | 8.4 |
| . | deskew | ss | 4.3 | 7.5 |
| . | deskew | ss_wscale_2 | 3.7 | 6.6 |
| . | deskew | tt | 4.6 | 8.1 |
| . | divider_order | ff | 6.5 | 5.2 |
| . | divider_order | ss | 5.6 | 4.4 |
| . | divider_order | tt | 6.0 | 4.8 |
| . | driver_impedance | ff | 0.0 | 0.0 |
| . | driver_impedance | ss | 0.0 | 0.0 |
| . | driver_impedance | tt | 0.0 | 0.0 |
| . | flow_slice | tt | 8.1 | 16.1 |
| . | lane | ff | 30.9 | 25.8 |
| . | lane | ss | 28.4 | 23.2 |
| . | lane | ss_wscale_2 | 27.9 | 22.7 |
| . | lane | tt | 30.1 | 25.5 |
| . | logic | tt | 1.0 | 1.0 |
| . | loopback | ff | 6.4 | 5.2 |
| . | loopback | ss | 4.5 | 4.3 |
| . | loopback | ss_wscale_2 | 4.2 | 4.1 |
| . | loopback | tt | 4.8 | 4.7 |
| . | model | ff | 9.4 | 9.1 |
| . | model | ss | 8.5 | 8.3 |
| . | model | ss_wscale_2 | 9.6 | 9.7 |
| . | model | tt | 9.5 | 9.9 |
| . | slicer | ff | 2.4 | 3.3 |
| . | slicer | ss | 2.6 | 3.4 |
| . | slicer | tt | 2.8 | 3.4 |
| . | word_windows | ff | 2.3 | 4.1 |
| . | word_windows | ss | 2.5 | 4.1 |
| . | word_windows | tt | 2.7 | 4.2 |
| all finished runs |  |  |  | 294.6 |

## Where the time goes

The four lane runs start first and end last. Each took 28 to 31 minutes of wall time for 23 to 26 CPU minutes, the model part that trains the logic on the lane file included. The benches took 237 CPU minutes in all, against the plan's 300, and the faults 58.

Among the faults, the channel fault reruns the whole model bench at tt (7 minutes), and the trunk fault reruns the loopback bench at three corners (4 to 5 minutes each). The layout fault reruns the slice's own flow (8 minutes), and the deskew fault's parts take 2 minutes a corner.

Bench `flow`, which runs both levels of the logic's flow and times the assembled logic flat, is not in CI. Outside CI, on 4 threads and alone on the machine, the top took 42.9 minutes, 31.6 of them in detailed routing, at up to 18.7 GB, and the slice about 10 (`doc/flow.md`); in CI that would add about 53 minutes on four cores beside the lane runs, and a router of 18.7 GB beside them.
