* 8:1 serialiser
.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b ck4 ck4b ck2 ck2b q vdd vss

* Merge pairs at 2 GHz
Xmux_e0 d0 d4 ck2 ck2b even0 vdd vss mux2
Xmux_e1 d2 d6 ck2 ck2b even1 vdd vss mux2
Xmux_o0 d1 d5 ck2 ck2b odd0 vdd vss mux2
Xmux_o1 d3 d7 ck2 ck2b odd1 vdd vss mux2

* Merge at 4 GHz
Xmux_e even0 even1 ck4 ck4b even vdd vss mux2
Xmux_o odd0 odd1 ck4 ck4b odd vdd vss mux2

* Merge at 8 GHz
Xmux_q even odd ck8 ck8b q vdd vss mux2
.ends ser8
