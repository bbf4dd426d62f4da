# Lane and model benches: where the CPU time goes

Every deck that the lane and model benches write now ends its analysis with `rusage everything`, so each ngspice log gives its circuit equations, time points, iterations and analysis time. The decks of the deskew table and the slicer's offset and noise are written by the deskew and slicer benches and carry no profile, so their times below are read from the files' times in the run folder.

## Profile at tt

The model decks are from `signoff sim signoff/lane.toml model --corner tt -D jobs=3` at commit fca8aa7 on a shared 8-core machine (9.42 CPU minutes for the bench), the lane decks from bench `lane` at tt at the same commit. All figures are from the schematic.

| Deck | Circuit equations | Time points | Iterations | Analysis, s |
|---|---|---|---|---|
| channel figures (AC and transient) | 4,257 | 5,020 | 10,038 | 5.2 |
| pulses a (victim, near1, loopback) | 4,539 | 2,030 | 4,515 | 20.6 |
| pulses b (near3, own) | 4,283 | 2,030 | 4,438 | 14.6 |
| marker, code 0 | 3,518 | 3,266 | 11,280 | 56.2 |
| drift, four supplies at code 26 | 3,170 | 5,961 | 20,611 | 102.0 |
| drift, 0 C | 3,170 | 2,032 | 7,069 | 43.4 |
| drift, 105 C | 3,170 | 2,032 | 6,517 | 39.4 |
| deskew table, 32 codes | | | | about 190 |
| slicer offset, coarse and fine | | | | about 79 |
| slicer noise | | | | about 3 |
| transmit calibration | 2,461 | 3,006 | 9,079 | 38.1 |
| lane deck | 9,960 | 18,128 | 62,475 | 1,088.4 |

The harness build and the training code take about 40 s more. Load time is 88 % of the analysis time in every deck read (49.3 of 56.2 s in the marker deck), and the matrix factor and solve take under 8 %, so the time goes with the number of BSIM-CMG evaluations.

## What holds each deck's length

The transistor decks run at the kit's 1 ps maximum step, so their time points follow their length. The lane deck has 22 % more time points than picoseconds, and the calibration deck 9 %, because each corner of a PWL source is a breakpoint after which ngspice cuts the step to a tenth and builds it up again.

Nearly all of each deck's length is settling or a window that a figure reads:
- The lane's slicer clock creeps until about 3.6 ns at tt (its phase at the slicer clock pins moves from 21.8 ps at 1.65 ns to 9.43 ps at 3.38 ns and stays at 9.12 ± 0.04 ps from 4 ns on), so the first compared bit at 3.5 ns cannot move earlier without moving `sample_offset_ps`.
- The drift decks still creep by about 0.1 ps a clock period at the end of their 1.8 ns settling (36.43 ps at 1.59 ns, 36.73 ps at 1.84 ns at tt), and every supply step of the drift deck settles through the first half of its window. A shorter settle would move `drift_ps_per_mv`, `delta_tau_ps` and the margin.
- The lane deck ends two bits after the last bit that the eye folds.

## Cuts tried

- Breakpoints: the calibration deck with its PWL sources replaced by behavioural sources (`pwl(time, ...)`), which set no breakpoints, took 2,401 time points but 40,344 iterations against 3,006 and 9,079, and 89 s against 38 s. It was dropped.
- KLU: the calibration deck took 32.0 s against 38.1 s with the default solver, and the marker deck 56.9 s against 56.2 s, on the same shared machine. The gain is inside the spread of the machine's load, so the decks keep the default solver.
- Initial conditions: `.ic` on the `clkrx` bias nodes (`coupled` and `amplified`) at their values at 1.7 ns made the 0 C drift deck settle more slowly. The supply ramp kicked `coupled` to 0.57 V, against 0.38 V from zero, and the delay at 1.83 ns was 31.85 ps against 32.61 ps. The `dsk_line` fine loads that are switched off hold their plates through 10 MΩ (about 1.7 ns with the 0.17 fF unit), which likely adds to the creep.

## What was changed

The lane bench runs its transmit calibration in a thread beside the model part, one ngspice run each, so the calibration is off the lane's wall-time path. The two parts print their own wall times and one CPU time for both, because a child's CPU time is counted by whichever timer sees it end. No deck changed, and the lane and model figures at tt are the same as in the clean-clone CI run at d206e9d.

Bench `lane` at tt (`signoff sim signoff/lane.toml lane --corner tt --at wscale=1 -D jobs=2`) took 25.41 minutes of wall time and 29.44 CPU minutes, against 36.59 and 30.28 in the clean-clone CI run. The calibration and the model part took 7.26 minutes of wall time together with two block simulations at a time, and the lane deck 18.15. The wall time of a CI run, where the model part runs one block simulation at a time, is not measured here. Every printed figure of both benches at tt is the same as in that CI run.

At ss the same bench took 23.30 minutes of wall time and 26.03 CPU minutes (17.56 of them in the lane deck), against 32.40 and 27.23 in that CI run, and every printed figure of the lane bench at ss is the same as there.

## What would cut the CPU time

The four lane runs and four model runs took about 160 CPU minutes in the clean-clone CI run, and nothing above halves that. The lane deck is 62 % of a lane run and the model part 35 %. Cuts that would move it:
- a `dsk_line` with fewer devices (note "dsk_line: a segmented decode, not adopted yet"), because the line is about a third of the lane's devices and sits in the lane, marker, drift and table decks;
- a receive clock path that settles in well under 1.8 ns, which would shorten the lane's 3.5 ns start and every drift and marker deck;
- a deskew table deck in the model with a shorter burst plan than the deskew bench's sweep, about 3.2 CPU minutes of every model part today.
