* TX lane
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b ck4 ck4b ck2 ck2b zcode0 zcode1 zcode2 pad vdd vss
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b ck4 ck4b ck2 ck2b q vdd vss ser8
Xpre q drvin vdd vss predrv
Xdrv drvin pad zcode0 zcode1 zcode2 vdd vss sst_drv
.ends tx_lane
