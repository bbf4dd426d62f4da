# Data delay on a flat correlation top

`find_data_delay` returned 99.75 ps for a PRBS7 source whose bit 0 starts at 100.00 ps. The source was a PWL with 12 ps edges through 50 Ω into 300 fF, simulated in ngspice at a 0.5 ps step. The correlation with the ideal NRZ was flat from 99.75 to 100.25 ps, and `argmax` took the left end of that top. The search now takes the middle of a flat top, and it finds 100.00 ps on the same run. `pattern_eye` uses the same rule for its best phase, which on a trapezoid test eye had sat at the left end of the open region.
