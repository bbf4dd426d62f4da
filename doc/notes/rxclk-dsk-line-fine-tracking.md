# dsk_line: capacitor loads did not track the coarse stages

With fine units made of a capacitor switched at its bottom plate, the full line (16 taps, 0.28 fF units) gave these spans and coarse steps in the deskew bench, run at 22 codes that include the first fine span and five coarse boundaries:

| corner | coarse step | fine span | steps at the coarse boundaries run |
|---|---|---|---|
| tt | 13.7 ps | 11.4 ps | 2.2 to 2.4 ps |
| ss | 19.7 ps | 17.9 ps | 1.4 to 2.1 ps |
| ff | 10.2 ps | 6.9 ps | 3.2 to 3.5 ps |

The capacitor scales with cscale (1.15 at ss, 0.85 at ff) on top of the drive of its inverter, so the fine span grew 2.6 times from ff to ss while the stages, loaded by transistor gates, grew 1.9 times. The span therefore sat at 68 % of a coarse step at ff and 91 % at ss, which left about 0.5 ps to the 4 ps limit at ff.

Gate loads switched at their channels (an NMOS with source and drain on the unit's off line, a PMOS on its on line) grow only 1.2 times from ff to ss. Each unit now combines 0.18 fF of capacitor with two such 2-fin lvt gates, and the stages carry 0.06 fF of capacitor a node. The span is then 81 % of a coarse step at ff, 84 % at tt and 87 % at ss, and the steps at the coarse boundaries stay between 1.2 and 2.7 ps at tt, ss and ff in full sweeps.

A gate load with source and drain on one net gave singular-matrix warnings in the operating point. The bench starts from a supply ramp without an operating point, as the lane does, so they no longer occur.
