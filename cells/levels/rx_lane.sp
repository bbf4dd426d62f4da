* Receive data lane
.subckt rx_lane pad vref ck_in code0 code1 code2 code3 code4 code5 code6 rx_rstb q0 q1 q2 q3 q4 q5 q6 q7 word_clk vdd vdd_ck vss

* Deskew and sampling clocks on the clock rail
Xdeskew ck_in ck_dsk code0 code1 code2 code3 code4 code5 code6 vdd_ck vss dsk_line
Xckgen ck_dsk ck ckb vdd_ck vss ckgen

* Slice on both clock edges
Xslice_even pad vref ck even_p even_m vdd vss strongarm
Xslice_odd pad vref ckb odd_p odd_m vdd vss strongarm
Xhold_even even_m even_p even evenb vdd vss srlatch
Xhold_odd odd_m odd_p odd oddb vdd vss srlatch

* Divide and deserialise
Xrxdiv ck ckb rx_rstb ck4 ck4b ck4q ck4qb ck2 ck2b word_clk vdd vss rxdiv
Xdemux even odd ck4 ck4b ck4q ck4qb ck2 ck2b q0 q1 q2 q3 q4 q5 q6 q7 vdd vss demux8
.ends rx_lane
