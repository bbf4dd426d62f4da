* Routed signal wire
* Lengths are in um and the per-um figures in ohm and fF, so a net reads as it stands in the
* floorplan's table of long nets. Two pi sections keep a section's RC under 0.1 ps on the 8 GHz
* nets and near 3 ps on the 125 um word nets (about 510 ohm and 24 fF), which change at 2 GHz.
.subckt route a b vdd vss length=10 ohms_per_um=0.4 ff_per_um=0.2
Ra a mid {ohms_per_um*length*wscale*rscale/2}
Rb mid b {ohms_per_um*length*wscale*rscale/2}
Ca a vss {0.25e-15*ff_per_um*length*wscale*cscale}
Cmid mid vss {0.5e-15*ff_per_um*length*wscale*cscale}
Cb b vss {0.25e-15*ff_per_um*length*wscale*cscale}
Cw_mid mid vss {0.15f*wscale*cscale}
.ends route
