# Pad duty cycle

With a NAND stack of 8 fins in front of the output PMOS, the pad rose about 1.7 ps later than it fell, relative to its input, so an alternating pattern had a duty-cycle error near 2 ps at the pad while q itself was within 0.3 ps. The pull-up path has the two-high NMOS stack, the pull-down path a single NMOS. The stack was widened to 12 fins in every segment, which brought the pad duty-cycle error to 0.4 ps at tt in the serialiser run.
