# CI time

You can read here how long each part of CI takes, from the clean-clone `.ci/run` at commit 16dea65 on an 8-core machine with nothing else running. The whole run took 63.7 minutes, and its bench and fault runs 460.7 CPU minutes:
- under a minute for installing and `make test`;
- 54.8 minutes (3,289 s) for the benches, where the spec check passed 50 of 51 items;
- 8.4 minutes (505 s) for the five planted faults, every one caught.

The spec check ended OPEN: the one item that failed, row `flow_electrical` with 4 slew violations, stands in `signoff/pending`. That run's last step, the profile below, stopped on a planted fault's deck whose patched copy signoff had deleted, so the run exited 1. Commit 705368c leaves the faults' runs out of the profile and changes nothing else; its own clean-clone run is the one that CI records for it.

The clean-clone run at 705368c, whose only change is that fix, exited 0 in 58.7 minutes (SIGNOFF OPEN, the spec check 50 of 51 items in 3,084 s, the faults 5 of 5 in 407 s, bench `flow` 36.0 minutes), and its bench and fault runs took 425.7 CPU minutes by `benches/run_times.py`. Its per-bench table is not copied here.

Two later clean-clone runs, at 27b1556 and at 39f1e8e, whose commits change only documents, exited 0 with SIGNOFF OPEN: the spec check passed 50 of 51 items (the one fail is `flow_electrical`, pending) and the faults 5 of 5. The two runs gave all 137 figures of their `values.csv` alike. The run at 27b1556 took 68.9 minutes and its bench and fault runs 482.3 CPU minutes (spec check 3,524 s, faults 566 s, bench `flow` 36.8 minutes). The run at 39f1e8e took 80.5 minutes and 579.6 CPU minutes (spec check 4,260 s, faults 540 s, bench `flow` 44.2 minutes). Its 154 ngspice runs took the same time points and iterations as at 27b1556, but 24 % more CPU seconds in all (0.74 to 1.74 times a run, for runs over a minute), so the machine ran slower, not the decks. On 2 cores, 579.6 CPU minutes would take about 290 minutes, over CI's hard limit of 120.

The clean-clone run at 71bc0e2, whose deskew deck went back to ngspice's default solver (`doc/notes/deskew-table-stall-tt-wire2-klu.md`), exited 0 in 60.4 minutes with SIGNOFF OPEN: 559 tests passed, the spec check passed 50 of 51 items in 3,117 s (the one fail is `flow_electrical`, pending), and the faults 5 of 5 in 483 s. Its bench and fault runs took 428.2 CPU minutes, and bench `flow` 36.1 minutes. It gave all 137 figures of the run at 39f1e8e alike (`benches/compare_values.py`). Its 24 deskew decks, in benches `deskew`, `lane` and `model`, took the same time points as at 39f1e8e (but 4 more in the table deck at ss with doubled wire) and iterations within 123 of each other, and about 7 % more CPU time than the change of the other 130 decks between the two runs would give. On 2 cores its 428.2 CPU minutes would take about 214 minutes, still over CI's hard limit of 120. The per-bench table below is this run's, beside the run at 16dea65.

| Budget | Plan | Aim | Run at d206e9d | Run at 16dea65 | Run at 39f1e8e | Run at 71bc0e2 |
|---|---|---|---|---|---|---|
| whole `.ci/run` on 8 cores | 40 minutes | 30 minutes | 72.8 | 63.7 | 80.5 | 60.4 |
| bench and fault runs | 300 CPU minutes | 200 CPU minutes | 457.7 | 460.7 | 579.6 | 428.2 |
| bench `flow` in a whole run | 30 minutes | | 53.4 | 34.0 | 44.2 | 36.1 |
| longest chain of one fault's corners | 10 minutes | | 18.9 | 8.4 | 9.0 | 8.0 |

Both the 40 minutes and the 300 CPU minutes are missed, and the miss stands as item `ci-time` in `signoff/pending` with its three attempts (`doc/notes/ci-time.md`).

## How a run is scheduled

Signoff starts eight bench runs at once in the order of the locked rows, and the planted faults after every bench has ended, each fault's corners one after another. Bench `flow` runs the slice on 2 threads beside the core on 4, then the top on 4, at normal priority. Every other bench runs at nice 10 (its command in `signoff/lane.toml`) and starts its ngspice runs one at a time, so the flow's core and top, the run's longest path, keep their cores and the other benches fill the rest. The channel, deskew and trunk faults rerun one corner each, at rows of the project's own that hold the locked row's limit at that corner.

## Run times

This table is the output of `python3 benches/run_times.py build/signoff/lane`, which CI prints at its end, on the build folders of the clean-clone runs at 16dea65 and 71bc0e2. CPU minutes include every ngspice run that a bench starts.

