# dsk_line: the one-transient sweep measured edges that saw the next code

The first version of the one-transient deskew sweep held each code for four clock periods and measured the rising and falling edges that entered two and three periods into the window. At tt the later edge of each code read the delay of the next code. For example, code 13 gave 187.30 ps on its first rising edge and 188.66 ps on its second, and code 14 gave 188.67 ps on its first.

The cause is the delay of the line itself. At 170 to 380 ps at tt (and up to about 705 ps at ss) it is longer than the rest of the window, so the second edge was still inside the line when the next code switched its units on.

The bench now measures one rising and one falling edge that enter one period into the window, and it holds each code long enough for those edges to leave before the next code arrives. The window grows with the code along a bound of 280 ps plus 4 ps a code. The bench reads the exit time of every measured edge from the log and fails if an edge left after the next code change, so a slower line cannot pass with mixed codes.
