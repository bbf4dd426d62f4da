# Training code

The training code (`fw/`) is plain C11 that drives one die's PHY logic through its APB registers. It starts each sequence, serves the sequencer's pick waits by fetching every lane's coarse pass map and storing the lane's pick, polls STATUS to the end and checks what the logic reports against its own decisions. The same code runs on the host CPU of a chiplet and in the logic bench, where each die's copy runs on that die's own APB bus. It uses no heap and no floating point, and every wait is limited by a count of STATUS or FETCH reads, so a die that never answers ends in a result, never in a hang.

You build the static library with gcc:

```
make -C fw                      # fw/build/libphy_fw.a
make -C fw BUILD=/some/folder   # elsewhere
make -C fw test                 # host tests of the decisions and sequences
```

The library is compiled with `-std=c11 -Wall -Wextra -Werror -pedantic -O2`. `make test` at the top runs the host tests before pytest.

## Port

You give the code one `struct phy_port` a die. Each call returns 0 when the access completed and any other value when it did not, which the code reports as a bus error.

| Member | Type | Meaning |
|---|---|---|
| `context` | `void *` | passed back to both functions |
| `read` | `int (*)(void *context, uint8_t address, uint32_t *value)` | 32-bit read at an 8-bit register address |
| `write` | `int (*)(void *context, uint8_t address, uint32_t value)` | 32-bit write |

## Calls

| Function | Sequence | CTRL written |
|---|---|---|
| `phy_cold_train(port, settings, result)` | cold training with repair, picks by the code | `0x501`, then `0x520` at each pick wait |
| `phy_idle(port, settings, result)` | park the clock receiver, dividers and clock lane | `0x502` |
| `phy_wake(port, settings, result)` | wake with the codes and repair map kept | `0x504` |
| `phy_recentre(port, settings, result)` | recentre every lane on the locked check | `0x508` |
| `phy_sort(port, settings, sort_result)` | loopback, training without repair, sort words, counters | `0x410`, then `0x420` at each pick wait |
| `phy_read_counters(port, settings, count, locked)` | the sixteen data lanes' counters and sort locks, outside a sequence | |
| `phy_default_settings(settings)` | fills the settings below | |
| `phy_decode_status(raw, status)` | decodes STATUS, `PHY_BAD_STATUS` for a garbled word | |
| `phy_pick_lane(map, transitions, allowance)` | the pick of one lane | |
| `phy_encode_pick(pick)` | the PICK register word of a pick | |
| `phy_repair_choice(lane_fail, repair_enabled)` | the repair that the rule gives for a set of failed lanes | |
| `phy_physical_lane(logical, repair_map)` | the physical lane that carries a data lane under a repair map | |
| `phy_outcome_name(outcome)` | a short name for logs | |

Every sequence call returns its outcome, which it also leaves in the result. Only `PHY_PASS` is a pass.

| Outcome | Meaning |
|---|---|
| `PHY_PASS` | the sequence ended with passed set and every check of the code held |
| `PHY_FAIL` | the sequence ended with failed set; the reason is in `result.status.reason` |
| `PHY_TIMEOUT` | the poll limit or the pick-round limit ran out while the die stayed busy, or a fetch did not become valid within its poll limit |
| `PHY_BUS_ERROR` | the port returned an error |
| `PHY_BAD_STATUS` | STATUS held a combination that the logic never shows |
| `PHY_NOT_STARTED` | after the command STATUS showed neither busy nor a result |
| `PHY_BUSY` | a sequence was already running, so nothing was started |
| `PHY_BAD_ID` | ID did not read `0x50480117`, so nothing was started |
| `PHY_INCONSISTENT` | the logic's results disagree with the code's picks or with the repair rule, a fetch came back valid with another request's echo, a stored pick read back different, or a fetched word had a reserved bit set |
| `PHY_BAD_COUNT` | a fetched counter word had a bit set outside the counter (bits 5:0) and the lock (bit 8), for example a count above 63 |
| `PHY_BAD_ARGUMENT` | a null pointer or a setting out of range |

## Settings

`phy_default_settings` gives the logic's own reset values, except WAIT_TIMEOUT, which is doubled to 4096 because a pick round through the fetch outlasts the reset value (see Timing). Each sequence writes TRAIN_TIMEOUT, WAIT_TIMEOUT and DRIFT from them before its command, and sort also writes SORT_WORDS.

