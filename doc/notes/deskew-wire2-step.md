# dsk_line: carry steps with wire loads doubled

With wscale = 2 at ss the deskew bench gave a largest step of 5.55 ps (code 71 to 72) against the 4 ps of the stretch row `deskew_step_wire2`, with every step at wscale = 1 inside the limits. The steps over the limit were all at the coarse carries, where the line moves one coarse stage ahead and drops the seven fine units.

## Where the wire sits

The first-cut line was run at ss on the codes around three carries (0, 7, 8, 64, 71, 72) with wscale set to 0, 1 and 2, on the deskew bench's deck outside signoff:

| ss | wscale = 0 | wscale = 1 | wscale = 2 |
|---|---|---|---|
| coarse step, tap 8 | 11.79 ps | 14.67 ps | 17.89 ps |
| fine span, seven units, tap 8 | 13.06 ps | 12.64 ps | 12.35 ps |
| carry step 71 to 72 | −1.27 ps | 2.03 ps | 5.55 ps |

Each 0.15 fF × cscale of wire on the two nodes of a coarse stage adds about 3.0 ps to the stage at ss, so wire is 20 % of a stage's load at wscale = 1 and 34 % at wscale = 2. At the same rate the 0.06 fF capacitor of a node is 8 % of the load, and the gates of the next inverter and of the tap drivers with the junctions make up the other 72 %. The fine units are a switched capacitor and two gate loads on the fine nodes, which carry no wire that switches, so the fine span does not follow the wire and even drops by 0.3 ps for each step of wscale, as the fine nodes' own wire slows their edges. At tt (wscale = 2) the step was 4.33 ps, and ff was not run at wscale = 2.

The span cannot simply be widened. At ss the carry must stay above 0 ps at wscale = 1 (span under 14.7 ps) and under 4 ps at wscale = 2 (span over 13.9 ps), a window of 0.8 ps for the span against coarse steps that already differ by 0.7 ps from tap to tap.

## Attempt 1: a wider coarse stage

The stage inverters go from 2 to 4 fins, the mid node carries two idle tap drivers and the out node one besides its tap driver, and the capacitor goes from 0.06 fF to 0.18 fF a node. Every part of a stage's load other than the wire is then about twice as large, and the stronger inverters drive it at nearly the old delay, so the wire's share of the load halves. The input stage keeps 2 fins, because the spine models every other lane's deskew input as a 2/2-fin inverter, and tap 0 gets its own idle tap driver and 0.18 fF. The fine unit went from 0.18 fF to 0.17 fF, because the span otherwise sat within 0.1 ps of the coarse step at ss (0.15 fF was also run and left 4.3 ps at ss with wscale = 2).

Codes around three carries, the same deck outside signoff:

| | coarse step | fine span | carry steps |
|---|---|---|---|
| ss, wscale = 2 | 14.66 to 15.30 ps | 11.79 to 12.00 ps | 2.88 to 3.30 ps |
| ss, wscale = 1 | 13.33 to 13.72 ps | 12.11 to 12.29 ps | 1.05 to 1.43 ps |
| tt, wscale = 1 | 9.95 to 10.22 ps | 8.66 to 8.83 ps | 1.13 to 1.47 ps |
| ff, wscale = 1 | 8.12 to 8.23 ps | 6.79 to 6.92 ps | 1.16 to 1.44 ps |
| ss, rscale = cscale = 0.85 | 12.48 to 12.78 ps | 9.69 to 10.04 ps | 2.44 to 2.83 ps |

Full sweeps of the deskew bench met every row: largest step 3.42 ps at ss with wscale = 2 (code 95 to 96), and at wscale = 1 largest steps of 1.47 ps at tt and 2.01 ps at ss with smallest steps of 0.82 ps and 0.53 ps. The code-0 delay grew from 49.8 ps to 52.7 ps at tt, because the 2-fin input stage now drove a heavier tap 0.

That heavier tap 0 also skewed the line's edges. At ss with wscale = 2 the falling edge left code 0 1.60 ps later than the rising edge, where the first-cut line gave −0.03 ps, and the model's clock path duty-cycle error at code 0 rose from 0.86 ps to 2.18 ps, over the 2 ps of the timing budget. The lane run at ss with wscale = 2 on this line was stopped, because its clock path was about to change.

## Attempt 2: tap 0 without the stage-output load (adopted)

Tap 0 lost its idle tap driver and its capacitor. The falling-minus-rising delay at ss with wscale = 2 is then +1.00 ps at code 0 and +0.24 ps at code 7, against −0.03 ps and −0.99 ps on the first-cut line, so the largest skew over a tap's codes is back to about 1 ps. A 4-fin NMOS in the output inverter was also run on top of this, and it moved the skew to −0.47 ps at code 0 and −1.79 ps at code 7, so it was not kept. Removing the load shortens the first coarse step a little, which only narrows the carry from code 7 to 8 (3.02 ps at ss with wscale = 2).

The coarse chain draws about twice the current it did, and the cell holds 124 devices more.

## Rejected without a run

Building the fine units' capacitors from the routing metal would make their span follow wscale, but wscale stands in for wire whose length is not known before layout, and a drawn capacitor's value is known. The fine span would then track the test condition instead of the silicon, so the idea was dropped.
