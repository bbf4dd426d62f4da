* Receive divider
.subckt rxdiv ck ckb rx_rstb ck4 ck4b ck4q ck4qb ck2 ck2b word_clk vdd vss

* Retime reset release on ckb
* rx_rstb reaches the dividers only through these flops, so keep the clock
* running for at least three ck periods while rx_rstb is low.
Xsync1 rx_rstb ckb ck rstb_meta rstb_metab vdd vss dff
Xsync2 rstb_meta ckb ck rstb_sync rstb_syncb vdd vss dff

* Divide ck by two
Xdiv4 ck ckb rstb_sync ck4 ck4b vdd vss div2

* Delay ck4 by half a ck period for the even slicer
Xquad ck4 ckb ck ck4q ck4qb vdd vss dff

* Divide ck4 by two on its falling edge
Xdiv2 ck4b ck4 rstb_sync ck2 ck2b vdd vss div2

* Invert ck2 into the word clock
* The inversion puts the change of q near the falling edge of word_clk, so the
* logic captures on the rising edge with half a word period on each side.
Xword vss vdd ck2 word_clk INVx2_ASAP7_75t_R
.ends rxdiv
