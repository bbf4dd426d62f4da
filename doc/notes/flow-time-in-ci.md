# The flow's time beside the other benches in CI

Bench `flow` runs the slice and the core side by side on 2 threads each, then the top on 4.

Alone, in one `signoff sim signoff/lane.toml flow --corner tt` run at commit 8cecdcb, its three levels took 38.1 minutes: the slice 11.9, the core 17.4 and the top 20.7. In the clean-clone CI run of the same commit they took 54.9 minutes, because the other benches ran their ngspice parts side by side and held the machine's load at 10 to 12 on its 8 cores. Two later clean-clone runs of the landed commit on a machine of the same kind ran past the bench's 60-minute time-out, so CI's verdict turned on the machine's load.

Two changes keep the verdict the same on every run:
- Every bench starts its ngspice runs one at a time (`jobs = "1"` in `signoff/lane.toml`, passed as `--jobs` to each bench with parts), so that the load in a whole run stays near the eight runs that signoff starts, plus the flow's threads. The count is fixed in the configuration and never read from the machine.
- The bench's time-out is 90 minutes, above the slowest run seen. The flow's own budget stays 30 minutes in a whole CI run, and the miss stands as item `flow-time` in `signoff/pending`.

The levels' own times alone on 4 threads, with each detailed-routing pass, are in `doc/notes/flow-first-route-passes.md`. The repairs of the flat timing (the slew limit repaired at every level, the slices' hold allowance) add buffers at each level and so add routing time: the run of the three levels by hand before the slices' input allowance took 53.1 minutes (the slice 16.9 and the core 23.1 side by side on 2 threads, the top 30.0 on 4). In the clean-clone CI run at fd5a5c0, with every bench's parts one at a time, the slice took 21.1 minutes and the core 27.8 side by side, the top 33.6, and the bench 63.1 minutes in all, over the 60-minute time-out it had before.

In the clean-clone CI run at d206e9d, with the band of rows under the core and the top's M5 stripes every 8.64 µm (`doc/notes/flow-first-route-passes.md`), the slice took 18.5 minutes and the core 28.7 side by side, the top 23.5, and the bench 53.4 minutes in all, still over its 30.

In the clean-clone CI run at 16dea65 the core ran on 4 threads beside the slice on 2, and every other bench at nice 10. The slice took 12.8 minutes and the core 12.9 side by side, the top 19.6, and the bench 34.0 minutes in all, with the same figures as before. It is still over its 30, by the top's own time.
