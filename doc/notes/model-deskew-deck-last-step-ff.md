# Deskew bench's deck at ff inside the model bench

The model bench asks the deskew bench's `delay_table` for the first and last code of every coarse tap (32 codes). At ff that deck stopped at 11.615 ns with "Timestep too small; time = 1.1615e-08, timestep = 1.25e-24" on the supply branch, the same abort on the last step that the model's own pulse deck met (see model-pulse-deck-last-step.md), and the runner rejected the run. The deck and its stop time belong to the deskew bench. Until it ends off the picosecond grid, the model falls back on its own burst decks at codes 0, 32, 64, 96 and 127 when that deck fails, and prints that it did.
