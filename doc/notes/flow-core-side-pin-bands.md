# Core's side pins in bands made its routing slower

With the pin placer free to choose, the core's 441 pins on each side (on M4, at least a track apart) filled every M4 track of the upper 14 µm of the side, 42 pins in each 2 µm, and left the lower part of the side nearly empty. To spread them, each side lane was given a band of its own, a seventh of the side from 0.54 µm to 36.18 µm, with the lane farthest from the core at the top, so that the wires of the far slices would pass above those of the near ones in the top's strip.

The core's router did worse with the bands (`flow/run.sh core`, 4 threads, beside another run of 4 threads):

| Run | First pass | Second pass | Whole level |
|---|---|---|---|
| commit 74b96de, pins as placed | 2,234 violations, 2.72 min | 165, 3.05 min | 12.1 min |
| bands, M2 derated by 0.6 | 1,797, 2.53 min | 191, 3.23 min | 14.0 min |
| bands alone | 2,367, 3.08 min | run stopped | |

The bands hold each pin away from the cells it drives: the global route grew from 77,269 µm to 82,824 µm, and the first pass's violations grew with it. The side pins stay where the pin placer puts them. Whether the bands would have helped the top's router was not measured.
