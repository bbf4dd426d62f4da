# Pulse deck ends on a failed last step

The first pulse-response deck of the link model stopped at exactly 3 ns with a 1 ps maximum step, and ngspice aborted at that time with "Timestep too small; time = 3e-09, timestep = 1.25e-24" on the branch of the reference source. The data up to the last point were written, but the log held the abort, so the runner rejected the run. The model's decks now end 0.317 ps past their nominal stop, off the picosecond grid, and the same deck finishes.
