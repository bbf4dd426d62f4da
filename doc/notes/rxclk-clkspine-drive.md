# clkspine: repeaters of 24 fins were too weak

The first spine had four repeaters with a 6-fin predriver and a 24/28-fin driver, each driving four or five 50 µm sections and their lane loads (about 45 fF). The far end took 104 ps at tt with 26 ps edges (20 to 80 %), and at ss it no longer reached the rails, which moved its high time by 15 ps.

The drivers were doubled to 48/56 fins with 12/14-fin predrivers. The spine delay is now 73 ps at tt, 103 ps at ss and 54 ps at ff, with far-end edges of 15 ps, 24 ps and 10 ps.
