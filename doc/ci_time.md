# CI time

You can read here how long each part of CI takes, from the clean-clone `.ci/run` at commit fc5ded0 on an 8-core machine with nothing else running. The whole run took 95.1 minutes (5,706 s): about half a minute for installing and `make test`, 64.2 for the benches (the spec check, 3,854 s) and 30.3 (1,817 s, every fault caught) for the five planted faults. It ended in SIGNOFF FAIL, because bench `divider_order` at ff was stopped by its 15-minute time-out (`doc/notes/divider-order-bench-time-out.md`). Its time-out is now 30 minutes, and the bench ran alone at ff afterwards (0 errors in 200 bits, 10.5 minutes of wall and CPU time on an otherwise idle machine, at commit 7b3f19d).

The table is the output of `python3 benches/run_times.py build/signoff/lane` on that run's build folder. Each bench prints its own wall and CPU time at its end, and the ngspice decks print theirs in their logs. CPU minutes include every ngspice run that a bench starts, so a bench that runs its sweep in parts side by side (`deskew`, `word_windows`) shows more CPU than wall time. A run marked not finished printed no closing time.

| Part | Bench | Corner | Wall, min | CPU, min |
|---|---|---|---|---|
| faults/channel_section_milliohm/run | model | tt | 14.4 | 18.5 |
| faults/dsk_line_crossed_pick/run | deskew | ff | 5.1 | 17.4 |
| faults/dsk_line_crossed_pick/run | deskew | ss | 3.7 | 11.3 |
| faults/dsk_line_crossed_pick/run | deskew | tt | 4.4 | 14.0 |
| faults/floorplan_trunk_tenfold/run | loopback | ff | 10.0 | 10.0 |
| faults/floorplan_trunk_tenfold/run | loopback | ss | 9.0 | 7.8 |
| faults/floorplan_trunk_tenfold/run | loopback | tt | 11.2 | 10.8 |
| faults/flow_slice_period_ns/run | flow_slice | tt | 12.6 | 26.9 |
| faults/logic_repair_shift/run | logic | tt | 2.3 | 2.3 |
| . | clkrx_settle | ff | 0.2 | 0.2 |
| . | clkrx_settle | ss | 0.2 | 0.2 |
| . | clkrx_settle | tt | 0.2 | 0.2 |
| . | deskew | ff | 9.9 | 17.6 |
| . | deskew | ss | 8.9 | 15.5 |
| . | deskew | ss_wscale_2 | 7.6 | 13.7 |
| . | deskew | tt | 9.8 | 17.5 |
| . | divider_order | ff | not finished | not finished |
| . | divider_order | ss | 14.3 | 11.6 |
| . | divider_order | tt | 14.1 | 11.5 |
| . | driver_impedance | ff | 0.0 | 0.0 |
| . | driver_impedance | ss | 0.0 | 0.0 |
| . | driver_impedance | tt | 0.0 | 0.0 |
| . | flow_slice | tt | 13.9 | 29.2 |
| . | lane | ff | 64.2 | 53.0 |
| . | lane | ss | 56.2 | 46.1 |
| . | lane | ss_wscale_2 | 56.0 | 45.9 |
| . | lane | tt | 62.3 | 52.5 |
| . | logic | tt | 1.9 | 1.8 |
| . | loopback | ff | 14.5 | 11.7 |
| . | loopback | ss | 9.7 | 9.4 |
| . | loopback | ss_wscale_2 | 10.2 | 9.3 |
| . | loopback | tt | 10.8 | 10.6 |
| . | model | ff | 17.6 | 17.1 |
| . | model | ss | 15.3 | 15.0 |
| . | model | ss_wscale_2 | 17.3 | 17.9 |
| . | model | tt | 17.9 | 18.1 |
| . | slicer | ff | 5.7 | 7.6 |
| . | slicer | ss | 6.4 | 7.9 |
| . | slicer | tt | 6.4 | 7.8 |
| . | word_windows | ff | 6.6 | 11.2 |
| . | word_windows | ss | 6.3 | 10.7 |
| . | word_windows | tt | 6.2 | 10.5 |
| all finished runs |  |  |  | 599.9 |

## Where the time goes

The four lane runs start first and end last. Each took 56 to 64 minutes of wall time for 46 to 53 CPU minutes, of which about 15 to 17 are the model part that trains the logic on the lane file and about 30 the transistor lane itself. While they run, the other benches share the remaining four cores with the deskew parts, and at times about 16 processes stood on the 8 cores, which stretched every bench. The benches took 481 CPU minutes in all (without the divider-order run at ff that timed out), against the plan's 300, and the faults 119.

Among the faults, the channel fault reruns the whole model bench at tt (14 minutes), and the trunk fault reruns the loopback bench at three corners (9 to 15 minutes each). The layout fault reruns the slice's own flow (13 minutes), and the deskew fault's parts take 4 to 5 minutes a corner.

Bench `flow`, which runs both levels of the logic's flow and times the assembled logic flat, is not in CI. Outside CI it took 37 minutes to the top's global routing on 3 threads, and the top's detailed routing grew past 12 GB (`doc/flow.md`).
