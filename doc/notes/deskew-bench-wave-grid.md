# deskew bench: repeated time points in the saved waves

After each breakpoint of the clock and code sources, ngspice takes steps far below a femtosecond, and wrdata printed several rows with the same time, which the wave reader rejects. Interpolation with `.options interp` was tried first. It gave values of tens of volts on v(in) and v(out) and cut the run short, so it was dropped. The bench now resamples the saved vectors onto the 0.5 ps output grid with `linearize` before `wrdata`, while the internal step stays at most 1 ps.
