# Loopback bench: deskew table too slow and too short at ss

The first loopback bench chose its deskew code as the lane bench does, from a run of the clock path at code 0 and a separate table of the line's delay from four-period bursts at nine codes, 1.2 ns a code. At tt the 3.5 ns calibration run took about 3 minutes and the table run stopped at 8.4 ns with "timestep too small" on the ideal reference source of the slicer loads, as the code stepped from 96 to 112. The windows were also too short for ss, where the line and ckgen take about 0.65 ns at code 127 and the last edge of a burst would have landed in the next window.

The table was dropped. The bench now steps the code through 0, 32, 64, 96 and 127 in one run of the whole unbonded path, 0.85 ns a code after clkrx has settled, reads the sampling phase over the last 0.2 ns of each window and keeps the code whose phase lies nearest mid-bit. The bonded run needs no clock, so it runs beside the sweep.
