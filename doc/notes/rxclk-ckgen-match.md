# ckgen: the pass gate path was slower than the inverter path

In the first `ckgen` the complement path used a 2-fin pass gate where the true path has its extra inverter (2 fins). The complement edge came 4.3 ps late at tt after taking out the duty error of the input.

The pass gate was widened to 5 fins and the matching inverter of the true path cut to 1 fin. The path mismatch is now 1.7 ps at tt, 1.8 ps at ss and 1.0 ps at ff.
