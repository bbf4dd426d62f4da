# First routed top: setup and hold missed by the margins of its repair

The first top that routed (core at 35 % in a 300 µm window, `doc/notes/flow-top-detailed-route.md`) was timed flat with the 17 slices' routed netlists and parasitics, as bench `flow` does it, and missed three groups: setup of `clk_core` by 14.1 ps and of `tx_word_clk` by 7.4 ps at the slow corner, and hold of `clk_apb` by 12.9 ps at the slow corner and 5.9 ps at the fast one.

- `clk_core`: from the sequencer's `slot_sweep[0]` to `pass_maps[63]`, through 32 buffers that the resizer put on its wide fan-out (17 of them in one chain along the spread core) and five gates, 1,940 ps of data, with the capture clock 127 ps earlier than the launch clock.
- `tx_word_clk`: the clock lane's word. Synthesis kept one byte register for its alternating pattern, whose four 1 bits (`tx_word[137]`, `[139]`, `[141]`, `[143]`) come from one reset gate at the lane's port and whose 0 bits are tied low; the register sits 21 µm from that gate (315.6 ps against 308.2 ps required).
- `clk_apb` hold: `pwdata[4]` into a `picks` register, with the register's clock 32 ps later than the port's.

Cause: the top's repair after its clock tree never worked on these paths. Its setup repair spent its passes on the 136 transmit-word ports of lanes 0 to 16, which its timer saw fail by 47.9 ps through the slice's abstract view (an arc of 340 ps at the slow corner where the slice's own routed path takes about 272 ps); there is no top cell on those wires to repair, and the slice meets them in its own run. The core's paths met on the estimate after the tree with little to spare, and routing then took more: 24 ps on the clock lane's word between that estimate and the routed timing in the next run. The hold margin of 5 ps, chosen when the hold repair took 27 minutes, left too little for routing.

Fix: the top's repair leaves out the slices' transmit-word ports (`flow/top_post_cts.tcl`; bench `flow` still times them flat), and repairs with 40 ps of setup margin. With 20 ps of hold margin (162 hold buffers) the routed top then met every `clk_core` path and missed hold of another `pwdata` input into a `picks` register by 8.2 ps, so the hold margin is 40 ps (2,347 hold buffers, 87 s of repair), and the routed top meets hold by at least 14.9 ps at both corners.

Still open: the clock lane's word misses setup by 7.3 ps at the slow corner. The repair cannot move its register next to the reset gate, and it left the path as it was. The next step is in the logic: one byte register and one reset gate for each bit of the clock lane, as in the slices, so that no gate drives four ports.