| Field | Register | Default | Unit |
|---|---|---|---|
| `train_timeout` | TRAIN_TIMEOUT | 4000 | register clocks |
| `wait_timeout` | WAIT_TIMEOUT | 4096 | core clocks |
| `drift_allowance`, `hop_margin`, `recentre_window` | DRIFT | 16, 6, 12 | codes |
| `sort_words` | SORT_WORDS | 1024 | core words |
| `prbs31` | CTRL bit 9 | off | |
| `poll_limit` | | 0, which means `train_timeout / 2 + 64` | STATUS reads in one sequence |
| `pick_rounds` | | 8 | pick waits served in one sequence |
| `fetch_polls` | | 16, at least 1 | FETCH reads after each fetch or store |

A STATUS read takes at least two register clocks on APB, so the default poll limit outlasts the logic's own watchdog, and a die that stops answering ends in the watchdog's fail status (reason 1 or 2) before the code gives up. A limit below that ends in `PHY_TIMEOUT` first. The logic makes at most four cold training attempts, each with one coarse sweep, so eight pick rounds are never reached by a working die. Keep WAIT_TIMEOUT below 8192, because the sequencer's sideband wait is eight times its low 13 bits.

## Per-lane words

Each lane's training state is held in its lane slice on `clk_core`, so the code never reads it directly. It fetches one 32-bit word of one physical lane at a time. It writes FETCH, polls FETCH until valid (bit 31) is set, and then reads FETCH_DATA. A fetch crosses into `clk_core` and back through two toggle handshakes, which takes about 35 ns with `clk_apb` at 10 ns and `clk_core` at 2 ns, so the word is normally valid on the second FETCH read. The default limit of 16 reads leaves a wide margin. When valid does not come within `fetch_polls` reads, the call ends in `PHY_TIMEOUT`, so a die whose core clock has stopped costs at most 17 accesses a fetch. Valid with an echo other than the request, or any reserved bit in FETCH, ends the call in `PHY_INCONSISTENT`.

| Address | Register | Use by the code |
|---|---|---|
| 0x80 | FETCH | write bits 4:0 physical lane, bits 10:8 word, bit 16 store; read bit 31 valid and the echo of the completed request in bits 16, 10:8 and 4:0 |
| 0x84 | FETCH_DATA | the fetched word, read once FETCH is valid (all ones before) |
| 0x88 | PICK | the pick for the next store, in the format below |

| Word | Contents of physical lane n | Read by the code |
|---|---|---|
| 0 | pass map of the last coarse sweep, bit k set when code 4k passed | in every pick round |
| 1 | bits 6:0 deskew code now driven, bit 8 transitions seen in the last coarse sweep, bit 9 the lane's own pick found no usable run | in every pick round, and for the codes after a sequence |
| 2 | the pick that the lane holds | as the answer to a store |
| 3 | bits 5:0 error counter, bit 8 sort checker locked | for the counters |

A store is a PICK write followed by a FETCH write with bit 16 set and word 2. The completed store returns word 2 of the lane, which must equal the pick written, or the call ends in `PHY_INCONSISTENT`.

Counters and sort locks belong to physical lanes. The code reads data lane l from physical lane l below the repaired lane in STATUS bits 16:12 and from physical lane l + 1 from it on, so with no repair (16) the spare is never read. This is `phy_physical_lane`.

The other registers that the code uses keep their addresses: CTRL (0x00), STATUS (0x04), LANE_FAIL (0x08), TRAIN_TIMEOUT (0x0C), WAIT_TIMEOUT (0x10), DRIFT (0x18), SORT_WORDS (0x1C) and ID (0x74). The code never writes SIDEBAND or ZCODE.

## Cold training

`phy_cold_train` reads ID and STATUS, writes the settings, and writes CTRL with train, repair enable (bit 8) and firmware picks (bit 10). It then polls STATUS. Whenever pick wait (bit 24) is set, it fetches words 0 and 1 of each lane 0 to 16, chooses the pick from the map and the transitions bit, and stores it. It then writes CTRL with continue (bit 5) and the same bits 8 to 10. The sequencer goes on with the fine edges around each picked run, the marker alignment, the repair and the locked check, exactly as after its own choice. When busy clears, the code reads LANE_FAIL and fetches word 1 of every lane for its code.

