# Lane run: CPU time

The first complete lane deck held 3,262 BSIM-CMG devices. Its first 0.6 ns took 108 s of CPU at tt (1,278 time points, 4,001 iterations, about 27 ms an iteration), so a 17 ns run would have taken about 45 minutes a corner. The KLU solver saved 12 % and device bypass nothing, because the time goes into evaluating the devices, not into the matrix.

Two changes cut the device count. The neighbours' serialisers were replaced by serial PRBS7 streams into their own predrivers and drivers, lined up with the victim's serialiser edges from the calibration run, and their clock load is kept on `txclk` by one more `ckload`. The clock-path calibration runs the clock lane alone (clock transmitter, line, `clkrx`, `clkspine`, `dsk_line`, `ckgen`, slicer and divider loads) instead of the whole lane.
