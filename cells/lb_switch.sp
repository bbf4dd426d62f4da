* Loopback switch
.subckt lb_switch a b en enb vdd vss
Nnpass a en b vss nmos_slvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perim(8)} pdej={sd_perim(8)} m=32 $ 256 fins: slvt pair under 40 ohm at ss mid-rail, where lvt needs 1.5x the fins
Nppass a enb b vdd pmos_slvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perim(8)} pdej={sd_perim(8)} m=32 $ 256 fins: holds the upper half of the swing where the NMOS fades
.ends lb_switch
