# Slicer runs inside the model bench at ss

The model bench calls the slicer bench's `offset_sigma` and `input_noise` to take the slicer's offset sigma and noise at its own corner. At ss the offset search raised "the decision falls as the input rises; check the output order", and the whole model bench exited with an error. The fault lay in the slicer's offset search at ss, which now opens each sweep from a known state (`rxdata-slicer-reference-settling.md`).

For a while the model kept stated slicer values when those runs failed. That hid a failed run, so it was removed, and a failed slicer run now fails the model bench.
