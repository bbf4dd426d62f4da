# Slicer runs inside the model bench at ss

The model bench calls the slicer bench's `offset_sigma` and `input_noise` to take the slicer's offset sigma and noise at its own corner. At ss the offset search raised "the decision falls as the input rises; check the output order", and the whole model bench exited with an error, which also voided its channel rows at that corner. The model now keeps its stated slicer values (12 mV offset sigma, 1 mV rms noise) when those runs fail, prints that it did and prints `slicer_simulated = 0`. The fault lay in the slicer's offset search at ss. The slicer bench has since opened each sweep from a known state, and the ss run of the model guide took its simulated values.
