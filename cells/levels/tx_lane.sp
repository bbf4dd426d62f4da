* TX lane
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b ck4 ck4b ck2 ck2b zcode0 zcode1 zcode2 pad vdd vss
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b ck4 ck4b ck2 ck2b q vdd vss ser8
Xserial q pre_in vdd vss route length=3 ohms_per_um=4.062 ff_per_um=0.1942
Xpre pre_in pre_out vdd vss predrv
Xpredriver pre_out drvin vdd vss route length=5 ohms_per_um=0.3298 ff_per_um=0.3517
Xdrv drvin drv_out zcode0 zcode1 zcode2 vdd vss sst_drv
Xdriver_pad drv_out pad vdd vss route length=15 ohms_per_um=0.1649 ff_per_um=0.7033
.ends tx_lane
