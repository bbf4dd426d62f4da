# Lane run: CPU time

The first complete lane deck held 3,262 BSIM-CMG devices. Its first 0.6 ns took 108 s of CPU at tt (1,278 time points, 4,001 iterations, about 27 ms an iteration), so a 17 ns run would have taken about 45 minutes a corner. The KLU solver saved 12 % and device bypass nothing, because the time goes into evaluating the devices, not into the matrix.

Two changes cut the device count. The neighbours' serialisers were replaced by serial PRBS7 streams into their own predrivers and drivers, lined up with the victim's serialiser edges from the calibration run, and their clock load is kept on `txclk` by one more `ckload`. The clock-path calibration runs the clock lane alone (clock transmitter, line, `clkrx`, `clkspine`, `dsk_line`, `ckgen`, slicer and divider loads) instead of the whole lane.

A maximum time step of 1 ps in place of 0.5 ps moved the sampling phases of the clock-path calibration by 0.25 ps and halved its time, so the lane decks use 1 ps. The lane run at tt then took 18,425 time points and 66,049 iterations, and a whole `.ci/run` in a clean clone took 30 minutes on an otherwise idle 8-core machine (37 with other runs beside it), most of it the four lane runs (tt, ss, ff and ss with doubled wires). The deskew line is still a third of the lane's devices, and a segmented decode that would cut it is described in `rxclk-dsk-line-segmented.md`.
