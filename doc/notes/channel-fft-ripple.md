# Inverse-FFT tests and band-limit ripple

The first known-answer tests of `ifft_pulse` asked for agreement within 1 % of the pulse height for an ideal attenuator and a pure delay. They failed at 1.3 % and 2.5 %, because the sweep stops at 200 GHz and the corners of the ideal pulse ring (Gibbs ripple). A peak search on the delayed pulse also landed on the first ripple of the flat top. The tolerances were set to 3 % of the pulse height, which still catches a factor of 2 or a delay of the wrong sign, and the delay test now checks the centroid of the pulse within 1 ps. The RC case passes within 1 %, because its roll-off hides the ripple.
