# Deskew table deck stops at a coarse change at ff

The model bench asks the deskew bench's `delay_table` for the first and last code of every coarse tap (32 codes). At ff that deck stopped at 11.615 ns with "Timestep too small; time = 1.1615e-08, timestep = 1.25e-24" on the supply branch, and the runner rejected the run. The stop was not at the end of the run (20.45 ns) but at the change from code 79 to code 80, where five code bits switched at one instant through their kit inverters and the tap multiplexer changed over. The bench's own sweep of all 128 codes met the same change at another time and passed.

For a while the model fell back on its own burst decks when that deck failed. That fallback hid a failed run, so it was removed. The deck now steps the code bits 2 ps apart (bit 0 first), as flip-flops with unequal wires would, and the same 32-code run at ff finishes (39.2 ps at code 0, 175.5 ps at code 127). The bench's 128-code sweep at ff gives the same figures as before, 1.649 ps largest step, 0.873 ps smallest and 136.36 ps range.
