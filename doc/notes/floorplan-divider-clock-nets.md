# Divider clock nets to demux8

With `demux8` 10 µm from `rxdiv`, each of the six divided clocks carried a 10 µm M5 route (39 Ω, 1.8 fF). The lane at ss then counted 44 errors in 176 bits with an open eye (299 mV, 0.71 UI): every even bit (q0, q2, q4, q6) stayed at 0. A deck of `rx_lane` alone at ss showed ck4q held high after reset, so the even flip-flops of `demux8` were never clocked. The ck4q flip-flop samples ck4 on ckb, half a ck period after ck4 is launched on ck, and the route's load on ck4 and ck4q moved that race.

A deck of `rxdiv` and `demux8` alone at ss with doubled wire, clocked through kit inverters, gave ck4q toggling with no route, stuck with 2 µm and toggling at reduced swing with 10 µm, so no short route is safe either. `demux8` now abuts `rxdiv` and takes the six clocks as local nets. The same deck drove the word outputs through two kit inverters into the 125 µm routes without a failure, and the word flip-flops now drive kit buffers rather than the routes, because a flip-flop's output here is its slave latch node.

This is not fixed yet. With the divided clocks as local nets the lane counts 1 error in 176 bits at ss, and 48 in 168 at ss with doubled wire, where the even bits again stay at 0. The remaining suspects are the 6 µm routes from `ckgen` into `rxdiv`, which slow the clock edges at the divider, and the ck4q flip-flop's race itself, which a change in `rxdiv` (for example clocking ck4q from a delayed ck4 tap) would have to widen.