| Part | Bench | Corner | Wall, min, 16dea65 | CPU, min, 16dea65 | Wall, min, 71bc0e2 | CPU, min, 71bc0e2 |
|---|---|---|---|---|---|---|
| faults/channel_section_milliohm/run | channel | tt | 0.2 | 0.2 | 0.1 | 0.1 |
| faults/dsk_line_crossed_pick/run | deskew | ss | 7.1 | 7.1 | 7.1 | 7.1 |
| faults/floorplan_trunk_tenfold/run | loopback | ss | 5.6 | 5.6 | 4.7 | 4.7 |
| faults/flow_slice_period_ns/run | flow_slice | tt | 8.4 | 22.1 | 8.0 | 20.4 |
| faults/logic_repair_shift/run | logic | tt | 1.7 | 2.1 | 1.5 | 1.9 |
| . | channel | tt | 0.2 | 0.2 | 0.1 | 0.1 |
| . | clkrx_settle | ff | 0.2 | 0.2 | 0.1 | 0.1 |
| . | clkrx_settle | ss | 0.2 | 0.2 | 0.1 | 0.1 |
| . | clkrx_settle | tt | 0.2 | 0.2 | 0.1 | 0.1 |
| . | deskew | ff | 10.8 | 10.6 | 7.1 | 6.8 |
| . | deskew | ss | 8.9 | 8.8 | 6.0 | 5.8 |
| . | deskew | ss_wscale_2 | 8.2 | 8.1 | 6.0 | 5.9 |
| . | deskew | tt | 9.4 | 9.3 | 6.6 | 6.4 |
| . | divider_order | ff | 7.9 | 6.5 | 6.2 | 5.2 |
| . | divider_order | ss | 6.7 | 5.6 | 5.6 | 4.5 |
| . | divider_order | tt | 7.4 | 6.1 | 5.8 | 4.7 |
| . | driver_impedance | ff | 0.0 | 0.0 | 0.0 | 0.0 |
| . | driver_impedance | ss | 0.0 | 0.0 | 0.0 | 0.0 |
| . | driver_impedance | tt | 0.0 | 0.0 | 0.0 | 0.0 |
| . | flow | tt | 34.0 | 124.2 | 36.1 | 130.7 |
| . | flow_slice | tt | 11.9 | 27.1 | 9.3 | 21.8 |
| . | lane | ff | 45.0 | 32.2 | 44.0 | 29.2 |
| . | lane | ss | 39.8 | 26.9 | 41.2 | 26.6 |
| . | lane | ss_wscale_2 | 40.1 | 27.5 | 41.3 | 26.8 |
| . | lane | tt | 44.3 | 31.4 | 44.3 | 29.6 |
| . | logic | tt | 1.4 | 1.7 | 0.9 | 1.1 |
| . | loopback | ff | 7.7 | 5.9 | 7.0 | 5.4 |
| . | loopback | ss | 8.7 | 4.9 | 8.3 | 4.7 |
| . | loopback | ss_wscale_2 | 6.5 | 5.1 | 6.4 | 4.8 |
| . | loopback | tt | 9.2 | 5.4 | 10.1 | 5.6 |
| . | model | ff | 17.3 | 9.6 | 19.6 | 10.4 |
| . | model | ss | 16.2 | 8.7 | 18.1 | 9.4 |
| . | model | ss_wscale_2 | 16.7 | 10.7 | 17.4 | 10.8 |
| . | model | tt | 18.8 | 10.3 | 21.2 | 11.4 |
| . | slicer | ff | 7.4 | 6.4 | 5.3 | 4.4 |
| . | slicer | ss | 6.9 | 6.5 | 5.2 | 4.5 |
| . | slicer | tt | 7.8 | 7.0 | 5.0 | 4.4 |
| . | word_windows | ff | 6.2 | 5.3 | 4.6 | 4.0 |
| . | word_windows | ss | 6.5 | 5.6 | 4.9 | 4.2 |
| . | word_windows | tt | 6.7 | 5.3 | 5.3 | 4.2 |
| all finished runs |  |  |  | 460.7 |  | 428.2 |

In the run at 16dea65, bench `flow` took 34.0 minutes: the slice 12.8 and the core 12.9 side by side, then the top 19.6. The four lane runs started first and, at nice 10 beside the flow, ended at 40 to 45 minutes, and flow_slice, whose rows come last, started at about 43 minutes and ended the benches. The lane and model runs' CPU times did not fall, since no deck of theirs changed, and every bench at nice 10 took 5 to 25 % more CPU time than in the run at d206e9d for the same time points, because it shared the cores with the flow's threads.

## Profile

These tables are the output of `python3 benches/ci_profile.py build/signoff/lane` on the build folder of the run at 16dea65, also printed by CI. Each ngspice run gives its devices and transistors with every subcircuit expanded, its circuit equations, time points, iterations and analysis time from ngspice's own profile, and each flow step its wall time, CPU time and peak memory.

### ngspice runs

