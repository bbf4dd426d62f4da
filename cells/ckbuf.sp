* Clock buffer
.subckt ckbuf in ck ckb vdd vss

* True clock
Nna x in vss vss nmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perim(3)} pdej={sd_perim(3)} $ small first stage keeps the input load low
Npa x in vdd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ PMOS a bit wider for equal edges
Nnb ck x vss vss nmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perim(16)} pdej={sd_perim(16)} $ drives a 176-fin repeater and a divider
Npb ck x vdd vdd pmos_lvt l=20n nfin=20 asej={sd_area(20)} adej={sd_area(20)} psej={sd_perim(20)} pdej={sd_perim(20)} $ PMOS a bit wider for equal edges

* Complement clock
Nnt y vdd in vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ always-on pass gate stands in for the first inverter delay
Npt y vss in vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ other half of the pass gate
Nnc ckb y vss vss nmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perim(16)} pdej={sd_perim(16)} $ same as the true output stage
Npc ckb y vdd vdd pmos_lvt l=20n nfin=20 asej={sd_area(20)} adej={sd_area(20)} psej={sd_perim(20)} pdej={sd_perim(20)} $ same as the true output stage

* Pull the two outputs into step
Nnk1 ckb ck vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ weak cross-coupled pair trims the residual skew
Npk1 ckb ck vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ weak cross-coupled pair
Nnk2 ck ckb vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ weak cross-coupled pair
Npk2 ck ckb vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ weak cross-coupled pair

Cw_x x vss {0.15f*wscale*cscale}
Cw_y y vss {0.15f*wscale*cscale}
.ends ckbuf
