* StrongARM slicer
.subckt strongarm inp inm ck outp outm vdd vss

* Tail and input pair
Ntail tail ck vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perim(8)} pdej={sd_perim(8)} $ sized with the pair so that the tail does not starve it at ss
Ninp xp inp tail vss nmos_slvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perim(8)} pdej={sd_perim(8)} $ 8 fins: offset sigma 15mV/sqrt(8) a device, slvt for the vdd/2 common mode at ss
Ninm xm inm tail vss nmos_slvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perim(8)} pdej={sd_perim(8)} $ matched to Ninp

* Cross-coupled pair
Nlatp outm outp xp vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ regeneration, half the input pair
Nlatm outp outm xm vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ matched to Nlatp
Nloadp outm outp vdd vdd pmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perim(3)} pdej={sd_perim(3)} $ restores the high output to vdd
Nloadm outp outm vdd vdd pmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perim(3)} pdej={sd_perim(3)} $ matched to Nloadp

* Reset while ck is low
Nrstop outp ck vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ precharge within half a period at ss
Nrstom outm ck vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ matched to Nrstop
Nrstxp xp ck vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ clears the internal nodes so that no decision is remembered
Nrstxm xm ck vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ matched to Nrstxp

Cw_tail tail vss {0.15f*wscale*cscale}
Cw_xp xp vss {0.15f*wscale*cscale}
Cw_xm xm vss {0.15f*wscale*cscale}
.ends strongarm