| Part | Bench | Corner | Deck | Devices | Transistors | Equations | Time points | Iterations | CPU, s |
|---|---|---|---|---|---|---|---|---|---|
| . | channel | tt | channel/channel_figures | 5,306 | 0 | 4,257 | 5,020 | 10,044 | 9.6 |
| . | clkrx_settle | ff | run | 143 | 54 | 165 | 10,498 | 29,654 | 10.9 |
| . | clkrx_settle | ss | run | 143 | 54 | 165 | 10,498 | 29,571 | 12.5 |
| . | clkrx_settle | tt | run | 143 | 54 | 165 | 10,498 | 29,851 | 13.7 |
| . | deskew | ff | taps00-03/deskew | 1,202 | 519 | 1,708 | 10,884 | 39,550 | 189.8 |
| . | deskew | ff | taps04-07/deskew | 1,202 | 519 | 1,708 | 11,412 | 41,102 | 159.9 |
| . | deskew | ff | taps08-11/deskew | 1,202 | 519 | 1,708 | 11,941 | 42,629 | 142.4 |
| . | deskew | ff | taps12-15/deskew | 1,202 | 519 | 1,708 | 12,498 | 44,382 | 155.5 |
| . | deskew | ss | taps00-03/deskew | 1,202 | 519 | 1,708 | 10,884 | 33,859 | 148.4 |
| . | deskew | ss | taps04-07/deskew | 1,202 | 519 | 1,708 | 11,412 | 35,474 | 143.1 |
| . | deskew | ss | taps08-11/deskew | 1,202 | 519 | 1,708 | 11,941 | 36,931 | 108.6 |
| . | deskew | ss | taps12-15/deskew | 1,202 | 519 | 1,708 | 12,498 | 38,658 | 133.4 |
| . | deskew | ss_wscale_2 | taps00-03/deskew | 1,202 | 519 | 1,708 | 10,884 | 33,414 | 137.3 |
| . | deskew | ss_wscale_2 | taps04-07/deskew | 1,202 | 519 | 1,708 | 11,412 | 35,035 | 124.9 |
| . | deskew | ss_wscale_2 | taps08-11/deskew | 1,202 | 519 | 1,708 | 11,941 | 36,563 | 105.3 |
| . | deskew | ss_wscale_2 | taps12-15/deskew | 1,202 | 519 | 1,708 | 12,498 | 38,313 | 121.0 |
| . | deskew | tt | taps00-03/deskew | 1,202 | 519 | 1,708 | 10,884 | 37,680 | 168.3 |
| . | deskew | tt | taps04-07/deskew | 1,202 | 519 | 1,708 | 11,412 | 39,307 | 132.7 |
| . | deskew | tt | taps08-11/deskew | 1,202 | 519 | 1,708 | 11,941 | 40,722 | 136.2 |
| . | deskew | tt | taps12-15/deskew | 1,202 | 519 | 1,708 | 12,498 | 42,456 | 126.6 |
| . | divider_order | ff | divider_order | 4,699 | 1,416 | 5,300 | 10,242 | 35,944 | 472.5 |
| . | divider_order | ss | divider_order | 4,699 | 1,416 | 5,300 | 10,242 | 31,652 | 400.6 |
| . | divider_order | tt | divider_order | 4,699 | 1,416 | 5,300 | 10,242 | 33,930 | 442.7 |
| . | driver_impedance | ff | run | 83 | 48 | 135 | 1,120 | 2,806 | 1.1 |
| . | driver_impedance | ss | run | 83 | 48 | 135 | 1,120 | 2,581 | 1.1 |
| . | driver_impedance | tt | run | 83 | 48 | 135 | 1,120 | 2,887 | 1.3 |
| . | lane | ff | lane/calibration | 2,035 | 700 | 2,461 | 3,006 | 9,614 | 78.3 |
| . | lane | ff | lane/lane | 9,446 | 2,315 | 9,960 | 17,802 | 64,638 | 1708.0 |
| . | lane | ff | model/drift/steps/steps | 2,723 | 795 | 3,170 | 4,652 | 16,761 | 91.5 |
| . | lane | ff | model/drift/temp105/steps | 2,723 | 795 | 3,170 | 2,032 | 6,922 | 33.9 |
| . | lane | ff | model/marker/marker | 3,054 | 901 | 3,518 | 3,266 | 11,839 | 204.3 |
| . | lane | ff | model/pulses/pulses_a/pulses | 4,908 | 628 | 4,539 | 2,030 | 4,605 | 20.7 |
| . | lane | ff | model/pulses/pulses_b/pulses | 4,676 | 552 | 4,283 | 2,034 | 4,647 | 17.8 |
| . | lane | ff | model/slicer/noise/noise | 101 | 15 | 102 | 0 | 135 | 0.1 |
| . | lane | ff | model/slicer/noise/window | 110 | 23 | 116 | 10,649 | 22,159 | 4.1 |
| . | lane | ff | model/slicer/offset/coarse/part0/sweep | 1,190 | 253 | 1,226 | 11,084 | 31,344 | 83.6 |
| . | lane | ff | model/slicer/offset/fine/part0/sweep | 1,190 | 253 | 1,226 | 10,516 | 30,425 | 69.6 |
| . | lane | ff | model/table/deskew | 1,202 | 519 | 1,708 | 19,173 | 66,564 | 420.5 |
| . | lane | ss | lane/calibration | 2,035 | 700 | 2,461 | 3,006 | 8,918 | 73.3 |
| . | lane | ss | lane/lane | 9,446 | 2,315 | 9,960 | 18,258 | 55,972 | 1430.9 |
| . | lane | ss | model/drift/steps/steps | 2,723 | 795 | 3,170 | 4,652 | 14,390 | 77.1 |
| . | lane | ss | model/drift/temp0/steps | 2,723 | 795 | 3,170 | 2,032 | 6,640 | 39.8 |
| . | lane | ss | model/marker/marker | 3,054 | 901 | 3,518 | 3,266 | 10,066 | 186.8 |
| . | lane | ss | model/pulses/pulses_a/pulses | 4,908 | 628 | 4,539 | 2,027 | 4,343 | 22.5 |
| . | lane | ss | model/pulses/pulses_b/pulses | 4,676 | 552 | 4,283 | 2,027 | 4,340 | 16.7 |
| . | lane | ss | model/slicer/noise/noise | 101 | 15 | 102 | 0 | 137 | 0.0 |
| . | lane | ss | model/slicer/noise/window | 110 | 23 | 116 | 10,649 | 21,994 | 7.8 |
| . | lane | ss | model/slicer/offset/coarse/part0/sweep | 1,190 | 253 | 1,226 | 11,084 | 31,956 | 78.8 |
| . | lane | ss | model/slicer/offset/fine/part0/sweep | 1,190 | 253 | 1,226 | 10,516 | 30,571 | 66.8 |
| . | lane | ss | model/table/deskew | 1,202 | 519 | 1,708 | 19,173 | 59,103 | 411.8 |
| . | lane | ss_wscale_2 | lane/calibration | 2,035 | 700 | 2,461 | 3,006 | 8,939 | 73.9 |
| . | lane | ss_wscale_2 | lane/lane | 9,446 | 2,315 | 9,960 | 18,427 | 55,661 | 1453.4 |
| . | lane | ss_wscale_2 | model/drift/steps/steps | 2,723 | 795 | 3,170 | 4,652 | 14,096 | 75.9 |
| . | lane | ss_wscale_2 | model/drift/temp0/steps | 2,723 | 795 | 3,170 | 2,032 | 6,445 | 38.9 |
| . | lane | ss_wscale_2 | model/marker/marker | 3,054 | 901 | 3,518 | 3,266 | 9,854 | 166.1 |
| . | lane | ss_wscale_2 | model/pulses/pulses_a/pulses | 4,908 | 628 | 4,539 | 2,027 | 4,346 | 21.4 |
| . | lane | ss_wscale_2 | model/pulses/pulses_b/pulses | 4,676 | 552 | 4,283 | 2,027 | 4,340 | 17.9 |
| . | lane | ss_wscale_2 | model/slicer/noise/noise | 101 | 15 | 102 | 0 | 137 | 0.1 |
| . | lane | ss_wscale_2 | model/slicer/noise/window | 110 | 23 | 116 | 10,649 | 21,918 | 8.1 |
| . | lane | ss_wscale_2 | model/slicer/offset/coarse/part0/sweep | 1,190 | 253 | 1,226 | 11,084 | 32,265 | 79.6 |
| . | lane | ss_wscale_2 | model/slicer/offset/fine/part0/sweep | 1,190 | 253 | 1,226 | 10,516 | 30,658 | 64.9 |
| . | lane | ss_wscale_2 | model/table/deskew | 1,202 | 519 | 1,708 | 19,173 | 58,675 | 433.2 |
| . | lane | tt | lane/calibration | 2,035 | 700 | 2,461 | 3,006 | 9,079 | 75.8 |
| . | lane | tt | lane/lane | 9,446 | 2,315 | 9,960 | 18,128 | 62,475 | 1601.9 |
| . | lane | tt | model/drift/steps/steps | 2,723 | 795 | 3,170 | 5,961 | 20,611 | 115.9 |
| . | lane | tt | model/drift/temp0/steps | 2,723 | 795 | 3,170 | 2,032 | 7,069 | 32.9 |
| . | lane | tt | model/drift/temp105/steps | 2,723 | 795 | 3,170 | 2,032 | 6,517 | 33.1 |
| . | lane | tt | model/marker/marker | 3,054 | 901 | 3,518 | 3,266 | 11,280 | 194.5 |
| . | lane | tt | model/pulses/pulses_a/pulses | 4,908 | 628 | 4,539 | 2,030 | 4,515 | 21.7 |
| . | lane | tt | model/pulses/pulses_b/pulses | 4,676 | 552 | 4,283 | 2,030 | 4,438 | 15.4 |
| . | lane | tt | model/slicer/noise/noise | 101 | 15 | 102 | 0 | 136 | 0.0 |
| . | lane | tt | model/slicer/noise/window | 110 | 23 | 116 | 10,649 | 22,176 | 8.6 |
| . | lane | tt | model/slicer/offset/coarse/part0/sweep | 1,190 | 253 | 1,226 | 11,084 | 31,508 | 78.9 |
| . | lane | tt | model/slicer/offset/fine/part0/sweep | 1,190 | 253 | 1,226 | 10,516 | 30,554 | 64.0 |
| . | lane | tt | model/table/deskew | 1,202 | 519 | 1,708 | 19,173 | 64,039 | 424.5 |
| . | loopback | ff | loopback/sweep/sweep | 2,685 | 851 | 3,130 | 7,032 | 26,656 | 251.8 |
| . | loopback | ff | loopback/unbonded/unbonded | 2,146 | 823 | 2,710 | 11,498 | 41,554 | 208.6 |
| . | loopback | ss | loopback/sweep/sweep | 2,685 | 851 | 3,130 | 7,032 | 21,958 | 210.6 |
| . | loopback | ss | loopback/unbonded/unbonded | 2,146 | 823 | 2,710 | 11,498 | 35,126 | 311.5 |
| . | loopback | ss_wscale_2 | loopback/sweep/sweep | 2,685 | 851 | 3,130 | 7,032 | 21,512 | 207.7 |
| . | loopback | ss_wscale_2 | loopback/unbonded/unbonded | 2,146 | 823 | 2,710 | 11,498 | 34,469 | 179.9 |
| . | loopback | tt | loopback/sweep/sweep | 2,685 | 851 | 3,130 | 7,032 | 25,348 | 237.4 |
| . | loopback | tt | loopback/unbonded/unbonded | 2,146 | 823 | 2,710 | 11,498 | 39,788 | 314.0 |
| . | model | ff | channel/channel_figures | 5,306 | 0 | 4,257 | 5,020 | 10,044 | 13.6 |
| . | model | ff | model/drift/steps/steps | 2,723 | 795 | 3,170 | 4,652 | 16,761 | 94.7 |
| . | model | ff | model/drift/temp105/steps | 2,723 | 795 | 3,170 | 2,032 | 6,922 | 34.8 |
| . | model | ff | model/marker/marker | 3,054 | 901 | 3,518 | 3,266 | 11,839 | 226.2 |
| . | model | ff | model/pulses/pulses_a/pulses | 4,908 | 628 | 4,539 | 2,030 | 4,605 | 18.5 |
| . | model | ff | model/pulses/pulses_b/pulses | 4,676 | 552 | 4,283 | 2,034 | 4,647 | 19.4 |
| . | model | ff | model/slicer/noise/noise | 101 | 15 | 102 | 0 | 135 | 0.0 |
| . | model | ff | model/slicer/noise/window | 110 | 23 | 116 | 10,649 | 22,159 | 4.5 |
| . | model | ff | model/slicer/offset/coarse/part0/sweep | 1,190 | 253 | 1,226 | 11,084 | 31,344 | 72.1 |
| . | model | ff | model/slicer/offset/fine/part0/sweep | 1,190 | 253 | 1,226 | 10,516 | 30,425 | 73.8 |
| . | model | ff | model/table/deskew | 1,202 | 519 | 1,708 | 19,173 | 66,564 | 398.3 |
| . | model | ss | channel/channel_figures | 5,306 | 0 | 4,257 | 5,020 | 10,044 | 17.1 |
| . | model | ss | model/drift/steps/steps | 2,723 | 795 | 3,170 | 4,652 | 14,390 | 84.6 |
| . | model | ss | model/drift/temp0/steps | 2,723 | 795 | 3,170 | 2,032 | 6,640 | 35.4 |
| . | model | ss | model/marker/marker | 3,054 | 901 | 3,518 | 3,266 | 10,066 | 208.7 |
| . | model | ss | model/pulses/pulses_a/pulses | 4,908 | 628 | 4,539 | 2,027 | 4,343 | 19.3 |
| . | model | ss | model/pulses/pulses_b/pulses | 4,676 | 552 | 4,283 | 2,027 | 4,340 | 15.7 |
| . | model | ss | model/slicer/noise/noise | 101 | 15 | 102 | 0 | 137 | 0.0 |
| . | model | ss | model/slicer/noise/window | 110 | 23 | 116 | 10,649 | 21,994 | 5.3 |
| . | model | ss | model/slicer/offset/coarse/part0/sweep | 1,190 | 253 | 1,226 | 11,084 | 31,956 | 69.8 |
| . | model | ss | model/slicer/offset/fine/part0/sweep | 1,190 | 253 | 1,226 | 10,516 | 30,571 | 78.8 |
| . | model | ss | model/table/deskew | 1,202 | 519 | 1,708 | 19,173 | 59,103 | 389.0 |
| . | model | ss_wscale_2 | channel/channel_figures | 5,306 | 0 | 4,257 | 5,020 | 10,044 | 7.0 |
| . | model | ss_wscale_2 | model/drift/steps/steps | 2,723 | 795 | 3,170 | 4,652 | 14,096 | 113.1 |
| . | model | ss_wscale_2 | model/drift/temp0/steps | 2,723 | 795 | 3,170 | 2,032 | 6,445 | 71.9 |
| . | model | ss_wscale_2 | model/logic_drift/steps/steps | 2,723 | 795 | 3,170 | 4,652 | 14,100 | 81.4 |
| . | model | ss_wscale_2 | model/logic_drift/temp0/steps | 2,723 | 795 | 3,170 | 2,032 | 6,428 | 32.3 |
| . | model | ss_wscale_2 | model/marker/marker | 3,054 | 901 | 3,518 | 3,266 | 9,854 | 104.1 |
| . | model | ss_wscale_2 | model/pulses/pulses_a/pulses | 4,908 | 628 | 4,539 | 2,027 | 4,346 | 38.4 |
| . | model | ss_wscale_2 | model/pulses/pulses_b/pulses | 4,676 | 552 | 4,283 | 2,027 | 4,340 | 30.5 |
| . | model | ss_wscale_2 | model/slicer/noise/noise | 101 | 15 | 102 | 0 | 137 | 0.0 |
| . | model | ss_wscale_2 | model/slicer/noise/window | 110 | 23 | 116 | 10,649 | 21,918 | 4.5 |
| . | model | ss_wscale_2 | model/slicer/offset/coarse/part0/sweep | 1,190 | 253 | 1,226 | 11,084 | 32,265 | 62.7 |
| . | model | ss_wscale_2 | model/slicer/offset/fine/part0/sweep | 1,190 | 253 | 1,226 | 10,516 | 30,658 | 77.8 |
| . | model | ss_wscale_2 | model/table/deskew | 1,202 | 519 | 1,708 | 19,173 | 58,675 | 300.9 |
| . | model | tt | channel/channel_figures | 5,306 | 0 | 4,257 | 5,020 | 10,044 | 18.7 |
| . | model | tt | model/drift/steps/steps | 2,723 | 795 | 3,170 | 5,961 | 20,611 | 114.6 |
| . | model | tt | model/drift/temp0/steps | 2,723 | 795 | 3,170 | 2,032 | 7,069 | 33.9 |
| . | model | tt | model/drift/temp105/steps | 2,723 | 795 | 3,170 | 2,032 | 6,517 | 46.9 |
| . | model | tt | model/marker/marker | 3,054 | 901 | 3,518 | 3,266 | 11,280 | 236.9 |
| . | model | tt | model/pulses/pulses_a/pulses | 4,908 | 628 | 4,539 | 2,030 | 4,515 | 19.6 |
| . | model | tt | model/pulses/pulses_b/pulses | 4,676 | 552 | 4,283 | 2,030 | 4,438 | 18.8 |
| . | model | tt | model/slicer/noise/noise | 101 | 15 | 102 | 0 | 136 | 0.0 |
| . | model | tt | model/slicer/noise/window | 110 | 23 | 116 | 10,649 | 22,176 | 4.2 |
| . | model | tt | model/slicer/offset/coarse/part0/sweep | 1,190 | 253 | 1,226 | 11,084 | 31,508 | 68.4 |
| . | model | tt | model/slicer/offset/fine/part0/sweep | 1,190 | 253 | 1,226 | 10,516 | 30,554 | 78.0 |
| . | model | tt | model/table/deskew | 1,202 | 519 | 1,708 | 19,173 | 64,039 | 379.0 |
| . | slicer | ff | noise/noise | 101 | 15 | 102 | 0 | 135 | 0.0 |
| . | slicer | ff | noise/window | 110 | 23 | 116 | 10,649 | 22,159 | 3.4 |
| . | slicer | ff | offset/coarse/part0/sweep | 3,350 | 713 | 3,446 | 11,084 | 31,583 | 224.1 |
| . | slicer | ff | offset/fine/part0/sweep | 3,350 | 713 | 3,446 | 10,516 | 30,643 | 215.3 |
| . | slicer | ss | noise/noise | 101 | 15 | 102 | 0 | 137 | 0.0 |
| . | slicer | ss | noise/window | 110 | 23 | 116 | 10,649 | 21,994 | 3.2 |
| . | slicer | ss | offset/coarse/part0/sweep | 3,350 | 713 | 3,446 | 11,084 | 32,144 | 222.3 |
| . | slicer | ss | offset/fine/part0/sweep | 3,350 | 713 | 3,446 | 10,516 | 30,612 | 186.3 |
| . | slicer | tt | noise/noise | 101 | 15 | 102 | 0 | 136 | 0.0 |
| . | slicer | tt | noise/window | 110 | 23 | 116 | 10,649 | 22,176 | 4.8 |
| . | slicer | tt | offset/coarse/part0/sweep | 3,350 | 713 | 3,446 | 11,084 | 31,719 | 233.9 |
| . | slicer | tt | offset/fine/part0/sweep | 3,350 | 713 | 3,446 | 10,516 | 30,745 | 225.9 |
| . | word_windows | ff | clocks/clocks | 1,104 | 560 | 1,539 | 2,405 | 7,388 | 29.2 |
| . | word_windows | ff | coarse/coarse | 888 | 192 | 881 | 15,618 | 36,653 | 42.9 |
| . | word_windows | ff | fine/fine | 888 | 192 | 881 | 15,650 | 35,920 | 43.6 |
| . | word_windows | ff | receive/receive | 4,052 | 564 | 3,417 | 13,606 | 43,640 | 253.6 |
| . | word_windows | ss | clocks/clocks | 1,104 | 560 | 1,539 | 2,405 | 7,111 | 28.4 |
| . | word_windows | ss | coarse/coarse | 888 | 192 | 881 | 15,643 | 38,992 | 49.6 |
| . | word_windows | ss | fine/fine | 888 | 192 | 881 | 16,699 | 41,258 | 62.4 |
| . | word_windows | ss | receive/receive | 4,052 | 564 | 3,417 | 13,606 | 40,957 | 248.0 |
| . | word_windows | tt | clocks/clocks | 1,104 | 560 | 1,539 | 2,405 | 7,190 | 31.9 |
| . | word_windows | tt | coarse/coarse | 888 | 192 | 881 | 15,631 | 37,271 | 54.7 |
| . | word_windows | tt | fine/fine | 888 | 192 | 881 | 16,691 | 38,894 | 57.8 |
| . | word_windows | tt | receive/receive | 4,052 | 564 | 3,417 | 13,606 | 42,127 | 255.1 |

