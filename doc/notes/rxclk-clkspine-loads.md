# clkspine: MOS-capacitor lane loads broke the operating point

The sixteen lane loads on the spine were first written as MOS capacitors, an nmos_lvt and a pmos_lvt of 2 fins with drain, source and bulk tied to their rail. At ss the operating point of the spine failed (dynamic gmin, true gmin and source stepping all failed) and the transient started from a wrong state. Each kind of load alone converged, and so did the spine with no loads.

The loads are now full inverters of the same size, each with its own output net and wire capacitor. This is the actual deskew line input stage, so the load on each tap is unchanged, and the operating point converges at tt, ss and ff.
