* Deskew line

* Coarse stage, two inverters
.subckt dsk_stage in out vdd vss
N1n mid in vss vss nmos_slvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ 4 fins, so the 0.15 fF of wire is half the share of the node that it was at 2 fins
N1p mid in vdd vdd pmos_slvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ equal to N1n, so rising and falling edges cross at mid-rail together
N2n out mid vss vss nmos_slvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ equal to N1n, so the stage delays both edges alike
N2p out mid vdd vdd pmos_slvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ equal to N1n, so the stage delays both edges alike
* Load mid with two idle tap drivers and out with one, so both nodes carry two tap-driver gates
* beside the next inverter, because unequal node loads skew the high time
Xmatch mid vss vss vdd vdd vss dsk_tap
Xmatch2 mid vss vss vdd vdd vss dsk_tap
Xidle out vss vss vdd vdd vss dsk_tap
* Add 0.18 fF a node, which sets the range at ff near 127 ps
Cl_mid mid vss {0.18f*cscale}
Cl_out out vss {0.18f*cscale}
Cw_mid mid vss {0.15f*wscale*cscale}
.ends dsk_stage

* Tap driver, a tristate inverter
.subckt dsk_tap in out en enb vdd vss
Npin up in vdd vdd pmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ slvt 2 fins keep two multiplexer levels near 25 ps at tt
Npen out enb up vdd pmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ enable next to the output, so an idle tap does not kick it
Nnen out en down vss nmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ enable next to the output, so an idle tap does not kick it
Nnin down in vss vss nmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ equal to Npin, every tap sees the same gate load whether picked or not
.ends dsk_tap

* Fine load unit
.subckt dsk_load node on off vdd vss
Cu node plate {0.17f*cscale}
Nsw plate on vss vss nmos_rvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ rvt leaks little from the floating plate at ss, 2 fins settle Cu within an edge
Rb plate vss {10meg*rscale}
* Add gate loads switched at their channels, because Cu alone scales with cscale and made the fine span grow 35 % more than the stages from ff to ss
Ngaten off node off vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ channel forms only while off is low
Ngatep on node on vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ channel forms only while on is high
.ends dsk_load

* One-hot decode of two bits
.subckt dsk_decode a b y0 y1 y2 y3 yb0 yb1 yb2 yb3 vdd vss
Nan ab a vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nap ab a vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nbn bb b vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nbp bb b vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N0na yb0 ab s0 vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N0nb s0 bb vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N0pa yb0 ab vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N0pb yb0 bb vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N1na yb1 a s1 vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N1nb s1 bb vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N1pa yb1 a vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N1pb yb1 bb vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N2na yb2 ab s2 vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N2nb s2 b vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N2pa yb2 ab vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N2pb yb2 b vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N3na yb3 a s3 vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N3nb s3 b vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N3pa yb3 a vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N3pb yb3 b vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N0in y0 yb0 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N0ip y0 yb0 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N1in y1 yb1 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N1ip y1 yb1 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N2in y2 yb2 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N2ip y2 yb2 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N3in y3 yb3 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
N3ip y3 yb3 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
.ends dsk_decode

* Deskew line: code6 to code3 pick one of 16 taps, code2 to code0 switch in up to seven fine loads
.subckt dsk_line in out code0 code1 code2 code3 code4 code5 code6 vdd vss

* Input stage
Ninn tap0 in vss vss nmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ 2 fins keep the load on the spine tap that its other lanes' loads assume
Ninp tap0 in vdd vdd pmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ equal to Ninn, so rising and falling edges cross at mid-rail together
* Leave tap 0 without the idle driver and capacitor of a stage output, because with them the
* 2-fin input stage delayed falling edges 1.6 ps more than rising ones at ss with doubled wire

