* Reset retiming flop
.subckt rstsync ck ckb rstb q vdd vss

* Invert the reset for the slave
Nnr rst rstb vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static after release
Npr rst rstb vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static after release

* Master latch, open while ck is low, data tied high
Nnm1 m ckb vdd vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ passes a weak high, the NAND threshold still resolves it
Npm1 m ck vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ passes the full high
Nnm2 mb m x1 vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ NAND stack
Nnm3 x1 rstb vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ reset leg of the NAND
Npm2 mb m vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ NAND pull-up
Npm3 mb rstb vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ forces mb high in reset
Nnm4 m ck x2 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ clocked keeper
Nnm5 x2 mb vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ clocked keeper
Npm4 m ckb x3 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ clocked keeper
Npm5 x3 mb vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ clocked keeper

* Slave latch, open while ck is high
Nns1 s ck mb vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ pass gate
Nps1 s ckb mb vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ pass gate
Nns2 sb s vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ NOR pull-down
Nns3 sb rst vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ forces sb low in reset
Nps2 sb s x4 vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ NOR stack
Nps3 x4 rst vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ reset leg of the NOR
Nns4 s ckb x5 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ clocked keeper
Nns5 x5 sb vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ clocked keeper
Nps4 s ck x6 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ clocked keeper
Nps5 x6 sb vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ clocked keeper

* Drive both dividers
Nnq q s vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ two divider reset inputs
Npq q s vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ two divider reset inputs

Cw_rst rst vss {0.15f*wscale*cscale}
Cw_m m vss {0.15f*wscale*cscale}
Cw_mb mb vss {0.15f*wscale*cscale}
Cw_s s vss {0.15f*wscale*cscale}
Cw_sb sb vss {0.15f*wscale*cscale}
Cw_x1 x1 vss {0.15f*wscale*cscale}
Cw_x2 x2 vss {0.15f*wscale*cscale}
Cw_x3 x3 vss {0.15f*wscale*cscale}
Cw_x4 x4 vss {0.15f*wscale*cscale}
Cw_x5 x5 vss {0.15f*wscale*cscale}
Cw_x6 x6 vss {0.15f*wscale*cscale}
.ends rstsync
