# Loopback bench: the sweep's phase reading at ss with doubled wire

In the clean-clone CI run at 27b1556 (schematic), the loopback bench's sweep read the sampling phase of code 32 at ss with wire loads doubled as 19.3 ps after the last data crossing, the nearest of its five codes to half a UI (31.25 ps), and chose it. The unbonded run that follows holds code 32 for all 164 bits. Its waves put the rising edges of ck at 0.12 to 0.13 UI into the bit and those of ckb at 0.10 to 0.11 UI, in the folded eye at the slicer input. That is 0.37 to 0.40 UI before the eye's centre (0.504 UI) and at its left edge (0.126 UI), where the opening at the clock edge is −3 mV for ck and −12 mV for ckb. Measured as the sweep measures, from the last data crossing, over every edge from 2.2 ns on, the edges sit 8.5 ps (ck) and 7.7 ps (ckb) after it. The run still counted 0 errors in 133 bits, which points to the slicer deciding somewhat after its clock's mid-rail crossing; that delay was not measured. At tt, ss and ff the edges of the unbonded run sit 0.01 to 0.05 UI before the eye centre.

Cause: the sweep reads each code's phase over the last 0.2 ns of its window, about three rising edges of ck and of ckb, and measures each edge from the last data crossing before it. A PRBS7 stream holds only a few crossings in that span, and a crossing at the slicer input after a run of equal bits comes late by an amount that depends on the pattern, so one crossing sets the reading. Read over 0.1 ns slices of the same code-32 window, the phase is 0.5 to 1.7 ps for 0.4 ns and then 19.1 to 19.4 ps over the last 0.3 ns, at a fixed code. At ss the code-32 window jumps alike, from 35 to 50 ps. With doubled wire the crossings spread over about a quarter of a UI, so the error is largest there.

Effect: the rows that the bench judges read the eye at its best phase and are not moved. The bits compared at ss with doubled wire, which no row judges, are taken at a sampling edge at the eye's left edge. A sort run is trained by the logic over all 128 codes and does not use this sweep.

Fix: not made yet. A reading over the whole window, or the phase of the clock edges against the bit boundaries that the eye search finds, would give the phase of the run that holds the code. The sweep could then choose other codes at any corner, and every figure of the unbonded run that follows could move with the code, since the slicers' kick on their input comes at the clock edges.
