# dsk_line: floating plates stopped the operating point converging

With the switched-capacitor plates and the inner nodes of the stacked decode gates left floating, the operating point failed at some codes (for example codes 96, 111, 112 and 127 at tt) and the transient ran from a wrong state or aborted with a timestep too small.

Every plate and inner stack node now goes to vss through 10 MΩ (scaled by rscale). At 8 GHz the plate impedance is about 100 times lower, so the resistor does not change the load. All codes tried since then converge at tt, ss and ff.
