# Slip load missed setup inside every slice

In the clean-clone CI run at fd5a5c0, bench `flow` and bench `flow_slice` both missed setup by 3.4 ps at the slow corner, inside every slice, from `gearbox.candidate_offset[0]` to `gearbox.bit_slip[1]` on the receive word clock. The slice's own repair after its clock tree had already stopped at −4.3 ps on the same endpoint (RSZ-0062). The path selected `hit_seen[candidate_offset]`, an 8:1 multiplexer, in front of the slip's load enable, through 7 gates and the two slew buffers of `candidate_offset`'s fanout, with the launching flip-flop's clock 27.5 ps later than the capturing one's. The run at main before the flow's repairs had met it, with the receive word clock's edge from a driving cell instead of its measured 115 ps and without the slew repair's buffers.

Fix: `rx_gearbox` registers `hit[candidate_offset]` beside `hit_seen` (`candidate_seen`), and the repeat check reads that register. The candidate's offset is written at least 63 cycles before the repeat is checked, so the register holds `hit_seen[candidate_offset]` whenever it is read, and the gearbox finds the same slips.

After the fix, bench `logic` (`signoff sim signoff/lane.toml logic --corner tt`) passed all 6,278 checks with no unknown output after reset. The slice run to its clock tree (`make cts`) ended its setup repair at +4.1 ps, with `tx_word[0]` as its worst endpoint, against −4.3 ps before. Bench `flow_slice` on the fixed logic (`signoff sim signoff/lane.toml flow_slice --corner tt`, 4 threads, beside the planted faults of a CI run) then printed a setup slack of +13.4 ps, a hold slack of +11.8 ps and no route violation, so its rows are met. Bench `flow` has not been run whole on it.