* Coarse stages
Xstage1 tap0 tap1 vdd vss dsk_stage
Xstage2 tap1 tap2 vdd vss dsk_stage
Xstage3 tap2 tap3 vdd vss dsk_stage
Xstage4 tap3 tap4 vdd vss dsk_stage
Xstage5 tap4 tap5 vdd vss dsk_stage
Xstage6 tap5 tap6 vdd vss dsk_stage
Xstage7 tap6 tap7 vdd vss dsk_stage
Xstage8 tap7 tap8 vdd vss dsk_stage
Xstage9 tap8 tap9 vdd vss dsk_stage
Xstage10 tap9 tap10 vdd vss dsk_stage
Xstage11 tap10 tap11 vdd vss dsk_stage
Xstage12 tap11 tap12 vdd vss dsk_stage
Xstage13 tap12 tap13 vdd vss dsk_stage
Xstage14 tap13 tap14 vdd vss dsk_stage
Xstage15 tap14 tap15 vdd vss dsk_stage
Nendn spare tap15 vss vss nmos_slvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ gives tap 15 the input load of a next stage
Nendp spare tap15 vdd vdd pmos_slvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ gives tap 15 the input load of a next stage

* Decode the tap in each group and the group
Xpick code3 code4 pick0 pick1 pick2 pick3 pickb0 pickb1 pickb2 pickb3 vdd vss dsk_decode
Xgroup code5 code6 group0 group1 group2 group3 groupb0 groupb1 groupb2 groupb3 vdd vss dsk_decode

* Pick a tap in every group
Xtap0 tap0 lane0 pick0 pickb0 vdd vss dsk_tap
Xtap1 tap1 lane0 pick1 pickb1 vdd vss dsk_tap
Xtap2 tap2 lane0 pick2 pickb2 vdd vss dsk_tap
Xtap3 tap3 lane0 pick3 pickb3 vdd vss dsk_tap
Xtap4 tap4 lane1 pick0 pickb0 vdd vss dsk_tap
Xtap5 tap5 lane1 pick1 pickb1 vdd vss dsk_tap
Xtap6 tap6 lane1 pick2 pickb2 vdd vss dsk_tap
Xtap7 tap7 lane1 pick3 pickb3 vdd vss dsk_tap
Xtap8 tap8 lane2 pick0 pickb0 vdd vss dsk_tap
Xtap9 tap9 lane2 pick1 pickb1 vdd vss dsk_tap
Xtap10 tap10 lane2 pick2 pickb2 vdd vss dsk_tap
Xtap11 tap11 lane2 pick3 pickb3 vdd vss dsk_tap
Xtap12 tap12 lane3 pick0 pickb0 vdd vss dsk_tap
Xtap13 tap13 lane3 pick1 pickb1 vdd vss dsk_tap
Xtap14 tap14 lane3 pick2 pickb2 vdd vss dsk_tap
Xtap15 tap15 lane3 pick3 pickb3 vdd vss dsk_tap

* Pick the group
Xlane0 lane0 merged group0 groupb0 vdd vss dsk_tap
Xlane1 lane1 merged group1 groupb1 vdd vss dsk_tap
Xlane2 lane2 merged group2 groupb2 vdd vss dsk_tap
Xlane3 lane3 merged group3 groupb3 vdd vss dsk_tap

* Fine nodes and output
Nfine1n fine1 merged vss vss nmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ sets the fine step with the unit load, slvt tracks the stages
Nfine1p fine1 merged vdd vdd pmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ sets the fine step with the unit load, slvt tracks the stages
Nfine2n fine2 fine1 vss vss nmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Nfine1n, so both fine nodes take the same step
Nfine2p fine2 fine1 vdd vdd pmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Nfine1n, so both fine nodes take the same step
Noutn out fine2 vss vss nmos_slvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perim(3)} pdej={sd_perim(3)} $ drives ckgen and its wire with a fixed edge at every code
Noutp out fine2 vdd vdd pmos_slvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perim(3)} pdej={sd_perim(3)} $ drives ckgen and its wire with a fixed edge at every code

