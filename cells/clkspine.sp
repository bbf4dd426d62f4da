* Receive clock spine
.subckt clkspine in out vdd vss

* Buffer the input
Nb0an buf0 in vss vss nmos_slvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} $ a quarter of the wire driver
Nb0ap buf0 in vdd vdd pmos_slvt l=20n nfin=14 asej={sd_area(14)} adej={sd_area(14)} psej={sd_perim(14)} pdej={sd_perim(14)} $ p side one sixth wider to even out the edges
Nb0bn seg0 buf0 vss vss nmos_slvt l=20n nfin=48 asej={sd_area(48)} adej={sd_area(48)} psej={sd_perim(48)} pdej={sd_perim(48)} $ drives four or five 50 um sections and their lane loads
Nb0bp seg0 buf0 vdd vdd pmos_slvt l=20n nfin=56 asej={sd_area(56)} adej={sd_area(56)} psej={sd_perim(56)} pdej={sd_perim(56)} $ drives four or five 50 um sections and their lane loads

* Run the wire past lanes 1 to 4
Rs1 seg0 tap1 {20*rscale}
Cs1a seg0 vss {5f*cscale}
Cs1b tap1 vss {5f*cscale}
Rs2 tap1 tap2 {20*rscale}
Cs2a tap1 vss {5f*cscale}
Cs2b tap2 vss {5f*cscale}
Rs3 tap2 tap3 {20*rscale}
Cs3a tap2 vss {5f*cscale}
Cs3b tap3 vss {5f*cscale}
Rs4 tap3 tap4 {20*rscale}
Cs4a tap3 vss {5f*cscale}
Cs4b tap4 vss {5f*cscale}

* Repeat at lane 4
Nb1an buf1 tap4 vss vss nmos_slvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} $ a quarter of the wire driver
Nb1ap buf1 tap4 vdd vdd pmos_slvt l=20n nfin=14 asej={sd_area(14)} adej={sd_area(14)} psej={sd_perim(14)} pdej={sd_perim(14)} $ p side one sixth wider to even out the edges
Nb1bn seg1 buf1 vss vss nmos_slvt l=20n nfin=48 asej={sd_area(48)} adej={sd_area(48)} psej={sd_perim(48)} pdej={sd_perim(48)} $ drives four or five 50 um sections and their lane loads
Nb1bp seg1 buf1 vdd vdd pmos_slvt l=20n nfin=56 asej={sd_area(56)} adej={sd_area(56)} psej={sd_perim(56)} pdej={sd_perim(56)} $ drives four or five 50 um sections and their lane loads

* Run the wire past lanes 5 to 8
Rs5 seg1 tap5 {20*rscale}
Cs5a seg1 vss {5f*cscale}
Cs5b tap5 vss {5f*cscale}
Rs6 tap5 tap6 {20*rscale}
Cs6a tap5 vss {5f*cscale}
Cs6b tap6 vss {5f*cscale}
Rs7 tap6 tap7 {20*rscale}
Cs7a tap6 vss {5f*cscale}
Cs7b tap7 vss {5f*cscale}
Rs8 tap7 tap8 {20*rscale}
Cs8a tap7 vss {5f*cscale}
Cs8b tap8 vss {5f*cscale}

* Repeat at lane 8
Nb2an buf2 tap8 vss vss nmos_slvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} $ a quarter of the wire driver
Nb2ap buf2 tap8 vdd vdd pmos_slvt l=20n nfin=14 asej={sd_area(14)} adej={sd_area(14)} psej={sd_perim(14)} pdej={sd_perim(14)} $ p side one sixth wider to even out the edges
Nb2bn seg2 buf2 vss vss nmos_slvt l=20n nfin=48 asej={sd_area(48)} adej={sd_area(48)} psej={sd_perim(48)} pdej={sd_perim(48)} $ drives four or five 50 um sections and their lane loads
Nb2bp seg2 buf2 vdd vdd pmos_slvt l=20n nfin=56 asej={sd_area(56)} adej={sd_area(56)} psej={sd_perim(56)} pdej={sd_perim(56)} $ drives four or five 50 um sections and their lane loads

* Run the wire past lanes 9 to 12
Rs9 seg2 tap9 {20*rscale}
Cs9a seg2 vss {5f*cscale}
Cs9b tap9 vss {5f*cscale}
Rs10 tap9 tap10 {20*rscale}
Cs10a tap9 vss {5f*cscale}
Cs10b tap10 vss {5f*cscale}
Rs11 tap10 tap11 {20*rscale}
Cs11a tap10 vss {5f*cscale}
Cs11b tap11 vss {5f*cscale}
Rs12 tap11 tap12 {20*rscale}
Cs12a tap11 vss {5f*cscale}
Cs12b tap12 vss {5f*cscale}

* Repeat at lane 12
Nb3an buf3 tap12 vss vss nmos_slvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} $ a quarter of the wire driver
Nb3ap buf3 tap12 vdd vdd pmos_slvt l=20n nfin=14 asej={sd_area(14)} adej={sd_area(14)} psej={sd_perim(14)} pdej={sd_perim(14)} $ p side one sixth wider to even out the edges
Nb3bn seg3 buf3 vss vss nmos_slvt l=20n nfin=48 asej={sd_area(48)} adej={sd_area(48)} psej={sd_perim(48)} pdej={sd_perim(48)} $ drives four or five 50 um sections and their lane loads
Nb3bp seg3 buf3 vdd vdd pmos_slvt l=20n nfin=56 asej={sd_area(56)} adej={sd_area(56)} psej={sd_perim(56)} pdej={sd_perim(56)} $ drives four or five 50 um sections and their lane loads

