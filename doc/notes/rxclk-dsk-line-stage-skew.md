# dsk_line: the tap drivers skewed the high time at every stage

In the first tap-multiplexed line, each two-inverter stage drove a tap driver (a tristate inverter) from its output and nothing extra from its inner node. At ss the falling edge of the clock gained about 0.6 ps on the rising edge at every stage, so code 127 had 10.1 ps more delay on the falling edge than on the rising one, against 1.2 ps at code 0. The sampling clocks would have lost that much of their high time at the top codes.

The two inverters of a stage see opposite edges, so they cancel only if they carry the same load. The inner node of every stage now carries an idle tap driver of the same size, never enabled. The difference between the falling and rising delays now spreads by 0.8 ps over all codes at ss.