* Decode code2 to code0 into a thermometer, low while unit k is on
Nlow1n0 low1 code0 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow1n1 low1 code1 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow1n2 low1 code2 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow1p0 low1s0 code0 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow1p1 low1s1 code1 low1s0 vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow1p2 low1 code2 low1s1 vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow2n0 low2 code1 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow2n1 low2 code2 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow2p0 low2s0 code1 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow2p1 low2 code2 low2s0 vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow3n0 low3 code0 low3s0 vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow3n1 low3s0 code1 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow3n2 low3 code2 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow3p0 low3s1 code0 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow3p1 low3s1 code1 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow3p2 low3 code2 low3s1 vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow4n low4 code2 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow4p low4 code2 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow5p0 low5s0 code0 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow5p1 low5 code1 low5s0 vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow5p2 low5 code2 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow5n0 low5s1 code0 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow5n1 low5s1 code1 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow5n2 low5 code2 low5s1 vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow6p0 low6 code1 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow6p1 low6 code2 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow6n0 low6 code1 low6s0 vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow6n1 low6s0 code2 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow7p0 low7 code0 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow7p1 low7 code1 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow7p2 low7 code2 vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow7n0 low7 code0 low7s0 vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow7n1 low7s0 code1 low7s1 vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin
Nlow7n2 low7s1 code2 vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static decode, one fin

* Drive both rails of each unit
Non1n on1 low1 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ carries the channel charge of the gate loads every edge
Non1p on1 low1 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ carries the channel charge of the gate loads every edge
Noff1n off1 on1 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Noff1p off1 on1 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Non2n on2 low2 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Non2p on2 low2 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Noff2n off2 on2 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Noff2p off2 on2 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Non3n on3 low3 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Non3p on3 low3 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Noff3n off3 on3 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Noff3p off3 on3 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Non4n on4 low4 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Non4p on4 low4 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Noff4n off4 on4 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Noff4p off4 on4 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Non5n on5 low5 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Non5p on5 low5 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Noff5n off5 on5 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Noff5p off5 on5 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Non6n on6 low6 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Non6p on6 low6 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Noff6n off6 on6 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Noff6p off6 on6 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Non7n on7 low7 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Non7p on7 low7 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Noff7n off7 on7 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n
Noff7p off7 on7 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ as Non1n

* Fine loads, odd units on fine1 and even units on fine2, so the high time holds
Xload1 fine1 on1 off1 vdd vss dsk_load
Xload2 fine2 on2 off2 vdd vss dsk_load
Xload3 fine1 on3 off3 vdd vss dsk_load
Xload4 fine2 on4 off4 vdd vss dsk_load
Xload5 fine1 on5 off5 vdd vss dsk_load
Xload6 fine2 on6 off6 vdd vss dsk_load
Xload7 fine1 on7 off7 vdd vss dsk_load

* Wire
Cw_spare spare vss {0.15f*wscale*cscale}
Cw_tap0 tap0 vss {0.15f*wscale*cscale}
Cw_tap1 tap1 vss {0.15f*wscale*cscale}
Cw_tap2 tap2 vss {0.15f*wscale*cscale}
Cw_tap3 tap3 vss {0.15f*wscale*cscale}
Cw_tap4 tap4 vss {0.15f*wscale*cscale}
Cw_tap5 tap5 vss {0.15f*wscale*cscale}
Cw_tap6 tap6 vss {0.15f*wscale*cscale}
Cw_tap7 tap7 vss {0.15f*wscale*cscale}
Cw_tap8 tap8 vss {0.15f*wscale*cscale}
Cw_tap9 tap9 vss {0.15f*wscale*cscale}
Cw_tap10 tap10 vss {0.15f*wscale*cscale}
Cw_tap11 tap11 vss {0.15f*wscale*cscale}
Cw_tap12 tap12 vss {0.15f*wscale*cscale}
Cw_tap13 tap13 vss {0.15f*wscale*cscale}
Cw_tap14 tap14 vss {0.15f*wscale*cscale}
Cw_tap15 tap15 vss {0.15f*wscale*cscale}
Cw_lane0 lane0 vss {0.15f*wscale*cscale}
Cw_lane1 lane1 vss {0.15f*wscale*cscale}
Cw_lane2 lane2 vss {0.15f*wscale*cscale}
Cw_lane3 lane3 vss {0.15f*wscale*cscale}
Cw_merged merged vss {0.15f*wscale*cscale}
Cw_fine1 fine1 vss {0.15f*wscale*cscale}
Cw_fine2 fine2 vss {0.15f*wscale*cscale}
.ends dsk_line
