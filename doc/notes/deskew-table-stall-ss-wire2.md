# Deskew table deck stops at ss with doubled wire

After tap 0 lost its stage-output load, the model's 32-code deskew deck (`delay_table`) stopped at ss with wscale = 2 at 7.832 ns with "Timestep too small; time = 7.832e-09, timestep = 1.25e-24" on the vdd branch, and the lane bench failed with it. The time is the change from code 55 to code 56, where the three fine bits fall and code3 rises 2 ps apart, and the seven fine units switch off together. The bench's 128-code sweep of the same line at the same corner met that change at another time and finished (largest step 3.465 ps, range 235.45 ps).

The same deck, copied with its header and cells and run outside signoff, stopped at the same instant. With the code bits stepped 5 ps apart it ran to the end (76.00 ps at code 0, 311.45 ps at code 127), so the bench now uses 5 ps. The last bit then moves 30 ps after the first, still inside the 60 ps between a code change and the first clock edge of a burst, and only edges that leave 100 ps after a change are read.
