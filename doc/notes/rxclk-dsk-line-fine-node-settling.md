# dsk_line: seven fine loads on one node compressed the steps at ss

The first fine section hung all seven thermometer loads on one node, driven by a 2-fin lvt inverter. In a private deck (8 GHz clock from a kit inverter, loads 0.4 fF each, switched in by code), the steps at ss fell from 5.2 ps for the first load to 1.7 ps for the seventh, while at ff they stayed between 1.9 and 1.4 ps. With all loads in, the node no longer settled within the 62.5 ps half period at ss, so each edge started short of the rail and the added delay shrank.

The loads are now split between two fine nodes in series, odd units on the first and even units on the second, with smaller units, so each node carries at most four. In the same private deck with 0.28 fF units on two nodes, the fuller node still swung over 98 % of vdd at ss. Splitting the units by parity also keeps the high time, because one node slows the rising edge of the clock and the other the falling edge.
