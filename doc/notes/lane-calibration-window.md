# Lane run: deskew calibration read edges that saw two codes

The first calibration stepped the deskew code every 0.4 ns while the clock lane ran, and took the sampling phase of each code from the clock edges in the second half of its window. With the 32-stage deskew line the phases went erratic above code 48 at tt (steps of −0.5 ps to +54 ps for 16 codes), and the run chose a code from a curve that was not the line's.

The line delays the clock by 170 to 380 ps at tt and by up to about 740 ps at ss, so an edge that left the line in the second half of a 0.4 ns window had entered it before the code changed. The phase now comes from one code only (code 0, from the whole clock path), and the delay of the other codes relative to code 0 comes from a separate run of the deskew line and its sampling clocks alone. That run holds each code for 1.5 ns and sends a burst of four clock periods, and it takes the delay from the last edge of the burst, which ties each output edge to its input edge even when the line is longer than a clock period.

An isolated pulse of one UI was tried first for the table. At ss the line swallowed it at code 112, so the burst replaced it.
