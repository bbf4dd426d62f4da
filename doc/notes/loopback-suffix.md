# AC check at the wrong frequency

The first capacitance check of `pad` and `lb_wire` swept `ac lin 1 10M 10M` and reported 1.7e-22 F for the pad. SPICE reads `M` as milli, so the sweep ran at 10 mHz while the capacitance was worked out for 10 MHz. Dividing by the real frequency gives 170 fF for the pad and 20.6 fF for the wire, as designed. Write `MEG` (or `1G`) in AC decks to avoid this.
