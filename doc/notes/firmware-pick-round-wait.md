# Pick round through the fetch

With the per-lane fetch, a pick round takes three fetches and a PICK write for each of the 17 lanes, 222 accesses when every fetch is valid on its second FETCH read, or about 4.4 µs with an APB access of 20 ns. The sequencer gives up on the continue after WAIT_TIMEOUT core clocks, and the logic's reset value of 2048 is 4.1 µs, so cold training and sort would end in reason 10 on every die. This was found by counting the accesses of the host tests' fake die, not in the logic bench. The training code's default WAIT_TIMEOUT is now 4096 (8.2 µs), which it writes before every command. It stays below 8192, because the sequencer's sideband wait takes only the low 13 bits of WAIT_TIMEOUT times eight, and 8192 would make that wait zero.
