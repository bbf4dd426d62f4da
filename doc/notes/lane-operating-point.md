# Lane run: no operating point

The first whole-lane deck stopped before its transient. Gmin stepping and source stepping both failed at the operating point, ngspice reported singular matrices inside the BSIM-CMG devices of the `txclk` loads, and every node went to NaN. The same `txclk` alone converged only by source stepping, so the many bistable cells (dividers, latches, flip-flops) and the ring-free but high-gain clock chain leave the DC solver without a unique answer.

The deck now starts from power-up instead. Every supply ramps from 0 V to VDD in 100 ps and the transient runs with `uic`, so no operating point is computed. This is also what the silicon does, so the resets (`tx_rstb`, `rx_rstb`) are exercised from an unknown state, and the energy window starts well after the ramp.
