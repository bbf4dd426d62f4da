# CI time

You can read here how long each part of CI takes, from the clean-clone `.ci/run` at commit 882bd55 on an 8-core machine with nothing else running. The whole run took 63.3 minutes (3,797 s): about two minutes for installing and `make test`, 45.4 minutes (2,724 s) for the benches, where the spec check ended OPEN with only the six flow rows of `signoff/pending` failing, and 17.5 minutes (1,048 s) for the five planted faults, every one caught. It ended in SIGNOFF OPEN. Bench `flow` is not in this run.

The table is the output of `python3 benches/run_times.py build/signoff/lane` on this run's build folder. Each bench prints its own wall and CPU time at its end. CPU minutes include every ngspice run that a bench starts, so a bench that runs its sweep in parts side by side (`deskew`, `word_windows`) or a flow on several threads (`flow_slice`, 4) shows more CPU than wall time.

| Part | Bench | Corner | Wall, min | CPU, min |
|---|---|---|---|---|
| faults/channel_section_milliohm/run | model | tt | 7.8 | 9.9 |
| faults/dsk_line_crossed_pick/run | deskew | ff | 2.7 | 7.9 |
| faults/dsk_line_crossed_pick/run | deskew | ss | 2.1 | 7.0 |
| faults/dsk_line_crossed_pick/run | deskew | tt | 2.5 | 8.0 |
| faults/floorplan_trunk_tenfold/run | loopback | ff | 6.2 | 6.2 |
| faults/floorplan_trunk_tenfold/run | loopback | ss | 4.9 | 4.8 |
| faults/floorplan_trunk_tenfold/run | loopback | tt | 6.3 | 5.3 |
| faults/flow_slice_period_ns/run | flow_slice | tt | 9.2 | 21.3 |
| faults/logic_repair_shift/run | logic | tt | 1.6 | 1.6 |
| . | clkrx_settle | ff | 0.1 | 0.1 |
| . | clkrx_settle | ss | 0.2 | 0.2 |
| . | clkrx_settle | tt | 0.2 | 0.2 |
| . | deskew | ff | 7.3 | 12.7 |
| . | deskew | ss | 6.4 | 11.1 |
| . | deskew | ss_wscale_2 | 5.5 | 10.2 |
| . | deskew | tt | 6.9 | 12.1 |
| . | divider_order | ff | 9.0 | 7.0 |
| . | divider_order | ss | 7.0 | 5.9 |
| . | divider_order | tt | 8.2 | 6.2 |
| . | driver_impedance | ff | 0.0 | 0.0 |
| . | driver_impedance | ss | 0.0 | 0.0 |
| . | driver_impedance | tt | 0.0 | 0.0 |
| . | flow_slice | tt | 12.5 | 25.7 |
| . | lane | ff | 45.4 | 37.3 |
| . | lane | ss | 41.5 | 33.7 |
| . | lane | ss_wscale_2 | 41.5 | 34.2 |
| . | lane | tt | 44.4 | 37.3 |
| . | logic | tt | 1.4 | 1.4 |
| . | loopback | ff | 11.0 | 9.1 |
| . | loopback | ss | 7.6 | 7.5 |
| . | loopback | ss_wscale_2 | 7.9 | 7.6 |
| . | loopback | tt | 8.7 | 8.6 |
| . | model | ff | 14.6 | 14.2 |
| . | model | ss | 13.0 | 12.5 |
| . | model | ss_wscale_2 | 14.3 | 14.9 |
| . | model | tt | 14.4 | 15.1 |
| . | slicer | ff | 3.6 | 4.8 |
| . | slicer | ss | 4.1 | 5.2 |
| . | slicer | tt | 4.3 | 5.2 |
| . | word_windows | ff | 3.4 | 5.2 |
| . | word_windows | ss | 3.4 | 5.1 |
| . | word_windows | tt | 3.8 | 5.3 |
| all finished runs |  |  |  | 427.5 |

## Where the time goes

The four lane runs start first and end last, at 41 to 45 minutes of wall time for 34 to 37 CPU minutes each, against 28 to 31 minutes in the run at cd93d27 on the same lane benches. Their model part, which trains the logic on the lane file, took 12 to 14 minutes under the load of the other benches. The benches took 428 CPU minutes in all with the faults, against the plan's 300 for the benches alone, so this machine ran slower than the one of the cd93d27 run (295 CPU minutes then).

Among the faults, the slice's flow fault reruns the slice's flow, which grew with each lane's training (9.2 minutes), the channel fault reruns the model bench at tt (7.8 minutes), and the trunk fault reruns the loopback bench at three corners (5 to 6 minutes each).
