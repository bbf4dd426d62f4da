* Receive clock spine
.subckt clkspine in out vdd vss

* Buffer the input once for both arms
Ncn centre in vss vss nmos_slvt l=20n nfin=24 asej={sd_area(24)} adej={sd_area(24)} psej={sd_perim(24)} pdej={sd_perim(24)} $ predrives both arm drivers at a fanout near 4
Ncp centre in vdd vdd pmos_slvt l=20n nfin=26 asej={sd_area(26)} adej={sd_area(26)} psej={sd_perim(26)} pdej={sd_perim(26)} $ two more fins than n hold the spine's high time within 0.3 ps at every corner

* Drive the west arm
Nwdn w0 centre vss vss nmos_slvt l=20n nfin=96 asej={sd_area(96)} adej={sd_area(96)} psej={sd_perim(96)} pdej={sd_perim(96)} $ drives 85 fF of wire and nine lane loads near full swing at ss
Nwdp w0 centre vdd vdd pmos_slvt l=20n nfin=112 asej={sd_area(112)} adej={sd_area(112)} psej={sd_perim(112)} pdej={sd_perim(112)} $ p one sixth wider than n, the other half of the duty balance

* Run the west arm, 25 um to the first lane, then 50 um a lane
Rw1 w0 w1 {10*rscale}
Cw1a w0 vss {2.5f*cscale}
Cw1b w1 vss {2.5f*cscale}
Rw2 w1 w2 {20*rscale}
Cw2a w1 vss {5f*cscale}
Cw2b w2 vss {5f*cscale}
Rw3 w2 w3 {20*rscale}
Cw3a w2 vss {5f*cscale}
Cw3b w3 vss {5f*cscale}
Rw4 w3 w4 {20*rscale}
Cw4a w3 vss {5f*cscale}
Cw4b w4 vss {5f*cscale}
Rw5 w4 w5 {20*rscale}
Cw5a w4 vss {5f*cscale}
Cw5b w5 vss {5f*cscale}
Rw6 w5 w6 {20*rscale}
Cw6a w5 vss {5f*cscale}
Cw6b w6 vss {5f*cscale}
Rw7 w6 w7 {20*rscale}
Cw7a w6 vss {5f*cscale}
Cw7b w7 vss {5f*cscale}
Rw8 w7 w8 {20*rscale}
Cw8a w7 vss {5f*cscale}
Cw8b w8 vss {5f*cscale}
Rw9 w8 out {20*rscale}
Cw9a w8 vss {5f*cscale}
Cw9b out vss {5f*cscale}

* Drive the east arm
Nedn e0 centre vss vss nmos_slvt l=20n nfin=96 asej={sd_area(96)} adej={sd_area(96)} psej={sd_perim(96)} pdej={sd_perim(96)} $ drives 85 fF of wire and nine lane loads near full swing at ss
Nedp e0 centre vdd vdd pmos_slvt l=20n nfin=112 asej={sd_area(112)} adej={sd_area(112)} psej={sd_perim(112)} pdej={sd_perim(112)} $ p one sixth wider than n, the other half of the duty balance

* Run the east arm, 25 um to the first lane, then 50 um a lane
Re1 e0 e1 {10*rscale}
Ce1a e0 vss {2.5f*cscale}
Ce1b e1 vss {2.5f*cscale}
Re2 e1 e2 {20*rscale}
Ce2a e1 vss {5f*cscale}
Ce2b e2 vss {5f*cscale}
Re3 e2 e3 {20*rscale}
Ce3a e2 vss {5f*cscale}
Ce3b e3 vss {5f*cscale}
Re4 e3 e4 {20*rscale}
Ce4a e3 vss {5f*cscale}
Ce4b e4 vss {5f*cscale}
Re5 e4 e5 {20*rscale}
Ce5a e4 vss {5f*cscale}
Ce5b e5 vss {5f*cscale}
Re6 e5 e6 {20*rscale}
Ce6a e5 vss {5f*cscale}
Ce6b e6 vss {5f*cscale}
Re7 e6 e7 {20*rscale}
Ce7a e6 vss {5f*cscale}
Ce7b e7 vss {5f*cscale}
Re8 e7 e8 {20*rscale}
Ce8a e7 vss {5f*cscale}
Ce8b e8 vss {5f*cscale}
Re9 e8 e9 {20*rscale}
Ce9a e8 vss {5f*cscale}
Ce9b e9 vss {5f*cscale}

