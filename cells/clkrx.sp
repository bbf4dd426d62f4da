* Forwarded clock receiver
.subckt clkrx pad en out vdd vss

* Couple the pad and self-bias the first inverter
Cc pad coupled {30f*cscale}
Rf amplified coupled {24k*rscale}
N1n amplified coupled vss vss nmos_slvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ slvt keeps gain at mid-rail bias at ss
N1p amplified coupled vdd vdd pmos_slvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ equal fins put the trip point near vdd/2
N1ln amplified amplified vss vss nmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ shorted load holds the stage gain near 1.4
N1lp amplified amplified vdd vdd pmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ shorted load holds the stage gain near 1.4

* Square up with a matched second stage
N2n squared amplified vss vss nmos_slvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ same sizes as the first stage so the trip points match
N2p squared amplified vdd vdd pmos_slvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ same sizes as the first stage so the trip points match

* Gate with en and drive the spine
N3na gated squared stack vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perim(8)} pdej={sd_perim(8)} $ series pair, about 4 fins effective
N3nb stack en vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perim(8)} pdej={sd_perim(8)} $ series pair, about 4 fins effective
N3pa gated squared vdd vdd pmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perim(6)} pdej={sd_perim(6)} $ wider than the series pull-down to even out the duty cycle
N3pb gated en vdd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ holds gated high when en is low
N4n out gated vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perim(8)} pdej={sd_perim(8)} $ drives the spine input and the first wire section
N4p out gated vdd vdd pmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perim(8)} pdej={sd_perim(8)} $ drives the spine input and the first wire section

* Add wire loads
Cw_coupled coupled vss {0.15f*wscale*cscale}
Cw_amplified amplified vss {0.15f*wscale*cscale}
Cw_squared squared vss {0.15f*wscale*cscale}
Cw_gated gated vss {0.15f*wscale*cscale}
Cw_stack stack vss {0.15f*wscale*cscale}
.ends clkrx
