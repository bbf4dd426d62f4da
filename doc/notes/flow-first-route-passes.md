# First detailed-routing passes of the three levels

Each level was run with `flow/run.sh slice`, `flow/run.sh core` or `flow/run.sh top` into a folder of its own on 4 threads, one level at a time, while one other run of 4 threads shared the 8-core machine for most of each (load average 4 to 8). The figures before the changes come from the run of commit ee6e8d7, where the slice and the core ran side by side on 4 threads each, then the top. A pass's minutes and violations are as the detailed router prints them at its end, the wall time runs from the level's synthesis to its last step, and the peak is the largest resident size of any step.

## Slice

| Run | Violations after each pass | Minutes of each pass | Routing step | Level | Peak |
|---|---|---|---|---|---|
| ee6e8d7 | 1,311, 220, 92, 1, 1, 0 | 1.57, 1.63, 0.98, 0.58, 0.00, 0.32 | 5.94 min | 9.1 min | 3.14 GB |
| pins 6 tracks apart, density 0.50 | 1,248, 163, 77, 6, 1, 1, 0 | 1.47, 1.48, 0.68, 0.40, 0.05, 0.02, 0.55 | 5.42 min | 8.3 min | 3.54 GB |
| as above, M2 derated by 0.6 (64e020c) | 1,023, 82, 21, 0 | 1.35, 1.58, 0.48, 0.15 | 4.27 min | 7.7 min | 2.93 GB |

The slice at 64e020c met setup and hold at both corners in its own routed timing (`flow/slice_timing.tcl`): setup +17.7 ps (`tx_word_edge`) at the slow corner, hold +13.6 ps (`clk_core`) at the fast corner, against +13.0 ps and +14.4 ps at ee6e8d7.

## Core

| Run | Violations after each pass | Minutes of each pass | Routing step | Level | Peak |
|---|---|---|---|---|---|
| ee6e8d7 | 2,234, 165, 120, 8, 1, 1, 0 | 2.72, 3.05, 0.77, 0.43, 0.02, 0.00, 0.32 | 8.08 min | 12.1 min | 4.74 GB |
| side pins in bands, M2 derated by 0.6 | 1,797, 191, 85, 1, 1, 0 | 2.53, 3.23, 1.18, 0.70, 0.07, 0.37 | 8.97 min | 14.0 min | 4.76 GB |
| side pins in bands | 2,367, stopped | 3.08 | | | |
| M2 derated by 0.6 | 1,666, 142, 107, 2, 1, 1, 0 | 2.57, 2.97, 0.92, 0.47, 0.13, 0.10, 0.40 | 8.46 min | 13.2 min | 4.84 GB |

None of the three attempts shortened the core, so it keeps the configuration of ee6e8d7 (`doc/notes/flow-core-side-pin-bands.md`, `doc/notes/flow-first-pass-m2-line-ends.md`). Its 8-minute aim is missed, at 12.1 minutes.

## Top

| Run | Violations after each pass | Minutes of each pass | Routing step | Level | Peak |
|---|---|---|---|---|---|
| ee6e8d7 | 813, 148, 40, 0 | 7.90, 10.17, 0.58, 0.40 | 19.41 min | 24.0 min | 6.22 GB |
| M2 derated by 0.6, with the slice of 64e020c (435c813, in bench `flow`) | 1,032, 213, 48, 3, 3, 0 | 8.90, 9.50, 0.65, 0.30, 0.02, 0.15 | 19.94 min | 24.4 min | 6.75 GB |

The top's router spends its time over the whole outline, not at a few places: in each pass every tenth of the boxes took 30 to 80 s, including the first fifth of the first pass, which found no violation. With M2 derated, the global router moved 114,000 µm of demand from M2 to M4 and M6, the first pass's M2 shorts and keep-outs fell from 184 to 53, and the M4 keep-outs rose from 173 to 405, at the blocks' M4 and M5 pins. The passes took as long as before. The derate stays, because bench `flow` passed with it, and the top's 12-minute aim is missed, at 24.0 minutes.

## Bench flow

Bench `flow` at 435c813 (`signoff sim signoff/lane.toml flow --corner tt`, 4 threads) routed every level with 0 violations and timed the assembled logic flat with setup +18.2 ps and hold +9.9 ps, with the 5 % derate. Its levels took 45.9 minutes: the slice 12.0 and the core 21.4 on 2 threads each, side by side, then the top 24.4 on 4. That is about 66 minutes at CI's 1.44, against 30.
