# Top's ground rails above the slices unconnected

The routed top with 18 slices 38.88 µm tall (bench `flow`, commit d8794ae) stopped in the flow's final report with PSM-0069: every VSS M1 rail of the strip above the slices, from y = 43.2 µm up to the core ring (for example 2.160 to 902.124 µm at y = 43.191 µm), and every cell on those rows, was reported unconnected, while every VDD shape was connected. The bench then stopped, so the sign-off run gave no figure.

What the floorplan holds (read from its database): the strip has VSS M5 stripes from y = 43.177 to 81.508 µm at the 2.16 µm pitch of the platform's grid, VSS M6 stripes every 4.32 µm from y = 46.72 µm, and the top VSS ring segment at y = 80.96 µm, but no VSS ring segment along the bottom edge, where VDD has one. Why the rails do not reach those stripes has not been found. The earlier top, with 17 slices 30.24 µm tall and the core reaching down into the clock lane's gap, passed the same report.

This is not mended. The next steps are to read the vias between the VSS rails, the M5 stripes and the M6 stripes in the strip, and to compare them with the earlier top's grid.
