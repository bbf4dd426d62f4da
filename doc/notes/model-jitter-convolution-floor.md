# Jitter convolution floor

The first statistical eye convolved the error rate with the sampling-jitter distribution through an FFT along the phase axis. At 1e-12 the bathtub was right, but below about 1e-16 it turned into noise, with values such as 1e-16, 1e-64 and 1e-16 at neighbouring phases, because the FFT leaves a floor near 1e-17 of the largest rate (0.5). The lane file carries rates down to 1e-30, so the convolution is now summed term by term along the phase axis, and the bathtub falls smoothly to the floor of the file.
