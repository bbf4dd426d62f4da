# Sampling clock nets at doubled wire

In the second cut of the floorplan `ckgen` sat 12 µm from the slicers and 15 µm from `rxdiv`, on M5 at 120 nm. At ss with doubled wire that put about 11 fF more on each of its 6-fin outputs, and the clock at the slicer pins drifted to a high time of 43 ps against a low time of 82 ps. The link model's marker deck then found no marker among the crossings (the doubled high phase was under 1.5 times the longest low phase), and the lane bench stopped at ss with wscale = 2. At wscale = 1 the clock path added only 1.15 ps of duty error at ss.

The marker deck of that run was rerun with the nets cut to 5 µm and 6 µm, and with next to no wire. The high and low times at the slicer pins after 1.5 ns were 56.2 and 68.9 ps, and 59.5 and 65.5 ps. `ckgen` now sits between the slicers and `rxdiv` at those lengths, and the words run 125 µm from `demux8` to the logic's edge in place of 105 µm. `ckgen` itself was not changed, because its stage sizes set the match of ck and ckb.