The pick of a lane follows the same rule as the logic's own. From the 32-bit map (bit k set when code 4k passed):

- the lane fails when the map is all ones, its transitions bit is clear, or it has no usable run;
- a run is a maximal set of consecutive set bits, and it is usable when it neither starts at step 0 nor ends at step 31, and its centre code (4·first + 4·last)/2, rounded down, lies between the drift allowance and 127 minus the drift allowance;
- the pick is the lowest usable run, not the longest, and the next run is the first run of any kind that starts after it.

| PICK bits | Field |
|---|---|
| 4:0 | first coarse step of the picked run |
| 12:8 | last coarse step of it |
| 20:16 | first coarse step of the next run |
| 21 | next run found |
| 31 | lane failed |

After a pass the code checks that every lane it picked as failed is set in LANE_FAIL, that every other lane's code lies within three codes of its picked run, and that the repair in STATUS is the one that the repair rule gives for LANE_FAIL. The repair rule is `phy_repair_choice`: no failed data lane needs no repair, exactly one failed data lane (0 to 15) with a good spare is repaired onto the spare, and anything else cannot be repaired, which the logic reports as fail reason 5. A failed spare alone needs no repair. Any disagreement is `PHY_INCONSISTENT`, never a pass.

## Idle, wake and recentre

`phy_idle`, `phy_wake` and `phy_recentre` write their command with repair enable and firmware picks kept on, and poll to the end. None of them sweeps, so none of them waits for picks. After a pass the code reads LANE_FAIL, fetches the codes and checks the repair in STATUS against the repair rule.

After a fail the code reads LANE_FAIL and fetches the codes as well, unless STATUS shows no core clock (bit 8 clear). A fetch cannot complete without the core clock, so the code then leaves the codes unread, clears `codes_read` and returns `PHY_FAIL` with the reason (normally 2). A wake that loses a marker ends in reason 7, and you should then train again.

## Sort

`phy_sort` is the tester's sequence on an unbonded die. It writes SORT_WORDS with the other settings, and writes CTRL with sort and firmware picks, with repair enable clear, because sort never repairs. The logic loops its own lanes back, presets every counter to 63 and trains on its own transmitter, and the code serves its pick wait as in cold training. The logic then sends the sort words and parks the lanes once sort-done is set. The code requires passed with sort-done (STATUS bit 10) and no repair, and then fetches word 3 of each data lane's physical lane for its counter and sort lock. `phy_read_counters` does the same outside a sequence, with the repair map of a fresh STATUS read, and returns `PHY_BUSY` while a sequence runs. Its counts are valid only when it returns `PHY_PASS`.

| `phy_sort_result` member | Meaning |
|---|---|
| `run` | the `phy_result` of the sequence, with the pass maps and picks |
| `count[16]` | each data lane's error counter, 63 when the sequence did not pass |
| `locked` | bit n set when data lane n's sort checker locked, 0 when the sequence did not pass |
| `pass` | bit n set when data lane n passed |

A lane passes only at a count of 0 and when training did not fail it. A lane whose word clock is dead delivers no word, so its counter stays at 63 and it fails. If the sequence itself does not pass, no lane passes. A tester should log the outcome, the fail reason and the sixteen counters of every die, and bin a die on `pass`.

## Results

| `phy_result` member | Meaning |
|---|---|
| `outcome` | the value that the call returned |
| `status` | the last STATUS read, decoded |
| `lane_fail`, `code[17]` | LANE_FAIL and each lane's code (word 1), read after the sequence ended |
| `codes_read` | set when the codes were fetched |
| `repair` | the repair rule's choice for `lane_fail` (kind and lane) |
| `polls`, `rounds` | STATUS reads and pick waits served |
| `transitions`, `map[17]`, `pick[17]` | the transitions bits (bit n for lane n), the maps and the picks of the last pick wait served |

## Timing

