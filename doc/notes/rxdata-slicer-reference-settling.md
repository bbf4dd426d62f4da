# Slicer bench: the reference had not settled at the first decisions

The first slicer bench run at ss stopped with "the decision falls as the input rises" in the fine sweep. The reference reaches the slicer through 500 Ω into 200 fF, which at ss takes 115 ps a time constant, and the run starts from zero with `uic`. The first decision came 0.5 ns in, and the bench dropped only that one, so the second decision still saw the reference about 1.5 mV low. One seed whose fine sweep began just under its switching point then decided 1 at the start of the up sweep and 0 a step later.

The first decision now comes 1.0 ns in, when the reference is within 0.2 mV at ss. The check that raised stays, because a sweep that switches the wrong way can also mean swapped outputs.
