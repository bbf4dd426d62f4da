* Static master-slave flip-flop
.subckt dff d ck ckb q qb vdd vss

* Master, transparent while ck is low
Nmtn d ckb m vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input gate
Nmtp d ck m vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input gate
Nmin mb m vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ drives the slave gate
Nmip mb m vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ drives the slave gate
Nmfn mf mb vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ weak keeper
Nmfp mf mb vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ weak keeper
Nmkn mf ck m vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ closes the master loop while ck is high
Nmkp mf ckb m vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ closes the master loop while ck is high

* Slave, transparent while ck is high
Nstn mb ck sl vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ slave gate
Nstp mb ckb sl vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ slave gate
Nqn q sl vss vss nmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perim(3)} pdej={sd_perim(3)} $ output drive
Nqp q sl vdd vdd pmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perim(3)} pdej={sd_perim(3)} $ output drive
Nqbn qb q vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ complement output and slave keeper
Nqbp qb q vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ complement output and slave keeper
Nskn qb ckb sl vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ closes the slave loop while ck is low
Nskp qb ck sl vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ closes the slave loop while ck is low

Cw_m m vss {0.15f*wscale*cscale}
Cw_mb mb vss {0.15f*wscale*cscale}
Cw_mf mf vss {0.15f*wscale*cscale}
Cw_sl sl vss {0.15f*wscale*cscale}
.ends dff
