* Clock load of two lanes
.subckt ckload ck8 ck8b ck4 ck4b ck2 ck2b vdd vss

* Match the clock gates of two serialisers, one mux2 per lane on ck8
Nn8 vss ck8 vss vss nmos_lvt l=20n nfin=17 asej={sd_area(17)} adej={sd_area(17)} psej={sd_perim(17)} pdej={sd_perim(17)} $ NMOS half of 34 clock fins
Np8 vdd ck8 vdd vdd pmos_lvt l=20n nfin=17 asej={sd_area(17)} adej={sd_area(17)} psej={sd_perim(17)} pdej={sd_perim(17)} $ PMOS half of 34 clock fins
Nn8b vss ck8b vss vss nmos_lvt l=20n nfin=17 asej={sd_area(17)} adej={sd_area(17)} psej={sd_perim(17)} pdej={sd_perim(17)} $ NMOS half of 34 clock fins
Np8b vdd ck8b vdd vdd pmos_lvt l=20n nfin=17 asej={sd_area(17)} adej={sd_area(17)} psej={sd_perim(17)} pdej={sd_perim(17)} $ PMOS half of 34 clock fins

* Two mux2 per lane on ck4
Nn4 vss ck4 vss vss nmos_lvt l=20n nfin=17 asej={sd_area(17)} adej={sd_area(17)} psej={sd_perim(17)} pdej={sd_perim(17)} m=2 $ NMOS half of 68 clock fins
Np4 vdd ck4 vdd vdd pmos_lvt l=20n nfin=17 asej={sd_area(17)} adej={sd_area(17)} psej={sd_perim(17)} pdej={sd_perim(17)} m=2 $ PMOS half of 68 clock fins
Nn4b vss ck4b vss vss nmos_lvt l=20n nfin=17 asej={sd_area(17)} adej={sd_area(17)} psej={sd_perim(17)} pdej={sd_perim(17)} m=2 $ NMOS half of 68 clock fins
Np4b vdd ck4b vdd vdd pmos_lvt l=20n nfin=17 asej={sd_area(17)} adej={sd_area(17)} psej={sd_perim(17)} pdej={sd_perim(17)} m=2 $ PMOS half of 68 clock fins

* Four mux2 per lane on ck2
Nn2 vss ck2 vss vss nmos_lvt l=20n nfin=17 asej={sd_area(17)} adej={sd_area(17)} psej={sd_perim(17)} pdej={sd_perim(17)} m=4 $ NMOS half of 136 clock fins
Np2 vdd ck2 vdd vdd pmos_lvt l=20n nfin=17 asej={sd_area(17)} adej={sd_area(17)} psej={sd_perim(17)} pdej={sd_perim(17)} m=4 $ PMOS half of 136 clock fins
Nn2b vss ck2b vss vss nmos_lvt l=20n nfin=17 asej={sd_area(17)} adej={sd_area(17)} psej={sd_perim(17)} pdej={sd_perim(17)} m=4 $ NMOS half of 136 clock fins
Np2b vdd ck2b vdd vdd pmos_lvt l=20n nfin=17 asej={sd_area(17)} adej={sd_area(17)} psej={sd_perim(17)} pdej={sd_perim(17)} m=4 $ PMOS half of 136 clock fins
.ends ckload
