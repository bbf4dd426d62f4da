# Lane run: CPU time

The first complete lane deck held 3,262 BSIM-CMG devices. Its first 0.6 ns took 108 s of CPU at tt (1,278 time points, 4,001 iterations, about 27 ms an iteration), so a 17 ns run would have taken about 45 minutes a corner. The KLU solver saved 12 % and device bypass nothing, because the time goes into evaluating the devices, not into the matrix.

Two changes cut the device count. The neighbours' serialisers were replaced by serial PRBS7 streams into their own predrivers and drivers, lined up with the victim's serialiser edges from the calibration run, and their clock load is kept on `txclk` by one more `ckload`. The clock-path calibration runs the clock lane alone (clock transmitter, line, `clkrx`, `clkspine`, `dsk_line`, `ckgen`, slicer and divider loads) instead of the whole lane.

A maximum time step of 1 ps in place of 0.5 ps moved the sampling phases of the clock-path calibration by 0.25 ps and halved its time, so the lane decks use 1 ps. The lane run at tt then took 18,425 time points and 66,049 iterations, and a whole `.ci/run` in a clean clone took 30 minutes on an otherwise idle 8-core machine (37 with other runs beside it), most of it the four lane runs (tt, ss, ff and ss with doubled wires). The deskew line is still a third of the lane's devices, and a segmented decode that would cut it is described in `rxclk-dsk-line-segmented.md`.

## Model part and transmit calibration

The lane bench at tt took 42.9 CPU minutes by its own run-time lines, on two cores shared with a run of bench `model`: 1.4 for the transmit calibration, 18.2 for the model part and 23.4 for the lane deck. The model part runs every block simulation of the model, the budget at the model's own code, the lane file and the training code on the Verilated logic, and stops there. Its lane file matched that of bench `model` at the same corner line for line, and both gave code 26. Bench `model` took 19.4 CPU minutes in the same session. Estimated from the decks' start and end times, scaled to that total, the deskew table of 32 codes took about 6.6 of them, the drift decks at code 26 about 4, the slicer's offset and noise about 3.7, the marker deck 2.6 and the pulse responses 2, and the harness build and training about 0.6. Where the logic and the model choose the same code, as at tt, the lane therefore saves only the channel figures and the model's own statistical figures, about 1.2 CPU minutes. Where they differ, it also saves the three drift decks at the logic's code.

The calibration used to run the whole receive clock path at code 0 to 3.5 ns, and the sampling phase that it printed was read by no row. It now runs the transmit clock and the clock lane to 2.75 ns. At tt the word clock edges, the serialiser edges and the inverter delay that the lane deck is placed by agree with the old deck's to within 1 fs, and the run took 9,079 iterations in place of 12,764 (1.4 CPU minutes against about 1.75).

The lane deck is not run past what its figures read. The first compared bit reaches the slicer at 3.5 ns, after the forwarded clock has started, `clkrx` has settled (1.6 ns at ss) and `rx_rstb` has released the dividers, and the deck ends two bits after the last bit that the eye folds.
