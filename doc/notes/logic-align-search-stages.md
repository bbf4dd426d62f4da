# Latest-marker search over one core cycle

The first routed top with each lane's training in its slice, timed flat with the 18 routed slices, missed setup by 20.7 ps at the slow corner on a core path from `core.sequencer.lane_fail[12]` to `core.sequencer.too_far`, 36 cells deep. With the serial passes gone, the sequencer found the reference lane from the fail bits, took its marker phase, subtracted it from every lane's phase, decoded the latest phase and compared every lane's hold with the largest allowed, all in the one cycle of `S_ALIGN_LATEST`.

Fix: the search runs in three register stages (the reference phase, the phase differences and the lanes in use, then the latest phase, then the hold check and the target), and `S_ALIGN_LATEST` waits two cycles for them. Every lane goes on reading meanwhile and each slice sets its hold from the target against its own phase, so the later start of the holds changes no lane's alignment. The logic bench passed with 0 failures in 6,278 checks after the change.
