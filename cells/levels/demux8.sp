* Receive demultiplexer 1:8
.subckt demux8 even odd ck4 ck4b ck4q ck4qb ck2 ck2b q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* Capture even bits on ck4q
* The even stream changes just after ck rises, when ck4 also moves, so it is
* sampled half a ck period later on ck4q. The odd stream is mid-bit at ck4.
Xeven0 even ck4q ck4qb even0 even0b vdd vss dff
Xeven1 even ck4qb ck4q even1 even1b vdd vss dff

* Capture odd bits on ck4
Xodd0 odd ck4b ck4 odd0 odd0b vdd vss dff
Xodd1 odd ck4 ck4b nibble3 nibble3b vdd vss dff

* Retime onto the rising edge of ck4
* even1 is the tightest path, arriving about 55 ps before ck4 rises.
Xalign0 even0 ck4 ck4b nibble0 nibble0b vdd vss dff
Xalign1 odd0 ck4 ck4b nibble1 nibble1b vdd vss dff
Xalign2 even1 ck4 ck4b nibble2 nibble2b vdd vss dff

* Hold the previous nibble
Xlast0 nibble0 ck4 ck4b last0 last0b vdd vss dff
Xlast1 nibble1 ck4 ck4b last1 last1b vdd vss dff
Xlast2 nibble2 ck4 ck4b last2 last2b vdd vss dff
Xlast3 nibble3 ck4 ck4b last3 last3b vdd vss dff

* Load the word on ck2
Xword0 last0 ck2 ck2b q0 q0b vdd vss dff
Xword1 last1 ck2 ck2b q1 q1b vdd vss dff
Xword2 last2 ck2 ck2b q2 q2b vdd vss dff
Xword3 last3 ck2 ck2b q3 q3b vdd vss dff
Xword4 nibble0 ck2 ck2b q4 q4b vdd vss dff
Xword5 nibble1 ck2 ck2b q5 q5b vdd vss dff
Xword6 nibble2 ck2 ck2b q6 q6b vdd vss dff
Xword7 nibble3 ck2 ck2b q7 q7b vdd vss dff
.ends demux8
