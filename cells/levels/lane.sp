* Data lane with clock lane, neighbours and loopback path
* Die A transmits the victim (line 2), its two neighbours (lines 1 and 3) and the forwarded
* clock. Die B receives the victim and the clock, and its own transmitter drives its own pad,
* which the off loopback switch couples into the victim receiver.
.subckt lane
+ vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7
+ near1_in near3_in own_in ck8_in tx_rstb rx_rstb rx_clk_en lb_en lb_enb vref
+ zcode0 zcode1 zcode2 code0 code1 code2 code3 code4 code5 code6
+ q0 q1 q2 q3 q4 q5 q6 q7 word_clk
+ vdd_tx vdd_rx vdd_ck vdd_ckspine vdd_cktx vdd_txclk vdd_agg vss

* die A transmit clocks, shared by every lane
Xtxclk ck8_in tx_rstb ck8 ck8b ck4 ck4b ck2 ck2b vdd_txclk vss txclk

* die A victim transmitter
Xvictim vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7 ck8 ck8b ck4 ck4b ck2 ck2b zcode0 zcode1 zcode2 tx_v vdd_tx vss tx_lane

* die A neighbours, serial streams into their own drivers
* Their serialisers are left out to halve the run time, so their two lanes' clock load
* is added here to keep txclk loaded as in the slice.
Xnear1_serial near1_in near1_pre_in vdd_agg vss route length=3 ohms_per_um=4.062 ff_per_um=0.1942
Xnear1_pre near1_pre_in near1_pre_out vdd_agg vss predrv
Xnear1_predriver near1_pre_out near1_drive vdd_agg vss route length=5 ohms_per_um=0.3298 ff_per_um=0.3517
Xnear1_drv near1_drive near1_drv_out zcode0 zcode1 zcode2 vdd_agg vss sst_drv
Xnear1_driver_pad near1_drv_out tx_n1 vdd_agg vss route length=15 ohms_per_um=0.1649 ff_per_um=0.7033
Xnear3_serial near3_in near3_pre_in vdd_agg vss route length=3 ohms_per_um=4.062 ff_per_um=0.1942
Xnear3_pre near3_pre_in near3_pre_out vdd_agg vss predrv
Xnear3_predriver near3_pre_out near3_drive vdd_agg vss route length=5 ohms_per_um=0.3298 ff_per_um=0.3517
Xnear3_drv near3_drive near3_drv_out zcode0 zcode1 zcode2 vdd_agg vss sst_drv
Xnear3_driver_pad near3_drv_out tx_n3 vdd_agg vss route length=15 ohms_per_um=0.1649 ff_per_um=0.7033
Xnear_load ck8 ck8b ck4 ck4b ck2 ck2b vdd_txclk vss ckload

* die A pads
Xpad_tv tx_v vdd_tx vss pad
Xpad_tn1 tx_n1 vdd_agg vss pad
Xpad_tn3 tx_n3 vdd_agg vss pad

* data channel, victim between its neighbours
Xdata tx_n1 tx_v tx_n3 rx_n1 rx_v rx_n3 vss channel

* die B pads
Xpad_rv rx_v vdd_rx vss pad
Xpad_rn1 rx_n1 vdd_agg vss pad
Xpad_rn3 rx_n3 vdd_agg vss pad

* die B own transmitter and its line towards die A
Xown_serial own_in own_pre_in vdd_agg vss route length=3 ohms_per_um=4.062 ff_per_um=0.1942
Xown_pre own_pre_in own_pre_out vdd_agg vss predrv
Xown_predriver own_pre_out own_drive vdd_agg vss route length=5 ohms_per_um=0.3298 ff_per_um=0.3517
Xown_drv own_drive own_drv_out zcode0 zcode1 zcode2 vdd_agg vss sst_drv
Xown_driver_pad own_drv_out tx_o vdd_agg vss route length=15 ohms_per_um=0.1649 ff_per_um=0.7033
Xpad_to tx_o vdd_agg vss pad
Xownline idle_o tx_o idle_o open_o1 far_o open_o3 vss channel
Xidle_o vdd_agg idle_o vdd_agg vdd_agg vdd_agg vdd_agg vss sst_drv
Xpad_io idle_o vdd_agg vss pad
Xpad_oo1 open_o1 vdd_agg vss pad
Xpad_fo far_o vdd_agg vss pad
Xpad_oo3 open_o3 vdd_agg vss pad

* die B loopback path, off in mission mode
Xlb_wire tx_o lb_mid vdd_rx vss lb_wire
Xlb_switch lb_mid lb_pad lb_en lb_enb vdd_rx vss lb_switch
Xpad_switch lb_pad rx_v vdd_rx vss route length=10 ohms_per_um=0.3298 ff_per_um=0.3517

* forwarded clock lane, from its serialiser to the far end of the spine's west arm
Xclocklane ck8 ck8b ck4 ck4b ck2 ck2b zcode0 zcode1 zcode2 rx_clk_en ck_lane vdd_cktx vdd_ckspine vdd_agg vss clock_lane

* die B victim receiver
Xrx rx_v vref ck_lane code0 code1 code2 code3 code4 code5 code6 rx_rstb q0 q1 q2 q3 q4 q5 q6 q7 word_clk vdd_rx vdd_ck vss rx_lane
.ends lane