### Flow steps

| Part | Bench | Level | Step | Wall, min | CPU, min | Peak, GB |
|---|---|---|---|---|---|---|
| . | flow | lane_slice | 1_1_yosys_canonicalize | 0.02 | 0.02 | 0.10 |
| . | flow | lane_slice | 1_2_yosys | 0.14 | 0.13 | 0.17 |
| . | flow | lane_slice | 1_synth | 0.10 | 0.10 | 0.30 |
| . | flow | lane_slice | 2_1_floorplan | 0.08 | 0.09 | 0.31 |
| . | flow | lane_slice | 2_2_floorplan_macro | 0.09 | 0.08 | 0.29 |
| . | flow | lane_slice | 2_3_floorplan_tapcell | 0.08 | 0.08 | 0.29 |
| . | flow | lane_slice | 2_4_floorplan_pdn | 0.07 | 0.07 | 0.30 |
| . | flow | lane_slice | 3_1_place_gp_skip_io | 0.08 | 0.10 | 0.30 |
| . | flow | lane_slice | 3_2_place_iop | 0.06 | 0.06 | 0.30 |
| . | flow | lane_slice | 3_3_place_gp | 0.10 | 0.12 | 0.40 |
| . | flow | lane_slice | 3_4_place_resized | 0.12 | 0.12 | 0.33 |
| . | flow | lane_slice | 3_5_place_dp | 0.10 | 0.10 | 0.32 |
| . | flow | lane_slice | 4_1_cts | 0.24 | 0.27 | 0.37 |
| . | flow | lane_slice | 5_1_grt | 1.40 | 2.58 | 0.52 |
| . | flow | lane_slice | 5_2_route | 8.91 | 17.02 | 3.22 |
| . | flow | lane_slice | 5_3_fillcell | 0.07 | 0.07 | 0.32 |
| . | flow | lane_slice | 6_1_fill | 0.07 | 0.07 | 0.31 |
| . | flow | lane_slice | 6_1_merge | 0.05 | 0.04 | 0.42 |
| . | flow | lane_slice | 6_report | 0.30 | 0.31 | 0.51 |
| . | flow | lane_slice | generate_abstract | 0.13 | 0.15 | 0.38 |
| . | flow | phy_core | 1_1_yosys_canonicalize | 0.02 | 0.02 | 0.10 |
| . | flow | phy_core | 1_2_yosys | 0.26 | 0.25 | 0.18 |
| . | flow | phy_core | 1_synth | 0.08 | 0.08 | 0.31 |
| . | flow | phy_core | 2_1_floorplan | 0.10 | 0.10 | 0.33 |
| . | flow | phy_core | 2_2_floorplan_macro | 0.07 | 0.07 | 0.30 |
| . | flow | phy_core | 2_3_floorplan_tapcell | 0.07 | 0.07 | 0.30 |
| . | flow | phy_core | 2_4_floorplan_pdn | 0.07 | 0.07 | 0.30 |
| . | flow | phy_core | 3_1_place_gp_skip_io | 0.10 | 0.20 | 0.31 |
| . | flow | phy_core | 3_2_place_iop | 0.07 | 0.07 | 0.30 |
| . | flow | phy_core | 3_3_place_gp | 0.12 | 0.22 | 0.43 |
| . | flow | phy_core | 3_4_place_resized | 0.16 | 0.21 | 0.35 |
| . | flow | phy_core | 3_5_place_dp | 0.10 | 0.10 | 0.35 |
| . | flow | phy_core | 4_1_cts | 0.29 | 0.42 | 0.46 |
| . | flow | phy_core | 5_1_grt | 0.86 | 2.75 | 0.68 |
| . | flow | phy_core | 5_2_route | 8.81 | 32.25 | 5.24 |
| . | flow | phy_core | 5_3_fillcell | 0.07 | 0.07 | 0.35 |
| . | flow | phy_core | 6_1_fill | 0.07 | 0.07 | 0.32 |
| . | flow | phy_core | 6_1_merge | 0.05 | 0.05 | 0.44 |
| . | flow | phy_core | 6_report | 0.64 | 0.70 | 0.74 |
| . | flow | phy_core | generate_abstract | 0.27 | 0.36 | 0.49 |
| . | flow | phy_logic | 1_1_yosys_canonicalize | 0.02 | 0.02 | 0.10 |
| . | flow | phy_logic | 1_2_yosys | 0.04 | 0.04 | 0.16 |
| . | flow | phy_logic | 1_synth | 0.08 | 0.08 | 0.30 |
| . | flow | phy_logic | 2_1_floorplan | 0.07 | 0.07 | 0.30 |
| . | flow | phy_logic | 2_2_floorplan_macro | 0.06 | 0.06 | 0.29 |
| . | flow | phy_logic | 2_3_floorplan_tapcell | 0.07 | 0.07 | 0.29 |
| . | flow | phy_logic | 2_4_floorplan_pdn | 0.08 | 0.08 | 0.31 |
| . | flow | phy_logic | 3_1_place_gp_skip_io | 0.47 | 0.86 | 0.37 |
| . | flow | phy_logic | 3_2_place_iop | 0.07 | 0.07 | 0.30 |
| . | flow | phy_logic | 3_3_place_gp | 0.57 | 1.03 | 0.88 |
| . | flow | phy_logic | 3_4_place_resized | 0.12 | 0.13 | 0.33 |
| . | flow | phy_logic | 3_5_place_dp | 0.20 | 0.20 | 0.50 |
| . | flow | phy_logic | 4_1_cts | 0.19 | 0.21 | 0.55 |
| . | flow | phy_logic | 5_1_grt | 1.30 | 1.62 | 1.31 |
| . | flow | phy_logic | 5_2_route | 14.34 | 55.49 | 5.58 |
| . | flow | phy_logic | 5_3_fillcell | 0.13 | 0.13 | 0.57 |
| . | flow | phy_logic | 6_1_fill | 0.09 | 0.09 | 0.38 |
| . | flow | phy_logic | 6_1_merge | 0.14 | 0.14 | 0.56 |
| . | flow | phy_logic | 6_report | 1.08 | 1.10 | 0.98 |
| . | flow_slice | lane_slice | 1_1_yosys_canonicalize | 0.03 | 0.03 | 0.10 |
| . | flow_slice | lane_slice | 1_2_yosys | 0.18 | 0.18 | 0.17 |
| . | flow_slice | lane_slice | 1_synth | 0.12 | 0.11 | 0.30 |
| . | flow_slice | lane_slice | 2_1_floorplan | 0.12 | 0.13 | 0.31 |
| . | flow_slice | lane_slice | 2_2_floorplan_macro | 0.11 | 0.11 | 0.29 |
| . | flow_slice | lane_slice | 2_3_floorplan_tapcell | 0.08 | 0.08 | 0.29 |
| . | flow_slice | lane_slice | 2_4_floorplan_pdn | 0.10 | 0.10 | 0.30 |
| . | flow_slice | lane_slice | 3_1_place_gp_skip_io | 0.32 | 0.65 | 0.30 |
| . | flow_slice | lane_slice | 3_2_place_iop | 0.11 | 0.11 | 0.30 |
| . | flow_slice | lane_slice | 3_3_place_gp | 0.25 | 0.49 | 0.40 |
| . | flow_slice | lane_slice | 3_4_place_resized | 0.19 | 0.21 | 0.33 |
| . | flow_slice | lane_slice | 3_5_place_dp | 0.12 | 0.12 | 0.32 |
| . | flow_slice | lane_slice | 4_1_cts | 0.35 | 0.38 | 0.37 |
| . | flow_slice | lane_slice | 5_1_grt | 1.29 | 3.13 | 0.53 |
| . | flow_slice | lane_slice | 5_2_route | 6.90 | 19.54 | 3.73 |
| . | flow_slice | lane_slice | 5_3_fillcell | 0.09 | 0.09 | 0.32 |
| . | flow_slice | lane_slice | 6_1_fill | 0.11 | 0.11 | 0.31 |
| . | flow_slice | lane_slice | 6_1_merge | 0.05 | 0.05 | 0.42 |
| . | flow_slice | lane_slice | 6_report | 0.39 | 0.42 | 0.52 |
| . | flow_slice | lane_slice | generate_abstract | 0.14 | 0.19 | 0.38 |

