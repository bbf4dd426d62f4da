# Trunk fault caught at one corner of three

The planted trunk fault (`floorplan_trunk_tenfold`, the receive trunk typed as 350 µm) takes the loopback eye under the 200 mV of row `loopback_eye_height` at ss alone. On a patched copy, bench `loopback` measured:

| Corner | Eye height, clean | Eye height, patched | Row |
|---|---|---|---|
| ss | 265.71 mV | 144.86 mV | missed |
| tt | 438.46 mV | 324.84 mV | met |
| ff | 586.66 mV | 499.34 mV | met |

The clean figures are from the clean-clone CI run at d206e9d, and the patched ones from `signoff sim signoff/lane.toml loopback --corner CORNER --at wscale=1` on a patched copy of the same design, which gave the figures of that run's fault phase to the last digit. Every figure is from the schematic. The eye width moves too (0.7827 to 0.6278 UI at ss) but stays over its 0.5 UI, and no bit is in error.

The faults check reruns the bench at every corner where the named row runs, one after another. Aimed at `loopback_eye_height`, two of the fault's three runs only printed, and its chain took 12.8 minutes in the clean-clone CI run at d206e9d against the 10 that CI allows a fault.

The stretch row `loopback_eye_height_wire2` runs at ss alone, and the slip takes it to −88.98 mV with 17 bits in error. It cannot serve: a stretch row is only a note of the spec check (the run's `report.json` lists no item for it), and a fault must turn a passing item into a failing one.

The fault is therefore aimed at the project's own binding row `loopback_eye_height_ss`, which holds the locked row's figure and limit at ss. Its chain is one loopback run, and the spec check runs nothing more for it, because the loopback run at ss is made for the locked row anyway. The deskew fault is aimed the same way, at row `deskew_step_ss`, since its largest step is at ss (14.8 ps on a patched copy) and the locked row misses at every corner.
