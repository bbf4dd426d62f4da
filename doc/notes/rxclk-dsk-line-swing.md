# dsk_line: the clock dies at ss at the top codes

At ss, code 127 does not pass the 8 GHz clock. With all eight units on, the stage outputs swing only from 0.10 to 0.57 V at stage 2 and from 0.47 to 0.66 V at stage 4, and from stage 8 on the line is stuck. Code 126 gave no output edge in 10 ns. Codes 0 to 17 pass at ss, and codes 0 and 127 pass at tt and ff.

The cause is the load per stage. Eight 0.6 fF units on a 4-fin lvt inverter give an RC that is too slow for a 62.5 ps half period at ss, and a wider inverter with larger units keeps the same RC. The units are now spread over 32 stages of four units (unit k on stage k mod 32), with the same decode. Each stage adds about half as much delay at full code. Code 127 now passes at ss (705 ps), and the range at ff is 126 ps.
