* TX clock divider and distribution
.subckt txclk ck8_in tx_rstb ck8 ck8b ck4 ck4b ck2 ck2b vdd vss

* Buffer the input clock
Xbuf8 ck8_in ck8_0 ck8b_0 vdd vss ckbuf

* Release reset on a falling edge of ck8
Xsync ck8b_0 ck8_0 tx_rstb rstb vdd vss rstsync

* Divide to 4 GHz and 2 GHz
Xdiv4 ck8_0 ck8b_0 rstb q4 q4b vdd vss div2
Xbuf4 q4 ck4_0 ck4b_0 vdd vss ckbuf
Xdiv2 ck4_0 ck4b_0 rstb q2 q2b vdd vss div2
Xbuf2 q2 ck2_0 ck2b_0 vdd vss ckbuf

* Distribute ck8
Xrep_ck8_1 ck8_0 ck8_r1 vdd vss ckrep
Xwire_ck8_1 ck8_r1 ck8_1 ck8_2 vdd vss ckwire
Xrep_ck8_2 ck8_2 ck8_r2 vdd vss ckrep
Xwire_ck8_2 ck8_r2 ck8_3 ck8_4 vdd vss ckwire
Xrep_ck8_3 ck8_4 ck8_r3 vdd vss ckrep
Xwire_ck8_3 ck8_r3 ck8_5 ck8_6 vdd vss ckwire
Xrep_ck8_4 ck8_6 ck8_r4 vdd vss ckrep
Xwire_ck8_4 ck8_r4 ck8_7 ck8 vdd vss ckwire

* Distribute ck8b
Xrep_ck8b_1 ck8b_0 ck8b_r1 vdd vss ckrep
Xwire_ck8b_1 ck8b_r1 ck8b_1 ck8b_2 vdd vss ckwire
Xrep_ck8b_2 ck8b_2 ck8b_r2 vdd vss ckrep
Xwire_ck8b_2 ck8b_r2 ck8b_3 ck8b_4 vdd vss ckwire
Xrep_ck8b_3 ck8b_4 ck8b_r3 vdd vss ckrep
Xwire_ck8b_3 ck8b_r3 ck8b_5 ck8b_6 vdd vss ckwire
Xrep_ck8b_4 ck8b_6 ck8b_r4 vdd vss ckrep
Xwire_ck8b_4 ck8b_r4 ck8b_7 ck8b vdd vss ckwire

* Distribute ck4
Xrep_ck4_1 ck4_0 ck4_r1 vdd vss ckrep
Xwire_ck4_1 ck4_r1 ck4_1 ck4_2 vdd vss ckwire
Xrep_ck4_2 ck4_2 ck4_r2 vdd vss ckrep
Xwire_ck4_2 ck4_r2 ck4_3 ck4_4 vdd vss ckwire
Xrep_ck4_3 ck4_4 ck4_r3 vdd vss ckrep
Xwire_ck4_3 ck4_r3 ck4_5 ck4_6 vdd vss ckwire
Xrep_ck4_4 ck4_6 ck4_r4 vdd vss ckrep
Xwire_ck4_4 ck4_r4 ck4_7 ck4 vdd vss ckwire

* Distribute ck4b
Xrep_ck4b_1 ck4b_0 ck4b_r1 vdd vss ckrep
Xwire_ck4b_1 ck4b_r1 ck4b_1 ck4b_2 vdd vss ckwire
Xrep_ck4b_2 ck4b_2 ck4b_r2 vdd vss ckrep
Xwire_ck4b_2 ck4b_r2 ck4b_3 ck4b_4 vdd vss ckwire
Xrep_ck4b_3 ck4b_4 ck4b_r3 vdd vss ckrep
Xwire_ck4b_3 ck4b_r3 ck4b_5 ck4b_6 vdd vss ckwire
Xrep_ck4b_4 ck4b_6 ck4b_r4 vdd vss ckrep
Xwire_ck4b_4 ck4b_r4 ck4b_7 ck4b vdd vss ckwire

* Distribute ck2
Xrep_ck2_1 ck2_0 ck2_r1 vdd vss ckrep
Xwire_ck2_1 ck2_r1 ck2_1 ck2_2 vdd vss ckwire
Xrep_ck2_2 ck2_2 ck2_r2 vdd vss ckrep
Xwire_ck2_2 ck2_r2 ck2_3 ck2_4 vdd vss ckwire
Xrep_ck2_3 ck2_4 ck2_r3 vdd vss ckrep
Xwire_ck2_3 ck2_r3 ck2_5 ck2_6 vdd vss ckwire
Xrep_ck2_4 ck2_6 ck2_r4 vdd vss ckrep
Xwire_ck2_4 ck2_r4 ck2_7 ck2 vdd vss ckwire

* Distribute ck2b
Xrep_ck2b_1 ck2b_0 ck2b_r1 vdd vss ckrep
Xwire_ck2b_1 ck2b_r1 ck2b_1 ck2b_2 vdd vss ckwire
Xrep_ck2b_2 ck2b_2 ck2b_r2 vdd vss ckrep
Xwire_ck2b_2 ck2b_r2 ck2b_3 ck2b_4 vdd vss ckwire
Xrep_ck2b_3 ck2b_4 ck2b_r3 vdd vss ckrep
Xwire_ck2b_3 ck2b_r3 ck2b_5 ck2b_6 vdd vss ckwire
Xrep_ck2b_4 ck2b_6 ck2b_r4 vdd vss ckrep
Xwire_ck2b_4 ck2b_r4 ck2b_7 ck2b vdd vss ckwire

* Load the 14 lanes that are not simulated
Xload_1 ck8_1 ck8b_1 ck4_1 ck4b_1 ck2_1 ck2b_1 vdd vss ckload
Xload_2 ck8_2 ck8b_2 ck4_2 ck4b_2 ck2_2 ck2b_2 vdd vss ckload
Xload_3 ck8_3 ck8b_3 ck4_3 ck4b_3 ck2_3 ck2b_3 vdd vss ckload
Xload_4 ck8_4 ck8b_4 ck4_4 ck4b_4 ck2_4 ck2b_4 vdd vss ckload
Xload_5 ck8_5 ck8b_5 ck4_5 ck4b_5 ck2_5 ck2b_5 vdd vss ckload
Xload_6 ck8_6 ck8b_6 ck4_6 ck4b_6 ck2_6 ck2b_6 vdd vss ckload
Xload_7 ck8_7 ck8b_7 ck4_7 ck4b_7 ck2_7 ck2b_7 vdd vss ckload
.ends txclk
