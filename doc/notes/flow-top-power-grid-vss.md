# Top's ground rails above the slices unconnected

The routed top with 18 slices 38.88 µm tall (bench `flow`, commit d8794ae) stopped in the flow's final report with PSM-0069: every VSS M1 rail of the strip above the slices, from y = 43.2 µm up to the core ring (for example 2.160 to 902.124 µm at y = 43.191 µm), and every cell on those rows, was reported unconnected, while every VDD shape was connected. The bench then stopped, so the sign-off run gave no figure.

Cause: the slices ran from one end of the core area to the other, and their 2 µm row halo covered the inner ring, which is the ground ring, at both ends. The VSS M5 ring segments were left only from y = 46.72 to 81.508 µm, so nothing joined the ground grid of the strip (its rails, its M5 stripes from y = 43.177 µm and its M6 stripes) to the ground stripes over the slices, while the VDD ring on the right kept its full height. The earlier top had the clock lane's gap, whose rows and stripes ran from the bottom of the core area to the top and joined the two.

Fix: the core area is 2.592 µm wider at each end (`SLICE_MARGIN_UM`, 18 M3 and M5 track pairs and 48 sites), the slices start that far in, and the die is 909.504 µm wide. It was checked only up to the floorplan: the grid's connectivity check on the new floorplan found no island of the strip, and left 9 VSS and 18 VDD pieces of M1 rail at the slices' top and bottom rows unconnected, as the earlier floorplan also did for VDD before its fill cells joined them and its final report passed. The top has not been routed with this change.
