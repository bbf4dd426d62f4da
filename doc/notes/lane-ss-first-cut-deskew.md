# Lane run at ss: errors with the first-cut deskew line

With the centre-fed spine and the rebalanced `ckgen` but still the first-cut deskew line of 32 loaded stages, the lane run at ss chose code 100 (about 580 ps in the line) and received 7 of 168 bits in error. The eye at the slicer input was open (326.9 mV, 0.746 UI). At the slicer clock pins ck was high for only 56.2 ps of its 125 ps period, the time from a ck rising edge to the next ckb rising edge was 5.0 ps shorter than the clock pad's high time, and ck sampled 5.8 ps and ckb 10.2 ps before the eye centre.

The run folder was reused before the slicer, latch and demultiplexer waveforms were read, so the failing stage was not found. The same run with the tap-multiplexed deskew line (code 60, about 250 ps) received 0 of 176 bits in error, with a change of +0.52 ps from the clock pad to the slicer clock pins and both sampling edges within 3.4 ps of the eye centre.
