# Junction areas on every device

The kit's model cards carry an empty junction section, and a device that gives no `asej adej psej pdej` has zero junction area, so each drain of the first lane carried only its overlap capacitance. Every delay, eye and energy figure of that lane was optimistic.

Every device line now gives its source and drain area and perimeter from one per-fin rule, written once in `cells/junction.sp` as `sd_area(fins)` and `sd_perim(fins)` and brought into every deck by the signoff configuration's `[spice] include`. A fin's source or drain is taken as one fin pitch (27 nm) by one gate pitch less the gate length (34 nm), from the ASAP7 PDK Design Rule Manual, sections 3.3 and 3.4, and its perimeter away from the gate as the far edge plus both ends. A 4-fin NMOS drain then measures 0.17 fF at 1 GHz in ngspice, against 0.045 fF without areas. `tests/test_junction.py` fails on any device line in `cells/` or `benches/` whose terms are missing or name another fin count.

The lane run at tt with the first-cut deskew line, before any other change (`signoff sim signoff/lane.toml lane --corner tt`, schematic, 176 bits compared), moved as follows.

| Figure | without areas | with areas |
|---|---|---|
| bit errors | 0 of 176 | 0 of 176 |
| eye height at the slicer input | 510.5 mV | 502.4 mV |
| eye width at the slicer input | 0.889 UI | 0.875 UI |
| energy per bit | 0.185 pJ | 0.194 pJ |

With areas the burst table of the same run gave 232.8 ps from the spine tap to the slicer clock at code 0 and chose code 51.
