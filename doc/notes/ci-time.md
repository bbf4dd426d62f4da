# CI over its 40 minutes and 300 CPU minutes

The plan allows a whole `.ci/run` 40 minutes on 8 cores and 300 CPU minutes for its bench and fault runs, and aims at the specification's 30 minutes and 200 CPU minutes. The clean-clone run at d206e9d took 72.8 minutes and 457.7 CPU minutes, and the clean-clone run at 16dea65, after the three attempts below, took 63.7 minutes and 460.7 CPU minutes. Both budgets are missed, and the miss stands as item `ci-time` in `signoff/pending`.

## Where the time goes

Every ngspice log now ends with ngspice's own profile (`rusage everything`), and `benches/ci_profile.py` tabulates it in `doc/ci_time.md`. Device evaluation is 80 to 88 % of every deck's analysis time and the matrix factor and solve under 8 %, so the time follows the BSIM-CMG devices and the time points. Every transistor deck runs at about 1.1 to 1.2 time points a picosecond of the kit's 1 ps step, so its length sets its time points. The lane deck alone (9,446 devices, 18,128 time points) takes 18 CPU minutes a corner, and its model part 10.

## Attempts

1. Lane and model decks. Sources without breakpoints cut the calibration deck's time points from 3,006 to 2,401 but raised its iterations from 9,079 to 40,344 and its time from 38 to 89 s. KLU gave 32.0 against 38.1 s on the calibration deck and 56.9 against 56.2 s on the marker deck, inside the machine's spread. Initial conditions on the receive clock's bias nodes made the drift deck settle more slowly. None was kept. The lane's settling (its slicer clock creeps until about 3.6 ns) and the drift decks' 1.8 ns (still creeping 0.1 ps a clock period) are needed by their figures (`doc/notes/lane-model-profile.md`). The transmit calibration now runs beside the model part, which takes it off the lane's wall time but not its CPU time.
2. The other benches' decks. KLU for deskew, divider order and loopback (11 to 22 % on their first 2 ns), a tighter deskew delay bound (42.8 against 45.8 ns simulated), the divider run one word shorter and the word windows' replayed clocks without breakpoints (a third fewer time points) were kept (`doc/notes/deskew-bench-delay-bound.md`, `doc/notes/divider-order-settle-words.md`, `doc/notes/bench-smoothed-sources.md`). KLU for the deskew deck was later withdrawn, because its table deck stopped with it at tt with doubled wire (`doc/notes/deskew-table-stall-tt-wire2-klu.md`).
3. Schedule and faults. The flow's core runs on 4 threads beside the slice on 2, and every other bench at nice 10, so that the core and the top keep their cores: bench `flow` took 34.0 minutes against 53.4. Three planted faults rerun one corner each, at rows of the project's own (`channel_loss_alone` on a channel bench of its own, `deskew_step_ss`, `loopback_eye_height_ss`), and the fault phase took 8.4 minutes against 18.9.

## Result

The benches' CPU time did not fall. The runs at nice 10 share the cores with the flow's threads, and each took 5 to 25 % more CPU time than in the run before for the same time points and iterations (the slicer runs 6.4 to 7.0 against 4.1 to 4.3 CPU minutes with unchanged decks), which ate the deck cuts. The wall time is now close to the CPU time over 8 cores, so the 40 minutes need the CPU cut first.

What would cut it: a deskew line with fewer devices (about a third of the lane's devices, in the lane, marker, drift and table decks), a receive clock path that settles well under 1.8 ns, which would shorten the lane's start and every drift and marker deck, and a flow whose first detailed-routing passes are shorter (`doc/notes/flow-first-route-passes.md`).
