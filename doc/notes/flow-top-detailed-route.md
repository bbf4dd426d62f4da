# Top detailed routing over the memory budget

The first top run to reach detailed routing (bench `flow`, flow at commit bce353b) finished global routing with 338,411 µm of wire and no overflow, in 5 minutes and 1.8 GB. OpenROAD's detailed router then held 7.0 GB after the first tenth of its first pass, reported 42 nets that it could not route (DRT-0255), and grew to 18.0 GB about 11 minutes in, when it was stopped, because the machine is shared and a flow step may use 12 GB. The first failing route boxes lie between 31.9 and 35.9 µm from the die's bottom edge, just above the slices' top edge at 32.4 µm, and the nets include the leaf nets of the `tx_word_clk` tree, so the router cannot reach the slices' core-side pins there. Those pins sit on M5 at the slice's top edge, under the top's M6 stripes, and the slice's abstract blocks M2 to M5 up to that edge.

This is not mended yet. Things to try, in order: the slice's core-side pins on M4 with a halo above the slice kept free of the top's stripes, a `MACRO_PLACE_HALO` and `MACRO_ROWS_HALO_Y` above the slices wide enough for pin access, and the top's detailed routing on fewer threads to see whether the memory follows the failing nets.

Cause found: the 42 unroutable nets ran to slice pins that lay off the top's routing grid, on every other slice, because the 50 µm pitch is not a whole number of M5 tracks (`doc/notes/flow-slice-pins-off-grid.md`). With the slice at 49.968 µm the router reported no pin off the grid.

With the pins on the grid, the word clock taken at each lane and the core's cells kept in their window, the top ran again (4 threads, alone on the machine). It reached detailed routing after 7.5 minutes with 338,594 µm of global route and no overflow (pin access 154 s instead of 269 s). The detailed router's first pass took 20 minutes and left 13,558 violations, most of them on M2 and M3 (end-of-line keep-out, shorts and spacing); the second and third passes took about 12 minutes each and left 1,941 and 1,530. Its memory rose to 10.4 GB within the first fifth of the first pass and stayed near 15 to 16.6 GB after it. The run was stopped after 57 minutes of detailed routing, so the top still has no routed layout, and bench `flow`, which would spend over an hour in CI beside the benches, stays out of the sign-off configuration. Why this router needs this much memory and time for a design whose global route uses 6.6 % of the tracks is not known yet; the next things to try are a narrower top (the strip above the slices outside the core's window holds only buffers), fewer routing layers for the short nets, and the router's own worker and iteration settings.

One experiment after that run: the same logic and slice in a top 62.64 µm tall instead of 82.62 µm, with a core window of 300 µm (24 % less area, `flow/run.sh top TOP_HEIGHT=62.64 CORE_WINDOW_UM=300`, 4 threads, alone). Hold repair met with 207 buffers. The detailed router's first pass took 14.1 minutes instead of 20.2 and left 12,818 violations, and its memory reached 16.9 GB, with the same jump of about 6 GB in the second tenth of the pass. The pass time follows the area, and the memory does not. The run was stopped in the second pass.

## Where the router spends its time and memory

The first pass was run again on the same globally routed top, 8 threads, with the router printing each worker's box and time. Of 3,870 worker-seconds, 2,762 went to the core's 200 µm window (x from 327 to 527 µm) and 1,295 to the 50 µm at the clock lane's place alone, where a worker of 4 by 4 µm took up to 14 s; a worker over the strip outside the window took about 0.3 s. So the time follows the core's cells, not the area. The memory rose by about 7 GB while the workers of the first checkerboard crossed the core, and did not fall after. The router builds all the workers of a batch before it runs them and ends them only when the batch is done (read in the detailed router's source), so each batch holds the state of every worker in it at once, and one batch of the first checkerboard holds the whole core. The same pass with glibc limited to two malloc arenas (`MALLOC_ARENA_MAX=2`) held 10.2 GB at a fifth of the pass, as without the limit, so the memory is the workers' own and not the allocator's.

Attempts on the budget (each the flow's top on the same slice, 4 threads, alone on the machine unless said):

| Run | Change | First pass | Routed | Peak memory, as the router prints it |
|---|---|---|---|---|
| 1 | core at 55 % in a window 200 µm wide (the floorplan above) | 20.2 min, 13,558 violations | stopped after 57 min, 1,530 violations | 16.6 GB |
| 2 | top 62.64 µm tall, window 300 µm | 14.1 min, 12,818 violations | stopped in the second pass | 16.9 GB |
| 3 | core at 35 % in a window 300 µm wide | 12.6 min, 10,321 violations | 0 violations after 6 passes (10,321, 910, 605, 23, 1, 0), 32.4 min of detailed routing | 18.1 GB |
| 4 | as 3, with one tie cell for all 3,563 tied set pins of the core's registers (`SKIP_REPAIR_TIE_FANOUT`) | 13.9 GB at a fifth of the pass, against 12.2 GB in run 3 | stopped | over run 3 |
| 5 | as 3, with the repair margins of `doc/notes/flow-top-routed-margins.md` | 12.8 min, 9,929 violations | 0 violations after 5 passes (9,929, 866, 494, 5, 0), 30.3 min of detailed routing, 40.1 min for the top level in all | 17.9 GB |
| 6 | as 5, with 40 ps of hold margin (2,347 hold buffers), placement taken from run 5 | 11.8 min, 9,802 violations | 0 violations after 7 passes, 31.6 min of detailed routing, 42.9 min for the top level in all, counting run 5's steps to placement | 18.2 GB |

Run 3's floorplan is now the flow's (`flow/config.mk`). It is the first top that routed, but both levels still take about 50 minutes on 4 threads (the slice about 10, the top 40 to 43 in runs 5 and 6), against the plan's 30, and the router's 18.2 GB in run 6 (18.7 GB for the whole step, as bench `flow` counts it) is over the plan's 12 GB a step. Six recorded runs have not brought either within budget, so bench `flow` stays out of the sign-off configuration and its rows stay in `signoff/pending` with the routed figures. What would: fewer cells in the core, whose 3,557 registers with asynchronous reset use the kit's only resettable flip-flop, each with a tie cell on its set pin (3,563 tie cells in all), while many of them hold data that no reset needs; or a core hardened as a block of its own, which the plan does not have.