### Detailed-routing passes

| Part | Bench | Level | Pass | Violations after it | Minutes |
|---|---|---|---|---|---|
| . | flow | lane_slice | 0 | 1,088 | 2.5 |
| . | flow | lane_slice | 1 | 132 | 2.5 |
| . | flow | lane_slice | 2 | 56 | 1.1 |
| . | flow | lane_slice | 3 | 1 | 0.3 |
| . | flow | lane_slice | 4 | 1 | 0.0 |
| . | flow | lane_slice | 5 | 0 | 0.8 |
| . | flow | phy_core | 0 | 2,264 | 2.8 |
| . | flow | phy_core | 1 | 268 | 2.9 |
| . | flow | phy_core | 2 | 164 | 1.1 |
| . | flow | phy_core | 3 | 3 | 0.4 |
| . | flow | phy_core | 4 | 2 | 0.1 |
| . | flow | phy_core | 5 | 2 | 0.1 |
| . | flow | phy_core | 6 | 0 | 0.6 |
| . | flow | phy_logic | 0 | 782 | 6.2 |
| . | flow | phy_logic | 1 | 64 | 7.5 |
| . | flow | phy_logic | 2 | 21 | 0.2 |
| . | flow | phy_logic | 3 | 0 | 0.1 |
| . | flow_slice | lane_slice | 0 | 1,088 | 2.0 |
| . | flow_slice | lane_slice | 1 | 132 | 1.9 |
| . | flow_slice | lane_slice | 2 | 56 | 0.8 |
| . | flow_slice | lane_slice | 3 | 1 | 0.5 |
| . | flow_slice | lane_slice | 4 | 1 | 0.0 |
| . | flow_slice | lane_slice | 5 | 0 | 0.5 |

