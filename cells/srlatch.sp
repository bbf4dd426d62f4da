* NAND SR latch
.subckt srlatch s r q qb vdd vss

* Set side, q = nand(s, qb)
Nsp q s vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ sets q when the slicer pulls s low
Nqbp q qb vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ holds q high
Nqbn q qb ns vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ feedback device on top of the stack
Nsn ns s vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input at the bottom so that s sees the same load in either state

* Reset side, qb = nand(r, q)
Nrp qb r vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ sets qb when the slicer pulls r low
Nqp qb q vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ holds qb high
Nqn qb q nr vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ feedback device on top of the stack
Nrn nr r vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input at the bottom so that r sees the same load in either state

Cw_ns ns vss {0.15f*wscale*cscale}
Cw_nr nr vss {0.15f*wscale*cscale}
.ends srlatch