* Run the wire past lanes 13 to 17
Rs13 seg3 tap13 {20*rscale}
Cs13a seg3 vss {5f*cscale}
Cs13b tap13 vss {5f*cscale}
Rs14 tap13 tap14 {20*rscale}
Cs14a tap13 vss {5f*cscale}
Cs14b tap14 vss {5f*cscale}
Rs15 tap14 tap15 {20*rscale}
Cs15a tap14 vss {5f*cscale}
Cs15b tap15 vss {5f*cscale}
Rs16 tap15 tap16 {20*rscale}
Cs16a tap15 vss {5f*cscale}
Cs16b tap16 vss {5f*cscale}
Rs17 tap16 out {20*rscale}
Cs17a tap16 vss {5f*cscale}
Cs17b out vss {5f*cscale}

* Load every tap with a lane input stage
* Full inverters stand in for the lanes, because MOS-capacitor loads with tied channels
* broke the operating point at ss.
Nl1n lane1 tap1 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl1p lane1 tap1 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl2n lane2 tap2 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl2p lane2 tap2 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl3n lane3 tap3 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl3p lane3 tap3 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl4n lane4 tap4 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl4p lane4 tap4 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl5n lane5 tap5 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl5p lane5 tap5 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl6n lane6 tap6 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl6p lane6 tap6 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl7n lane7 tap7 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl7p lane7 tap7 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl8n lane8 tap8 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl8p lane8 tap8 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl9n lane9 tap9 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl9p lane9 tap9 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl10n lane10 tap10 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl10p lane10 tap10 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl11n lane11 tap11 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl11p lane11 tap11 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl12n lane12 tap12 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl12p lane12 tap12 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl13n lane13 tap13 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl13p lane13 tap13 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl14n lane14 tap14 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl14p lane14 tap14 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl15n lane15 tap15 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl15p lane15 tap15 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl16n lane16 tap16 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage
Nl16p lane16 tap16 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ copy of the deskew line input stage

* Add wire loads
Cw_buf0 buf0 vss {0.15f*wscale*cscale}
Cw_seg0 seg0 vss {0.15f*wscale*cscale}
Cw_tap1 tap1 vss {0.15f*wscale*cscale}
Cw_tap2 tap2 vss {0.15f*wscale*cscale}
Cw_tap3 tap3 vss {0.15f*wscale*cscale}
Cw_tap4 tap4 vss {0.15f*wscale*cscale}
Cw_buf1 buf1 vss {0.15f*wscale*cscale}
Cw_seg1 seg1 vss {0.15f*wscale*cscale}
Cw_tap5 tap5 vss {0.15f*wscale*cscale}
Cw_tap6 tap6 vss {0.15f*wscale*cscale}
Cw_tap7 tap7 vss {0.15f*wscale*cscale}
Cw_tap8 tap8 vss {0.15f*wscale*cscale}
Cw_buf2 buf2 vss {0.15f*wscale*cscale}
Cw_seg2 seg2 vss {0.15f*wscale*cscale}
Cw_tap9 tap9 vss {0.15f*wscale*cscale}
Cw_tap10 tap10 vss {0.15f*wscale*cscale}
Cw_tap11 tap11 vss {0.15f*wscale*cscale}
Cw_tap12 tap12 vss {0.15f*wscale*cscale}
Cw_buf3 buf3 vss {0.15f*wscale*cscale}
Cw_seg3 seg3 vss {0.15f*wscale*cscale}
Cw_tap13 tap13 vss {0.15f*wscale*cscale}
Cw_tap14 tap14 vss {0.15f*wscale*cscale}
Cw_tap15 tap15 vss {0.15f*wscale*cscale}
Cw_tap16 tap16 vss {0.15f*wscale*cscale}
Cw_lane1 lane1 vss {0.15f*wscale*cscale}
Cw_lane2 lane2 vss {0.15f*wscale*cscale}
Cw_lane3 lane3 vss {0.15f*wscale*cscale}
Cw_lane4 lane4 vss {0.15f*wscale*cscale}
Cw_lane5 lane5 vss {0.15f*wscale*cscale}
Cw_lane6 lane6 vss {0.15f*wscale*cscale}
Cw_lane7 lane7 vss {0.15f*wscale*cscale}
Cw_lane8 lane8 vss {0.15f*wscale*cscale}
Cw_lane9 lane9 vss {0.15f*wscale*cscale}
Cw_lane10 lane10 vss {0.15f*wscale*cscale}
Cw_lane11 lane11 vss {0.15f*wscale*cscale}
Cw_lane12 lane12 vss {0.15f*wscale*cscale}
Cw_lane13 lane13 vss {0.15f*wscale*cscale}
Cw_lane14 lane14 vss {0.15f*wscale*cscale}
Cw_lane15 lane15 vss {0.15f*wscale*cscale}
Cw_lane16 lane16 vss {0.15f*wscale*cscale}
.ends clkspine
