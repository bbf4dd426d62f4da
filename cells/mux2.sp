* Retiming 2:1 serialiser
.subckt mux2 d0 d1 ck ckb q vdd vss

* Flip-flop on d0, master open while ck is low
Nn1t n1 ckb d0 vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ pass gate
Np1t n1 ck d0 vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ pass gate
Nn1i o1 n1 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ latch inverter
Np1i o1 n1 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ latch inverter
Nn1k n1 o1 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ weak keeper, the pass gate overrides it
Np1k n1 o1 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ weak keeper

* Slave open while ck is high
Nn2t n2 ck o1 vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ pass gate
Np2t n2 ckb o1 vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ pass gate
Nn2i a n2 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ latch inverter, drives the mux
Np2i a n2 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ latch inverter, drives the mux
Nn2k n2 a vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ weak keeper
Np2k n2 a vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ weak keeper

* Flip-flop on d1, master open while ck is low
Nn3t n3 ckb d1 vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ pass gate
Np3t n3 ck d1 vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ pass gate
Nn3i o3 n3 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ latch inverter
Np3i o3 n3 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ latch inverter
Nn3k n3 o3 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ weak keeper
Np3k n3 o3 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ weak keeper

* Slave open while ck is high
Nn4t n4 ck o3 vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ pass gate
Np4t n4 ckb o3 vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ pass gate
Nn4i o4 n4 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ latch inverter
Np4i o4 n4 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ latch inverter
Nn4k n4 o4 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ weak keeper
Np4k n4 o4 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ weak keeper

* Delay d1 by half a cycle, open while ck is low
Nn5t b ckb o4 vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ pass gate
Np5t b ck o4 vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ pass gate
Nn5i o5 b vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ feeds only the keeper
Np5i o5 b vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ feeds only the keeper
Nn5k b o5 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ weak keeper
Np5k b o5 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ weak keeper

* Select a while ck is low
Nnat y a xa vss nmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perim(3)} pdej={sd_perim(3)} $ data device of the tristate
Nnac xa ckb vss vss nmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perim(3)} pdej={sd_perim(3)} $ clock device
Npat y a xb vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ data device of the tristate
Npac xb ck vdd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ pull-up on ck falling sets the output fall

* Select b while ck is high, b is the latch node and only sees gates
Nnbt y b xc vss nmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perim(3)} pdej={sd_perim(3)} $ data device of the tristate
Nnbc xc ck vss vss nmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perim(3)} pdej={sd_perim(3)} $ pull-down on ck rising sets the output rise
Npbt y b xd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ data device of the tristate
Npbc xd ckb vdd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ clock device

* Drive the next stage
Nnq q y vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ drives the next mux or the predriver
Npq q y vdd vdd pmos_lvt l=20n nfin=5 asej={sd_area(5)} adej={sd_area(5)} psej={sd_perim(5)} pdej={sd_perim(5)} $ PMOS a bit wider for equal edges

Cw_n1 n1 vss {0.15f*wscale*cscale}
Cw_o1 o1 vss {0.15f*wscale*cscale}
Cw_n2 n2 vss {0.15f*wscale*cscale}
Cw_a a vss {0.15f*wscale*cscale}
Cw_n3 n3 vss {0.15f*wscale*cscale}
Cw_o3 o3 vss {0.15f*wscale*cscale}
Cw_n4 n4 vss {0.15f*wscale*cscale}
Cw_o4 o4 vss {0.15f*wscale*cscale}
Cw_b b vss {0.15f*wscale*cscale}
Cw_o5 o5 vss {0.15f*wscale*cscale}
Cw_y y vss {0.15f*wscale*cscale}
Cw_xa xa vss {0.15f*wscale*cscale}
Cw_xb xb vss {0.15f*wscale*cscale}
Cw_xc xc vss {0.15f*wscale*cscale}
Cw_xd xd vss {0.15f*wscale*cscale}
.ends mux2
