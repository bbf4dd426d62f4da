* Forwarded clock lane
.subckt clock_lane ck8 ck8b ck4 ck4b ck2 ck2b zcode0 zcode1 zcode2 en ck_far vdd_cktx vdd_ck vdd_agg vss

* Serialise the word 0xAA on die A
Xclock vss vdd_cktx vss vdd_cktx vss vdd_cktx vss vdd_cktx ck8 ck8b ck4 ck4b ck2 ck2b zcode0 zcode1 zcode2 tx_c vdd_cktx vss tx_lane
Xpad_tc tx_c vdd_cktx vss pad

* Send it between two idle lines
* One idle driver on die A holds both outer lines low, and their far ends are open pads.
Xclockline idle_c tx_c idle_c open_c1 rx_c open_c3 vss channel
Xidle_c vdd_agg idle_c vdd_agg vdd_agg vdd_agg vdd_agg vss sst_drv
Xpad_ic idle_c vdd_agg vss pad
Xpad_oc1 open_c1 vdd_agg vss pad
Xpad_oc3 open_c3 vdd_agg vss pad

* Receive and distribute on die B
Xpad_rc rx_c vdd_ck vss pad
Xclkrx rx_c en ck_rx vdd_ck vss clkrx
Xspine ck_rx ck_far vdd_ck vss clkspine
.ends clock_lane
