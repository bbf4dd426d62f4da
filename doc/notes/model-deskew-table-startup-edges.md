# Deskew table windows and power-up edges

The model's first deskew table deck put its first code window at 0.1 ns, while the supplies were still ramping. At tt the deck with codes 96 and 127 gave rising edges at `ck` at 77 ps and 196 ps, before the first burst edge at its input (213 ps), and `burst_delays` rejected the window with 3 input and 4 output edges. The line and `ckgen` toggle once or twice as they power up. The first window now starts 0.5 ns into the run, and the same deck gives 233, 278, 327, 377 and 427 ps at codes 0, 32, 64, 96 and 127.
