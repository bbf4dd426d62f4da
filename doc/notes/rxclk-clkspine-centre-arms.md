# clkspine: arm drivers of 48/56 fins lost the rails at ss

The first centre-fed spine drove each 425 µm arm (85 fF of wire and nine lane loads) from one 48/56-fin slvt inverter behind a 12/14-fin predriver, with no repeater. At ss the far tap swung only from 0.069 to 0.568 V with 44 ps edges (20 to 80 %), and the high time fell by 3.2 ps from the spine input to the far tap. At tt it was 31 ps of delay and −0.8 ps of high time.

The arm drivers were doubled to 96 fins and the predriver to 24 fins, and the P to N ratio of both stages was then set by a sweep at ss and tt, in a private deck with the `clkrx_settle` stimulus and the far-tap load of that bench:

| predriver n/p | arm driver n/p | high-time change at ss | at tt |
|---|---|---|---|
| 24/28 | 96/112 | −1.27 ps | −0.67 ps |
| 24/24 | 96/128 | +4.35 ps | +2.82 ps |
| 24/27 | 96/114 | −0.28 ps | −0.05 ps |
| 24/26 | 96/112 | +0.07 ps | +0.22 ps |

The last row was kept. Its far tap comes 26 ps after the input at tt, 35 ps at ss and 21 ps at ff, with 27 ps edges at ss and a swing from 0.023 to 0.635 V there. Note that the high time at ss moves by about 0.7 ps for each predriver p fin, so the balance holds only as long as the predriver and arm drivers keep these sizes.
