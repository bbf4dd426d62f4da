# dsk_line: the ff operating point failed with the default solver

With the segmented decoder, the deskew sweep deck failed at ff before the first time point (transient operating point, timestep too small, trouble reported at the drain of the clock driver inverter). The same deck converged at tt and ss, and the previous 32-stage line converged at ff in the same deck.

The cell alone converged at ff with the same kit inverters on the clock and the code bits. Adding the two 3.5 fF capacitors on ck and ckb was enough to make it fail again, although they are open at DC. The failure therefore depends on the order of the matrix and not on a node without a DC path.

The deck converged with `.options klu`, and also with `.options rshunt=1e12`. The deskew bench now selects KLU. Any other deck that computes an operating point with this cell at ff can meet the same failure with the default solver.

KLU alone is not enough for every code. With the final placement, a deck with a static code and KLU still failed at ff at codes 16, 96 and 112, and code 16 converged once `rshunt=1e12` was added. The full sweep at ff starts at code 0 and converged with KLU.
