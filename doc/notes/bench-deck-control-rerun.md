# Short decks: the transient ran twice

To print `rusage everything`, `clkrx_settle.sp` and `word_drivers.sp` were given a control section with `run`. In batch mode ngspice then ran the transient a second time after the control section, and every `.meas` of the second run printed `failed`, so signoff found no value for rows `clkrx_settle` and `clkrx_duty`. The control section now ends with `quit`, and each deck runs once and prints its measures once. `driver_impedance.sp`, whose measures are taken inside its control section, had not run twice.
