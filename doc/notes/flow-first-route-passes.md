# First detailed-routing passes of the three levels

Each level was run with `flow/run.sh slice`, `flow/run.sh core` or `flow/run.sh top` into a folder of its own on 4 threads, one level at a time, while one other run of 4 threads shared the 8-core machine for most of each (load average 4 to 8). The figures before the changes come from the run of commit 74b96de, where the slice and the core ran side by side on 4 threads each, then the top. A pass's minutes and violations are as the detailed router prints them at its end, the wall time runs from the level's synthesis to its last step, and the peak is the largest resident size of any step.

## Slice

| Run | Violations after each pass | Minutes of each pass | Routing step | Level | Peak |
|---|---|---|---|---|---|
| 74b96de | 1,311, 220, 92, 1, 1, 0 | 1.57, 1.63, 0.98, 0.58, 0.00, 0.32 | 5.94 min | 9.1 min | 3.14 GB |
| pins 6 tracks apart, density 0.50 | 1,248, 163, 77, 6, 1, 1, 0 | 1.47, 1.48, 0.68, 0.40, 0.05, 0.02, 0.55 | 5.42 min | 8.3 min | 3.54 GB |
| as above, M2 derated by 0.6 | 1,023, 82, 21, 0 | 1.35, 1.58, 0.48, 0.15 | 4.27 min | 7.7 min | 2.93 GB |

The slice with the three settings met setup and hold at both corners in its own routed timing (`flow/slice_timing.tcl`): setup +17.7 ps (`tx_word_edge`) at the slow corner, hold +13.6 ps (`clk_core`) at the fast corner, against +13.0 ps and +14.4 ps at 74b96de.

## Core

| Run | Violations after each pass | Minutes of each pass | Routing step | Level | Peak |
|---|---|---|---|---|---|
| 74b96de | 2,234, 165, 120, 8, 1, 1, 0 | 2.72, 3.05, 0.77, 0.43, 0.02, 0.00, 0.32 | 8.08 min | 12.1 min | 4.74 GB |
| side pins in bands, M2 derated by 0.6 | 1,797, 191, 85, 1, 1, 0 | 2.53, 3.23, 1.18, 0.70, 0.07, 0.37 | 8.97 min | 14.0 min | 4.76 GB |
| side pins in bands | 2,367, stopped | 3.08 | | | |
| M2 derated by 0.6 | 1,666, 142, 107, 2, 1, 1, 0 | 2.57, 2.97, 0.92, 0.47, 0.13, 0.10, 0.40 | 8.46 min | 13.2 min | 4.84 GB |

None of the three attempts shortened the core, so it keeps the configuration of 74b96de (`doc/notes/flow-core-side-pin-bands.md`, `doc/notes/flow-first-pass-m2-line-ends.md`). Its 8-minute aim is missed, at 12.1 minutes.

## Top

| Run | Violations after each pass | Minutes of each pass | Routing step | Level | Peak |
|---|---|---|---|---|---|
| first run of the repaired flow | 813, 148, 40, 0 | 7.90, 10.17, 0.58, 0.40 | 19.41 min | 24.0 min | 6.22 GB |
| attempt 1: M2 derated by 0.6, with the slice's derate and pins (in bench `flow`) | 1,032, 213, 48, 3, 3, 0 | 8.90, 9.50, 0.65, 0.30, 0.02, 0.15 | 19.94 min | 24.4 min | 6.75 GB |
| the flow before attempt 2, no derate at the top (in bench `flow`) | 981, 125, 30, 0 | 8.65, 9.92, 0.53, 0.22 | 19.70 min | 26.4 min | 6.71 GB |
| attempt 2: the repair after placement estimates signal wires on M6 and M7 | 946, 156, 46, 1, 1, 0 | 8.15, 9.28, 0.57, 0.48, 0.02, 0.17 | 19.10 min | 23.8 min | 6.52 GB |
| attempt 3: the top's own M5 stripes every 8.64 µm | 786, 52, 20, 2, 2, 0 | 7.15, 9.08, 0.25, 0.18, 0.08, 0.25 | 17.32 min | 23.0 min | 6.01 GB |
| attempt 3 with the band of rows under the core (in bench `flow`) | 782, 64, 21, 0 | 6.03, 6.80, 0.17, 0.05 | 13.38 min | 18.2 min | 5.45 GB |

The top's router spends its time over the whole outline, not at a few places: in each pass every tenth of the boxes took 30 to 80 s, including the first fifth of the first pass, which found no violation. With M2 derated, the global router moved 114,000 µm of demand from M2 to M4 and M6, the first pass's M2 shorts and keep-outs fell from 184 to 53, and the M4 keep-outs rose from 173 to 405, at the blocks' M4 and M5 pins. The passes took as long as before, and the top runs without the derate.

The last four rows ran from the same slice and core results, the top on 4 threads. The third and fourth rows ran side by side, and the fifth beside the slice and the core of the sixth, on 2 threads each, so each had about 8 threads on the 8 cores. The sixth ran alone once the slice and the core were done.
- Attempt 2: the top's repair after placement inserted 7,809 buffers in 1,070 nets with the kit's signal estimate, which averages M2 to M7 (32 ohm/µm). The wires between the blocks can only take M6 and M7 over the slices, so the attempt gave that repair the M6 and M7 estimate (12 ohm/µm). It inserted 7,053 buffers, the routing step was 3 % shorter, and the flat timing counted 205 electrical violations against 195. It was not kept.
- Attempt 3: the detailed router's region query held 97,078 V3 and V4 cuts and 145,617 V2 cuts, most of them in the stacks that join each of the top's M2 rails to its M5 stripes every 2.16 µm. With a stripe every 8.64 µm, the first pass took 7.15 minutes against 8.65 and left 786 violations against 981, and the routing step took 17.3 minutes against 19.7. Every flat figure stayed the same, the electrical count at 193. The top's static drop rose to 5.2 mV, within its 14 mV target. It was kept.
- The band of rows under the core (`doc/notes/flow-electrical-checks.md`) let the repair's buffers stand under the wires they split. The top's global routing took 1.8 minutes against 3.4, and its first two passes 12.8 minutes. That run had the machine to itself, so part of the gain is the load.

The top's 12-minute aim is missed, at 18.2 minutes, after three recorded attempts. Its wire is 288,000 µm, about half of it on M2, in 1,775 nets between the core and 18 slices spread over 909 µm. The aim would need the wire, or the 7,800 buffers on it, cut by about a third.

## Bench flow

Bench `flow` with the top's M2 derated as well (`signoff sim signoff/lane.toml flow --corner tt`, 4 threads) routed every level with 0 violations and timed the assembled logic flat with setup +18.2 ps and hold +9.9 ps, with the 5 % derate. Its levels took 45.9 minutes: the slice 12.0 and the core 21.4 on 2 threads each, side by side, then the top 24.4 on 4. That is about 66 minutes at CI's 1.44, against 30.

Bench `flow` with the band of rows under the core and the top's M5 stripes every 8.64 µm (`benches/flow.py` into a run folder of its own, 4 threads, at 5097f89) routed every level with 0 violations and timed the assembled logic flat with setup +11.7 ps and hold +3.9 ps, and 4 electrical violations. Its levels took 40.6 minutes: the slice 12.6 and the core 21.8 on 2 threads each, side by side beside another run of 4 threads, then the top 18.8 on 4 with the machine to itself.
