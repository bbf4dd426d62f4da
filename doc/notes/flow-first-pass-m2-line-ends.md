# First routing pass left its violations on M2 line ends

In every level the detailed router's first pass ends with most of its violations on M2: 1,311 in the slice (483 end-of-line keep-outs, 206 rechecks and 122 shorts on M2), 2,234 in the core (894, 298 and 221) and 813 in the top (commit 74b96de, 4 threads). The router prints each keep-out as three markers. They lie between two signal wires on the same M2 track or the next one, beside the cells' M1 pins, and they follow the cells: in the core, 2,117 of the 2,234 lie more than 2 µm from the edges, among the cells in x = 50 to 115 µm, and few sit at its side pins.

The first pass does not price the markers it leaves and tries each box three times, and the second and third passes rip up and reroute every box that holds a marker. With markers spread over the whole outline, every box holds one: in the core's second pass all 380 boxes were routed again, for 662 s of work against 605 s in the first pass (read from the router's own time of each box, with its debug output on). So the second pass takes as long as the first, whatever count it starts from, unless most boxes end the first pass clean.

The global router had put 30 % of its demand on M2 in the slice, 34 % in the core and 27 % in the top, where M2 is the layer that the cells' pins need. `flow/fastroute.tcl` derates M2 by 0.6 instead of the kit's 0.25, so the long wires go to M4:

| Level | First pass | Second pass | Third pass |
|---|---|---|---|
| slice, M2 at 0.25 (pins spread, density 0.50) | 1,248 violations, 1.47 min | 163, 1.48 min | 77, 0.68 min |
| slice, M2 at 0.6 | 1,023, 1.35 min | 82, 1.58 min | 21, 0.48 min |
| core, M2 at 0.25 | 2,234, 2.72 min | 165, 3.05 min | 120, 0.77 min |
| core, M2 at 0.6 (side pins in bands) | 1,797, 2.53 min | 191, 3.23 min | 85, 1.18 min |
| core, M2 at 0.6 | 1,666, 2.57 min | 142, 2.97 min | 107, 0.92 min |

The slice routed in 4.27 minutes instead of 5.42 and keeps the derate. In the core the first pass fell by a quarter, but M4, which holds its 882 side pins, took the wires and the violations (76 keep-outs and 19 shorts on M4 after the first pass, against 34 and 6), the later passes took longer, and routing took 8.46 minutes instead of 8.08. The core keeps the kit's derate.
