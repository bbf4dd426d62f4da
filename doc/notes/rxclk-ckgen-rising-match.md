# ckgen: ckb rose late once the drains had junction areas

With junction areas on every device, `ckgen` let ckb rise 2.15 ps later after a falling input edge than ck rose after a rising one at tt, 2.80 ps at ss and 1.02 ps at ff (a kit inverter driving the input with an exact 62.5 ps high time, outputs loaded by both slicers and `rxdiv`). The slicers sample on these two rising edges, so the odd samples moved late against the even ones by that much. The lane run at tt read a change of +3.53 ps from the clock pad to the slicer clock pins.

The complement predriver's n device, which pulls ckbdrive down before ckb rises, was widened from 3 to 4 fins. The rising-edge mismatch is now +0.16 ps at tt, +0.11 ps at ss and −0.59 ps at ff in the same deck, and the falling edges, which only the slicers' reset and `rxdiv` see, now differ by 6.0 ps at tt instead of 4.9 ps.
