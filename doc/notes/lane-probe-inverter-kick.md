# Lane run: the probe inverter crossed mid-rail at power-up

The clock-path calibration times a lone kit inverter stepped at 1 ns, and the neighbours' and the own transmitter's serial streams are placed with that delay. With junction areas on every device, the first calibration at tt returned an inverter delay of −1,007 ps. The probe output was kicked to 0.62 V in the first 0.1 ps of the `uic` start, while its input source already stood at vdd and the bench supply was still ramping, and that kick was taken as the inverter's edge.

Only crossings after the probe step are now used, and the calibration stops if there is none. The inverter delay then reads about 5 ps at tt. The lane runs before this fix were not checked for the same kick.