## Figures before and after

Every row's figure at every corner in the clean-clone run at d206e9d (before) and at 16dea65 (after), from their `values.csv` files by `python3 benches/compare_values.py`. All are from the schematic, the link model or the routed logic, as in the README. The ngspice benches are deterministic, so any change is a change of method. The deskew figures moved by at most 0.053 ps, because the deskew bench reads the first code of each burst one clock period earlier (`doc/notes/deskew-bench-delay-bound.md`). The word windows' transmit figures moved by 0.01 to 0.02 ps with their replayed clocks (`doc/notes/bench-smoothed-sources.md`). At ss with wires doubled the logic trained the lane one code lower, which moved `lane_sample_offset_wire2` from 1.65 to 3.32 ps and `timing_margin_wire2` from 0.1906 to 0.1884 UI (`doc/notes/lane-wire2-trained-code.md`). The last three rows are new.

| Row | Corner | Before | After | Change | Unit |
|---|---|---|---|---|---|
| lane_eye_height | tt | 463.78 | 463.78 | same | mV |
| lane_eye_height | ss | 299.35 | 299.35 | same | mV |
| lane_eye_height | ff | 646.74 | 646.74 | same | mV |
| lane_eye_width | tt | 0.8666 | 0.8666 | same | UI |
| lane_eye_width | ss | 0.7115 | 0.7115 | same | UI |
| lane_eye_width | ff | 0.9378 | 0.9378 | same | UI |
| lane_prbs_tt | tt | 0 | 0 | same |  |
| lane_bits_tt | tt | 171 | 171 | same |  |
| lane_prbs | tt | 0 | 0 | same |  |
| lane_prbs | ss | 0 | 0 | same |  |
| lane_prbs | ff | 0 | 0 | same |  |
| lane_bits | tt | 171 | 171 | same |  |
| lane_bits | ss | 171 | 171 | same |  |
| lane_bits | ff | 171 | 171 | same |  |
| lane_energy | tt | 0.1981 | 0.1981 | same | pJ/bit |
| model_eye_height_agreement | tt | 4.38 | 4.38 | same | % |
| model_eye_height_agreement | ss | 6.12 | 6.12 | same | % |
| model_eye_height_agreement | ff | 0.01 | 0.01 | same | % |
| model_eye_width_agreement | tt | 7.74 | 7.74 | same | % |
| model_eye_width_agreement | ss | 18.19 | 18.19 | same | % |
| model_eye_width_agreement | ff | 4.83 | 4.83 | same | % |
| lane_eye_height_wire2 | ss wscale=2 | 264.73 | 264.71 | -0.02 (-0.01 %) | mV |
| lane_eye_width_wire2 | ss wscale=2 | 0.6457 | 0.6457 | same | UI |
| flow_setup | tt | 0.0117 | 0.0117 | same | ns |
| flow_hold | tt | 0.0039 | 0.0039 | same | ns |
| flow_route | tt | 0 | 0 | same |  |
| flow_electrical | tt | 4 | 4 | same |  |
| flow_derate | tt | 5 | 5 | same | % |
| flow_gearbox_clock | tt | 0.5 | 0.5 | same | ns |
| flow_core_clock | tt | 2 | 2 | same | ns |
| channel_loss | tt | 2.1716 | 2.1716 | same | dB |
| channel_pulse | tt | 0.7199 | 0.7199 | same | % |
| channel_pulse | ss | 0.7424 | 0.7424 | same | % |
| channel_pulse | ff | 0.8259 | 0.8259 | same | % |
| cold_training | tt | 13.15 | 13.15 | same | us |
| cold_training | ss | 13.15 | 13.15 | same | us |
| cold_training | ff | 13.15 | 13.15 | same | us |
| wake | tt | 0.46 | 0.46 | same | us |
| wake | ss | 0.46 | 0.46 | same | us |
| wake | ff | 0.46 | 0.46 | same | us |
| timing_margin | tt | 0.3969 | 0.3969 | same | UI |
| timing_margin | ss | 0.2804 | 0.2804 | same | UI |
| timing_margin | ff | 0.575 | 0.575 | same | UI |
| sort_errors | tt | 0 | 0 | same |  |
| sort_errors | ss | 0 | 0 | same |  |
| sort_errors | ff | 0 | 0 | same |  |
| sort_bits | tt | 6.4e+09 | 6.4e+09 | same |  |
| sort_bits | ss | 6.4e+09 | 6.4e+09 | same |  |
| sort_bits | ff | 6.4e+09 | 6.4e+09 | same |  |
| timing_margin_wire2 | ss wscale=2 | 0.1906 | 0.1884 | -0.0022 (-1.15 %) | UI |
| loopback_eye_height | tt | 438.46 | 438.46 | same | mV |
| loopback_eye_height | ss | 265.71 | 265.71 | same | mV |
| loopback_eye_height | ff | 586.66 | 586.66 | same | mV |
| loopback_eye_width | tt | 0.9119 | 0.9119 | same | UI |
| loopback_eye_width | ss | 0.7827 | 0.7827 | same | UI |
| loopback_eye_width | ff | 0.9687 | 0.9687 | same | UI |
| loopback_prbs | tt | 0 | 0 | same |  |
| loopback_prbs | ss | 0 | 0 | same |  |
| loopback_prbs | ff | 0 | 0 | same |  |
| loopback_bits | tt | 133 | 133 | same |  |
| loopback_bits | ss | 133 | 133 | same |  |
| loopback_bits | ff | 133 | 133 | same |  |
| loopback_eye_height_wire2 | ss wscale=2 | 222.01 | 222.01 | same | mV |
| loopback_eye_width_wire2 | ss wscale=2 | 0.7287 | 0.7287 | same | UI |
| deskew_step | tt | 1.436 | 1.436 | same | ps |
| deskew_step | ss | 2.004 | 2.022 | +0.018 (+0.90 %) | ps |
| deskew_step | ff | 1.292 | 1.292 | same | ps |
| deskew_monotonic | tt | 0.812 | 0.812 | same | ps |
| deskew_monotonic | ss | 0.522 | 0.519 | -0.003 (-0.57 %) | ps |
| deskew_monotonic | ff | 0.852 | 0.852 | same | ps |
| deskew_range | tt | 156.951 | 156.953 | +0.002 (+0.00 %) | ps |
| deskew_range | ss | 212.506 | 212.526 | +0.02 (+0.01 %) | ps |
| deskew_range | ff | 126.912 | 126.914 | +0.002 (+0.00 %) | ps |
| deskew_step_wire2 | ss wscale=2 | 3.456 | 3.453 | -0.003 (-0.09 %) | ps |
| deskew_range_wire2 | ss wscale=2 | 235.451 | 235.504 | +0.053 (+0.02 %) | ps |
| slicer_offset | tt | 23.2 | 23.2 | same | mV |
| slicer_offset | ss | 23.3 | 23.3 | same | mV |
| slicer_offset | ff | 23.2 | 23.2 | same | mV |
| slicer_seeds | tt | 30 | 30 | same |  |
| slicer_seeds | ss | 30 | 30 | same |  |
| slicer_seeds | ff | 30 | 30 | same |  |
| logic_bench | tt | 0 | 0 | same |  |
| logic_checks | tt | 6278 | 6278 | same |  |
| logic_reset | tt | 0 | 0 | same |  |
| flow_slice_setup | tt | 0.0117 | 0.0117 | same | ns |
| flow_slice_hold | tt | 0.0136 | 0.0136 | same | ns |
| flow_slice_route | tt | 0 | 0 | same |  |
| driver_pullup | tt | 49.6406 | 49.6406 | same | ohm |
| driver_pullup | ss | 59.8116 | 59.8116 | same | ohm |
| driver_pullup | ff | 41.4312 | 41.4312 | same | ohm |
| driver_pulldown | tt | 49.6841 | 49.6841 | same | ohm |
| driver_pulldown | ss | 58.8575 | 58.8575 | same | ohm |
| driver_pulldown | ff | 41.8293 | 41.8293 | same | ohm |
| driver_resistor_share | tt | 85.6151 | 85.6151 | same | % |
| driver_resistor_share | ss | 81.7077 | 81.7077 | same | % |
| driver_resistor_share | ff | 87.1928 | 87.1928 | same | % |
| clkrx_settle | tt | 1.375 | 1.375 | same | ns |
| clkrx_settle | ss | 1.625 | 1.625 | same | ns |
| clkrx_settle | ff | 1 | 1 | same | ns |
| clkrx_duty | tt | 1.2283 | 1.2283 | same | ps |
| clkrx_duty | ss | 1.68455 | 1.68455 | same | ps |
| clkrx_duty | ff | 0.73297 | 0.73297 | same | ps |
| lane_sample_offset | tt | 4.55 | 4.55 | same | ps |
| lane_sample_offset | ss | 2.9 | 2.9 | same | ps |
| lane_sample_offset | ff | 1.99 | 1.99 | same | ps |
| divider_order | tt | 0 | 0 | same |  |
| divider_order | ss | 0 | 0 | same |  |
| divider_order | ff | 0 | 0 | same |  |
| divider_order_bits | tt | 192 | 192 | same |  |
| divider_order_bits | ss | 192 | 192 | same |  |
| divider_order_bits | ff | 200 | 200 | same |  |
| deskew_code0_delay | tt | 50.74 | 50.737 | -0.003 (-0.01 %) | ps |
| deskew_swing | tt | 102.13 | 102.13 | same | % |
| deskew_swing | ss | 101.28 | 101.28 | same | % |
| deskew_swing | ff | 102.59 | 102.59 | same | % |
| word_rx_input_max | tt | 18.25 | 18.25 | same | ps |
| word_rx_input_max | ss | 10.03 | 10.03 | same | ps |
| word_rx_input_max | ff | 23.02 | 23.02 | same | ps |
| word_rx_input_min | tt | 13.21 | 13.21 | same | ps |
| word_rx_input_min | ss | 19.24 | 19.24 | same | ps |
| word_rx_input_min | ff | 10.04 | 10.04 | same | ps |
| word_tx_output_max | tt | 62.16 | 62.15 | -0.01 (-0.02 %) | ps |
| word_tx_output_max | ss | 10 | 9.99 | -0.01 (-0.10 %) | ps |
| word_tx_output_max | ff | 93.61 | 93.61 | same | ps |
| word_tx_output_min | tt | 25.35 | 25.36 | +0.01 (+0.04 %) | ps |
| word_tx_output_min | ss | 49.59 | 49.61 | +0.02 (+0.04 %) | ps |
| word_tx_output_min | ff | 10.03 | 10.03 | same | ps |
| word_rx_transition | tt | 46.27 | 46.27 | same | ps |
| word_rx_transition | ss | 0.57 | 0.57 | same | ps |
| word_rx_transition | ff | 70.79 | 70.79 | same | ps |
| deskew_code0_delay_wire2 | ss wscale=2 | 75.995 | 75.942 | -0.053 (-0.07 %) | ps |
| lane_sample_offset_wire2 | ss wscale=2 | 1.65 | 3.32 | +1.67 (+101.21 %) | ps |
| clock_duty_error_wire2 | ss wscale=2 | 0.444 | 0.444 | same | ps |
| channel_loss_alone | tt | not run | 2.1716 | missing | dB |
| loopback_eye_height_ss | ss | not run | 265.71 | missing | mV |
| deskew_step_ss | ss | not run | 2.022 | missing | ps |
