# SR latch load made the slicer follow its last decision

The first srlatch had each NAND input on the upper device of its NMOS stack. With a 10 mV input at tt that alternated in sign every cycle, the slicer gave the same decision every cycle (outm fell each time), while 100 mV inputs were sliced correctly.

The cause was the latch state. The upper input device has its source on the inner stack node, which sits at vss or floats depending on whether the other NAND input is high. The slicer output that feeds the on side therefore saw more gate capacitance than the other, and the pair resolved towards the previous decision.

The fix places the input device at the bottom of each stack, with its source on vss, and the feedback device above it. Both inputs then see the same load in either state. After the change the slicer resolved inputs of 0.2 mV of alternating sign at tt and ss without an error.
