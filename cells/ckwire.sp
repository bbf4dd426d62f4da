* Clock wire segment
.subckt ckwire a mid b vdd vss

* Model 225 um as two pi sections of 112.5 um
Ca a vss {11.25f*cscale}
Ra a mid {45*rscale}
Cmid mid vss {22.5f*cscale}
Rb mid b {45*rscale}
Cb b vss {11.25f*cscale}
.ends ckwire
