# Slicer noise: the first operating point had latched

The first noise run of the slicer bench put the whole nominal strongarm and its srlatch at a DC operating point with ck high and both inputs at vdd/2, and read the input-referred noise of v(outp, outm). It gave 170 nV/√Hz, and the output noise was only 0.05 times the input noise. The operating point had latched to one side during gmin stepping, so the outputs sat at the rails with almost no gain, and the figure said nothing about a decision.

The bench now runs the noise analysis in the integration phase instead. A copy of strongarm with xp and xm as ports holds those nodes at the mean voltage that they pass through while the pair integrates, the outputs are held near vdd, and the differential current into xp and xm is read through a 1 Ω transresistance. The density is then flat at 6.4 nV/√Hz at tt up to about 100 GHz, and it is integrated through the window of one decision.

Two smaller faults came up on the way. With the outputs held at exactly vdd, the reset devices had no voltage across them and ngspice reported a singular matrix at their thermal nodes, so the outputs are held 5 mV under vdd. With the inputs driven through the 50 Ω source and the pad, the input-referred density rose above the pad's pole and the integral grew with the upper frequency, so the noise run drives the inputs directly.