* Load the taps with the other lanes' deskew inputs
* Taps w8 to w1 feed lanes 1 to 8, out feeds lane 0 and e1 to e8 feed lanes 9 to 16. Full inverters
* stand in for the lanes, because MOS-capacitor loads with tied channels broke the operating point at ss.
Nlw1n lane_w1 w1 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nlw1p lane_w1 w1 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nlw2n lane_w2 w2 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nlw2p lane_w2 w2 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nlw3n lane_w3 w3 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nlw3p lane_w3 w3 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nlw4n lane_w4 w4 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nlw4p lane_w4 w4 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nlw5n lane_w5 w5 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nlw5p lane_w5 w5 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nlw6n lane_w6 w6 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nlw6p lane_w6 w6 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nlw7n lane_w7 w7 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nlw7p lane_w7 w7 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nlw8n lane_w8 w8 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nlw8p lane_w8 w8 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nle1n lane_e1 e1 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nle1p lane_e1 e1 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nle2n lane_e2 e2 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nle2p lane_e2 e2 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nle3n lane_e3 e3 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nle3p lane_e3 e3 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nle4n lane_e4 e4 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nle4p lane_e4 e4 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nle5n lane_e5 e5 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nle5p lane_e5 e5 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nle6n lane_e6 e6 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nle6p lane_e6 e6 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nle7n lane_e7 e7 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nle7p lane_e7 e7 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nle8n lane_e8 e8 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nle8p lane_e8 e8 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ input stage of a lane's deskew line
Nle9n lane_e9 e9 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ dummy lane input, matches the victim at the west end
Nle9p lane_e9 e9 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ dummy lane input, matches the victim at the west end

* Add wire loads
Cw_centre centre vss {0.15f*wscale*cscale}
Cw_w0 w0 vss {0.15f*wscale*cscale}
Cw_e0 e0 vss {0.15f*wscale*cscale}
Cw_lane_w1 lane_w1 vss {0.15f*wscale*cscale}
Cw_lane_w2 lane_w2 vss {0.15f*wscale*cscale}
Cw_lane_w3 lane_w3 vss {0.15f*wscale*cscale}
Cw_lane_w4 lane_w4 vss {0.15f*wscale*cscale}
Cw_lane_w5 lane_w5 vss {0.15f*wscale*cscale}
Cw_lane_w6 lane_w6 vss {0.15f*wscale*cscale}
Cw_lane_w7 lane_w7 vss {0.15f*wscale*cscale}
Cw_lane_w8 lane_w8 vss {0.15f*wscale*cscale}
Cw_lane_e1 lane_e1 vss {0.15f*wscale*cscale}
Cw_lane_e2 lane_e2 vss {0.15f*wscale*cscale}
Cw_lane_e3 lane_e3 vss {0.15f*wscale*cscale}
Cw_lane_e4 lane_e4 vss {0.15f*wscale*cscale}
Cw_lane_e5 lane_e5 vss {0.15f*wscale*cscale}
Cw_lane_e6 lane_e6 vss {0.15f*wscale*cscale}
Cw_lane_e7 lane_e7 vss {0.15f*wscale*cscale}
Cw_lane_e8 lane_e8 vss {0.15f*wscale*cscale}
Cw_lane_e9 lane_e9 vss {0.15f*wscale*cscale}
.ends clkspine
