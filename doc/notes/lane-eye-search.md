# Lane run: eye search window missed the data

The first complete lane run at tt finished its transient but printed no figures, because the search for the data delay found no match (best correlation 0.23). The search looked for bit 16 of the stream between the first word launch and 2 ns after it, but bit 16 reaches the slicer input about 2 ns after the launch of its word, and its word is launched two word periods after the first. The window now starts at the first launch plus 16 UI and spans 3 ns. The same waveform then gave a 510 mV, 0.88 UI eye and no bit errors over 176 bits at tt.
