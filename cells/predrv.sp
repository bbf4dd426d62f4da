* Driver predriver
.subckt predrv in out vdd vss

* Taper by about four a stage
Nn1 mid in vss vss nmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} $ a fan-out of 3 from the mux output
Np1 mid in vdd vdd pmos_lvt l=20n nfin=14 asej={sd_area(14)} adej={sd_area(14)} psej={sd_perim(14)} pdej={sd_perim(14)} $ PMOS a bit wider for equal edges
Nn2 out mid vss vss nmos_lvt l=20n nfin=48 asej={sd_area(48)} adej={sd_area(48)} psej={sd_perim(48)} pdej={sd_perim(48)} $ a fan-out of 4 into the driver gate logic
Np2 out mid vdd vdd pmos_lvt l=20n nfin=56 asej={sd_area(56)} adej={sd_area(56)} psej={sd_perim(56)} pdej={sd_perim(56)} $ PMOS a bit wider for equal edges

Cw_mid mid vss {0.15f*wscale*cscale}
.ends predrv
