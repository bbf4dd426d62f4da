# Transitions on a stuck lane

The first version of `firmware_pick_timeout` held lane 7 of die 1 at 0 with the bench's stuck fault and expected TRANSITIONS to leave lane 7 out. It read 0x1FFFF. The bench applies the lane file's error rate after forcing the bit, so at codes near an eye edge the stuck lane still shows random ones, and its checker saw transitions in the sweep. The logic reported what it received. The lane never passed a code, so its MAP was 0 and it failed all the same.

The case now stops lane 7's word clock instead. No word reaches the checker, so the lane shows neither a transition nor a pass, and TRANSITIONS reads 0x1FF7F.
