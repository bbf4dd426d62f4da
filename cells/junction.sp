* Junction geometry per fin
* Every device gives its source and drain these totals, because the kit's model cards fall back
* to zero junction area and leave a drain only its overlap capacitance. A fin's source or drain is
* one fin pitch wide (27 nm, rule FIN.S.1) and one gate pitch less the gate length long
* (54 nm - 20 nm, rules GATE.S.1 and GATE.W.1), from the ASAP7 PDK Design Rule Manual, sections
* 3.3 FIN Design Rules and 3.4 GATE Design Rules. The perimeter away from the gate is the far
* edge across the fins and the two ends along them. Shared diffusion in a stack is not credited.
.func sd_area(fins) {fins*27n*34n}
.func sd_perim(fins) {fins*27n+2*34n}
