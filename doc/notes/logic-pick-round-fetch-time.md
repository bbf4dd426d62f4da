# Pick round of the bench through the fetch

With the per-lane fetch, cases `firmware_pick_hold` and `firmware_pick_retry` failed with reason 10. The bench serves the pick wait with its own APB accesses, and for each lane it fetches the transition flag and the pass map, writes PICK, reads it back, stores it and checks the stored word, about 0.5 µs a lane and 8 µs for all 17. The sequencer waits WAIT_TIMEOUT core cycles for the continue, and the reset value of 2048 gives 4.1 µs.

The two cases now set WAIT_TIMEOUT to 8000 core cycles (16 µs) before they start, as the training code writes its own setting (4096) before every command. Case `firmware_pick_timeout` keeps the reset value, because it measures that time-out.
