# deskew bench: a 0 V vss source and the operating point

The reworked bench first fed the line's vss from a 0 V source, as the previous bench did. At tt the transient stopped at the change from code 32 to 63 with "Timestep too small, trouble with node vss#branch", once with KLU and once with the default solver and Gear integration. With vss tied to ground the same deck ran to the end.

The operating point then failed at ff (gmin and source stepping both failed, at the drain of the clock's kit inverter) and gave singular-matrix warnings at ss before source stepping converged. The bench now ramps vdd from zero in 100 ps and starts the transient with uic, as the lane bench does, and the first burst starts 400 ps into the run. No corner has failed since.
