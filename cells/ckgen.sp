* Sampling clock generator
.subckt ckgen in ck ckb vdd vss

* Invert once for both paths
N1n inverted in vss vss nmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perim(3)} pdej={sd_perim(3)} $ light load on the deskew line output
N1p inverted in vdd vdd pmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perim(3)} pdej={sd_perim(3)} $ light load on the deskew line output

* Pass the complement path through an always-on gate
N2n passed inverted vdd vss nmos_lvt l=20n nfin=5 asej={sd_area(5)} adej={sd_area(5)} psej={sd_perim(5)} pdej={sd_perim(5)} $ always on, stands for the inverter of the true path
N2p passed inverted vss vdd pmos_lvt l=20n nfin=5 asej={sd_area(5)} adej={sd_area(5)} psej={sd_perim(5)} pdej={sd_perim(5)} $ always on, stands for the inverter of the true path
N3n ckbdrive passed vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ one fin more than its p, so ckb rises in step with ck
N3p ckbdrive passed vdd vdd pmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perim(3)} pdej={sd_perim(3)} $ predrives ckb
N4n ckb ckbdrive vss vss nmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perim(6)} pdej={sd_perim(6)} $ drives a slicer clock, a divider and wire
N4p ckb ckbdrive vdd vdd pmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perim(6)} pdej={sd_perim(6)} $ drives a slicer clock, a divider and wire

* Invert twice in the true path
N5n restored inverted vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ matches the pass gate delay
N5p restored inverted vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ matches the pass gate delay
N6n ckdrive restored vss vss nmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perim(3)} pdej={sd_perim(3)} $ predrives ck
N6p ckdrive restored vdd vdd pmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perim(3)} pdej={sd_perim(3)} $ predrives ck
N7n ck ckdrive vss vss nmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perim(6)} pdej={sd_perim(6)} $ drives a slicer clock, a divider and wire
N7p ck ckdrive vdd vdd pmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perim(6)} pdej={sd_perim(6)} $ drives a slicer clock, a divider and wire

* Cross-couple the predriver outputs
N8n ckbdrive ckdrive vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ weak, pulls the two crossings together
N8p ckbdrive ckdrive vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ weak, pulls the two crossings together
N9n ckdrive ckbdrive vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ weak, pulls the two crossings together
N9p ckdrive ckbdrive vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ weak, pulls the two crossings together

* Add wire loads
Cw_inverted inverted vss {0.15f*wscale*cscale}
Cw_passed passed vss {0.15f*wscale*cscale}
Cw_restored restored vss {0.15f*wscale*cscale}
Cw_ckdrive ckdrive vss {0.15f*wscale*cscale}
Cw_ckbdrive ckbdrive vss {0.15f*wscale*cscale}
.ends ckgen
