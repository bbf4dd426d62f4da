* Driver predriver
.subckt predrv in out vdd vss

* Taper by about four a stage
Nn1 mid in vss vss nmos_lvt l=20n nfin=12 $ a fan-out of 3 from the mux output
Np1 mid in vdd vdd pmos_lvt l=20n nfin=14 $ PMOS a bit wider for equal edges
Nn2 out mid vss vss nmos_lvt l=20n nfin=48 $ a fan-out of 4 into the driver gate logic
Np2 out mid vdd vdd pmos_lvt l=20n nfin=56 $ PMOS a bit wider for equal edges

Cw_mid mid vss {0.15f*wscale*cscale}
.ends predrv
