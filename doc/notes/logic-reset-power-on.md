# Power-on reset in the Icarus test

The first reset test drove `rst_n` low from time zero by its declaration. No falling edge occurred, so no flip-flop with an asynchronous reset saw it, and 290 output bits read X until the first clock. The test now starts `rst_n` unknown and drives it low at 0.5 ns, as a power-on reset asserts, and every output is known 1 ns later.