The times and accesses below come from the bench's training mode (`tb/build/phy_tb --lanes tests/cases/lanes_tt.txt`, and the ss and ff files), run on the logic with each lane's training in its slice and the per-lane fetch. That mode runs the training code of both dies side by side on the Verilated logic with the link model's lane file, `clk_apb` at 100 MHz and an APB access of two register clocks. Cold training and wake are counted from the first die's command until the later die's code reads the end in STATUS, and recentre and sort from the command until the code reads the end. These are model figures. Cold training, wake and sort take the same time on the ss and ff lane files, and only the recentre, which follows each lane's eye code by code, depends on the corner.

| Sequence | Time | Accesses by the code of die 1 (die 0 in sort) |
|---|---|---|
| Cold training, lane 5 closed towards die 1, one repair | 13.15 µs | 734 |
| Wake with the codes kept | 0.46 µs | 114 |
| Recentre of die 1 after a 10 ps step on lane 4 | 2.94 µs at tt, 1.94 µs at ss, 4.28 µs at ff | 239 at tt |
| Sort of die 0 alone, lane 5's word clock dead | 11.60 µs | 753 |

Cold training took 10.53 µs before the fetch, when the code read each lane's map and wrote its pick in one access each. The fetch lengthens the pick round, and the codes and counters are fetched after the end, so they lengthen no time. Wake and recentre are shorter than before, because every slice now judges and moves its own code in the same core cycle.

The model bench builds the same harness from source and runs this mode on the lane file it has just written, so its rows cold_training and wake read these times at each corner (see the datasheet's Results for the CI run).

With the fetch, each pick wait costs 222 accesses (for each of the 17 lanes, three fetches of four accesses and a PICK write, and then continue), about 4.4 µs at 100 MHz. The sequencer waits for the continue for WAIT_TIMEOUT core clocks and then fails with reason 10. The logic's reset value of 2048 (4.1 µs) is too short for that, so the code writes 4096 (8.2 µs). A host with a slower bus should raise WAIT_TIMEOUT further, within the limit given under Settings.

The host tests (`make -C fw test`) print the accesses on their fake die, whose fetches are valid on the second read and whose STATUS script ends after four polls. Cold training takes 301 accesses there (68 fetches, 136 FETCH reads) and sort 366 (84 fetches, 168 FETCH reads).

## Running it in the bench

The bench gives each die a port whose accesses run on that die's own APB bus, and runs each die's training code as a coroutine that is resumed when its access completes, so both dies' codes run at the same time in simulated time, deterministically and in one thread. `tb/build/phy_tb --lanes FILE` runs cold training with lane 5 closed towards die 1, a wake, a recentre after a 10 ps drift step on lane 4, and the sort of die 0 alone with lane 5's word clock dead. It prints `cold_training_us`, `wake_us`, `recentre_us`, `sort_us`, `trained_code LANE CODE` for die 1's lanes 0 to 16, and `sort_count LANE N` and `sort_pass LANE 0|1` for die 0's data lanes, and it exits non-zero on any failed check. `--sweep FILE` also writes the maps, picks and trained codes of die 1, which `make training-plot` draws in `doc/plots/training_tt.png`, with the sort counters in `doc/plots/sort_tt.png`.

| Case | What it does | What it checks |
|---|---|---|
| `code_cold_tt`, `_ss`, `_ff` | cold training by the code on both dies, lane 5 closed towards die 1 and lane 12 towards die 0 | both codes pass with their repairs, every lane's pick, codes in the lowest usable eye, whole words, at most 16 µs |
| `code_two_bad_lanes` | lanes 3 and 9 closed towards die 1 | die 1's code ends in reason 5 within its poll limit with both lanes picked as failed and no repair possible, die 0's code passes |
| `code_no_ck8` | die 1 has no transmit clock | die 1's code ends in reason 2 and die 0's in reason 3 |
| `code_no_answer` | die 1 has no transmit clock and its watchdog is set to 60,000 register clocks, the poll limit to 500 | die 1's code ends in `PHY_TIMEOUT` after exactly 500 polls while the die is still busy |
| `code_wake_recentre` | cold training, three idle and wake cycles, a recentre after 10 ps on lane 4 | every wake within 1 µs, codes near the eye centre, whole words |
| `code_sort_dead_lane` | sort of die 0 alone with lane 5's word clock dead | counters 0 except 63 on lane 5, lane 5 alone fails, lanes parked |
