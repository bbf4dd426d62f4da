Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below is a failing case that they could show, with the fix that went into the plan and the run that now covers it. A second review of the plan added the cases S1 to S6. A third review, of the first lane and the revised plan, added J1 to J6 and V1 to V5, a fourth, of the logic split into lane slices and a core and of the CI budget, added W1 to W5, and a fifth, of each lane's training moved into its slice, added X1 to X3 from a reading of the first routed top and Y1 to Y4 from a reviewer of the change. A sixth review, of the landed sliced logic and its flow, added P1 to P5, and a review of the CI budget added B1 to B5. Where the part that a case concerns is not built yet, its rule is written here and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Lane at ss with a lone 1 while both neighbours fall. The open far end reflects each neighbour's wave, which couples backward onto the victim and doubles at its pad (about 50 mV a neighbour at a backward coefficient of 0.075).
     - high
     - Coupling of about 0.1 in L and C (backward coefficient 0.05) sets the line pitch. The budget carries 2·Kb·V_inc a neighbour, and the model's crosstalk pulses include the reflected wave.
     - Lane run (bench ``lane``), whose two neighbours carry their own PRBS7 through transistor serialisers and drivers on the victim's clocks, so their edges line up with the victim's. Bench ``model`` takes each neighbour's pulse response at the victim's open receiver pad, reflected wave included.
   * - R2
     - Lane run and every wake. An AC-coupled ``clkrx`` with a 10 ns bias time constant gives no clean clock for the first 2 ns, and after idle the dividers, slips and FIFO pointers restart in a random state.
     - high
     - ``clkrx`` high-pass corner under 1 GHz and an enable that parks its output low. ``rxdiv`` is held in reset until the clock is clean. Wake restarts the clock on a word boundary, searches the slips again on marker words and restarts the FIFOs.
     - Bench ``clkrx_settle`` (clock started from a stopped state, prints ``settle_ns``, 1.75 ns at ss). The lane run starts from power-up with the clock lane stopped until the transmit dividers leave reset, and releases ``rx_rstb`` 3 ns into the run, about when the clock receiver has settled at ss. The logic bench's case ``R2_R3_S3_wake`` runs five idle and wake cycles with new divider phases on both dies.
   * - R3
     - Power-up at any corner. Separate dividers without reset in each demultiplexer interleave the two slicers' streams in an order no slip can undo, and a divider in every serialiser puts lanes' word clocks 125 ps apart.
     - high
     - One ``txclk`` for all serialisers, its reset released on a ck8 edge. One ``rxdiv`` a lane with ``rx_rstb``, and ``demux8`` retimes the odd stream.
     - Bench ``divider_order`` (two divider start states, bits in order). The logic bench gives every lane's word clock its own random phase at each reset and wake (case ``R2_R3_S3_wake``).
   * - R4
     - Mission lane at ss and ff. A 50 Ω ±10 % driver cannot hold with resistors at ±15 % and transistors at 0.7 to 1.5 times, and its source reflection returns 60 to 86 mV near mid-UI.
     - medium
     - Resistor share of 80 %, ``zcode`` segment enables, and the real spread (42 to 62 Ω) with its echo in the budget and in the pulse responses.
     - Bench ``driver_impedance`` at tt, ss and ff. Lane eye rows at ss and ff.
   * - R5
     - Cold training at ff. With a 75 ps range the eye is split across the ends of the range, and the middle of the widest passing run lands 5 to 8 ps off the eye centre.
     - medium
     - 7-bit deskew code with a range over 110 ps at ff and steps under 4 ps at ss, swept coarse to fine.
     - Bench ``deskew`` at every corner (range 136.4 ps at ff). Logic bench cases ``R5_eye_ends_tt`` and ``R5_eye_ends_ff``, with eyes centred on codes 2 and 125.
   * - R6
     - A lane stuck at 0 passes a self-synchronising PRBS7 check at every code, so it is trained instead of repaired.
     - medium
     - A lane that passes every code, or whose checker sees no transitions, has failed and is repaired.
     - Logic bench case ``R6_stuck_lane``, in which the lane fails and is repaired.
   * - R7
     - Wafer sort of a die whose ck8 is dead. Registers and time-outs on a clock derived from ck8 never time out, and the tester's access hangs.
     - high
     - Register port, time-outs and reset synchronisers on ``clk_apb``. A status bit shows the core clock running, and the core reset is released a few cycles after the word clock starts.
     - Logic bench case ``R7_no_ck8`` (APB accesses complete, fail status within the time-out) and the Icarus reset test, which withholds the core clock during reset (row ``logic_reset``).
   * - R8
     - Sort sequence against the model. The model had only mission paths and a fixed phase for the die's own transmitter.
     - medium
     - The loopback pulse response, Δτ and duty-cycle error come from the loopback bench. The own transmitter's phase is swept over one UI, and the lane run uses the worst.
     - The lane run drives the die's own transmitter with its own PRBS7 into its pad, coupled through the off switch. Bench ``model`` sweeps that phase over one UI and prints the worst as ``own_phase_worst_ps``, and the lane run drives its own transmitter at that phase. Bench ``loopback`` runs the unbonded sort path at every corner and prints its eye, bit errors and the bonded eye, and its deck builder (``loopback_deck``) can give the model the loopback pulse response.
   * - R9
     - One whole CI run on 8 cores. The CPU plan left out the wire-doubling reruns, the planted faults and the sort run.
     - medium
     - Wire-doubling rows at ss alone, faults aimed at short benches, and the sort row as a model estimate.
     - CI's own time, recorded in the README.
   * - S1
     - Die A sends to die B with line 5 open. B repairs onto the spare, but nothing tells A to shift its transmit lanes, and A can finish its training patterns before B starts its sweep.
     - high
     - A slow sideband between the dies must carry the training state, wake requests and the repair map, each with a time-out. The logic bench must run two ``phy_logic`` instances with separate resets and staggered starts.
     - Logic bench cases ``S1_cold_tt``, ``S1_cold_ss``, ``S1_cold_ff`` (one repair on each die, on the model's lane files) and ``S1_staggered``. The training code in C runs the same repair on both dies in cases ``code_cold_tt``, ``code_cold_ss`` and ``code_cold_ff``, and in bench ``model`` at every corner, which takes ``cold_training`` and ``wake`` from it.
   * - S2
     - Wafer sort of a die whose ``rxdiv`` on lane 5 is dead. Training repairs the lane, its checker sees no words, and the tester reads 0 errors, as for a good lane.
     - high
     - Repair must be off during sort. Each counter must be preset to 63, cleared only once its physical lane has trained, and saturated again if its words stop.
     - Logic bench case ``S2_V4_sort_dead_lane``, which reads 0 on good lanes and 63 on the lane with a dead word clock. The training code's sort sequence reads the same counters and fails that lane in case ``code_sort_dead_lane`` and in bench ``model`` at every corner (``doc/plots/sort_tt.png``).
   * - S3
     - Lanes aligned only within 32 bits. A lane that needs a slip of 31 bits presents its marker a core cycle later, so the 512-bit word is torn between cycles.
     - medium
     - The marker must repeat every several core words, and each FIFO's read pointer must be set so that every lane presents it in the same cycle. The bench must check the whole 512-bit word after random divider phases.
     - Logic bench case ``R2_R3_S3_wake``, and the whole 512-bit word checked in every case after training.
   * - S4
     - Train at 0.735 V, then let the supply fall to 0.665 V. The clock path (``clkrx``, spine, deskew line, ``ckgen``) is 150 ps or more, so its delay moves the sampling point by 15 ps or more, against about 12 ps of margin a side.
     - high
     - A drift term in the timing budget, from the trained code simulated across supply and temperature, and periodic recentring.
     - Bench ``model`` simulates the trained code from 0.665 to 0.735 V of ``vdd_ck`` and from 0 to 105 °C, charges the drift since the last recentre in ``timing_margin`` and writes the drift per °C and per mV into the lane file. Logic bench case ``S4_V2_drift`` drifts a lane past both range ends and across a wake.
   * - S5
     - The 8 GHz clocks to 18 serialisers and 17 deskew lines were simulated with one lane's load, so drivers sized on the bench would fail in the slice.
     - high
     - ``txclk`` drives a 900 µm distribution with repeaters and the clock loads of the 14 lanes not simulated, and ``clkspine`` carries the received clock 850 µm across the lanes with the 16 other lanes' loads. Each data lane is charged its share of both.
     - Lane run (bench ``lane``), which simulates both distributions and charges their energy.
   * - S6
     - The 2 GHz word interface had no launch edge or timing window, so a received word can be torn at the gearbox.
     - medium
     - ``demux8`` changes ``q`` just after the falling edge of ``word_clk``, so the logic must capture ``rx_word`` on the rising edge. The valid windows of ``demux8`` and ``ser8`` at each corner must become the flow's input and output delays, and the flow must fail on an unconstrained port.
     - The receive edge is set in ``demux8`` and ``rxdiv`` (doc/receiver.md). The flow's port delays are not built yet (pending ``word-interface-timing``).
   * - J1
     - Every schematic run. No device gave junction areas, and the kit's cards fall back to zero, so a drain carried only its overlap capacitance and every delay, eye and energy figure was optimistic.
     - high
     - Every device gives ``asej adej psej pdej`` from one per-fin rule of the kit's design rule manual (``cells/junction.sp``).
     - ``tests/test_junction.py`` fails on any device line without them. The lane rows rerun at tt, ss and ff in every CI run.
   * - J2
     - Deskew at ss. The first-cut line added 170 ps at code 0 at tt and 247 ps at ss, lost the clock at its top codes at ss, and was a flat netlist of 988 devices.
     - high
     - Fifteen coarse stages picked by a two-level tap multiplexer, so that code 0 passes none, and thermometer fine loads, written as stage subcircuits (349 devices).
     - Bench ``deskew`` at every corner with rows ``deskew_step``, ``deskew_monotonic``, ``deskew_range``, and own rows ``deskew_code0_delay`` (49.8 ps at tt) and ``deskew_swing``.
   * - J3
     - Clock path at ss. The spine moved the high time by −2.3 ps, over the 2 ps that the budget gives the whole path.
     - medium
     - Clock lane in the middle of the slice with two 425 µm spine arms, the receive clock path on its own rail ``vdd_ck``, and the duty-cycle error carried into the model.
     - Bench ``lane`` prints ``clock_duty_ps`` at every corner, bench ``model`` prints ``clock_duty_error_ps`` and charges it in ``timing_margin``, and row ``clkrx_duty`` holds ``clkrx``.
   * - J4
     - Lane eye review. Neither the plot nor any figure showed where the slicers sample, so a code near an eye edge would pass unnoticed.
     - medium
     - The sampling edges at the slicer clock pins, referred to the pad, are marked on the eye and their offset from the eye centre is printed.
     - Own row ``lane_sample_offset`` of bench ``lane`` at every corner, and ``doc/plots/lane_eye_tt.png``.
   * - J5
     - Any change to the clock lane. It was written in the lane level and again in the calibration deck, and the channel code kept a second ngspice runner.
     - low
     - One clock-lane level and one runner.
     - ``cells/levels/clock_lane.sp`` serves the lane level and the calibration deck, and ``model/channel.py`` runs through ``model/ngspice.py``. The model's clock-path decks still build the path from the cells, because they drive the clock lane with a marker word that the level's fixed 0xAA does not allow.
   * - J6
     - Sort-mode loopback. The plan's loopback budget hung the bonded channel on the transmitter pad, while at wafer sort the die is unbonded.
     - medium
     - The loopback bench is unbonded, and the bonded case is printed beside it.
     - Bench ``loopback`` at every corner (rows ``loopback_eye_height``, ``loopback_eye_width``, ``loopback_prbs``, ``loopback_bits``), with ``bonded_eye_height_mv`` and ``bonded_eye_width_ui``.
   * - V1
     - Receive supply noise at ss. The first-cut clock path moved 0.64 ps a mV of its supply, so 10 mV rms on a shared rail would have used the whole timing margin, and a long Δτ doubled the transmitter's jitter at 2 GHz instead of tracking it.
     - high
     - The receive clock path on its own filtered rail ``vdd_ck``, the clock lane in the middle, training on the lowest-delay eye, and budget terms for rail noise and untracked transmitter jitter.
     - Bench ``model`` prints ``supply_sensitivity_ps_per_mv``, ``vdd_ck_noise_allowed_mv_rms``, ``tx_jitter_untracked_2ghz_ps`` and ``tx_jitter_untracked_4ghz_ps``, and the stretch row ``timing_margin``.
   * - V2
     - Cold training at ss, then the die cools from 105 to 25 °C. A lane trained on the top eye of the range runs out of codes, and a wake after cooling starts early.
     - high
     - Train on the lowest-delay eye that leaves a drift allowance at both range ends, recentre with a one-UI hop, a range over 125 ps at ff, and drift terms in the lane file.
     - Logic bench case ``S4_V2_drift``. Bench ``model`` prints ``drift_ps_per_degc`` and ``drift_ps_per_mv`` and writes them into the lane file.
   * - V3
     - One-sided repair. A lost repair map leaves the dies with different maps, and a self-synchronising check passes a lane that carries a neighbour's PRBS7 or is a word off.
     - high
     - A locked check at the end of training and of every wake, the logical lane number and map version in the marker, and a repair committed at a named, acknowledged marker index.
     - Logic bench cases ``V3_drop_repair``, ``V3_drop_ack``, ``V3_delay_repair``, ``V3_repeat_pattern``, ``V3_repeat_repair`` and ``V3_fifo_word``.
   * - V4
     - End of a sort run. The counters saturate to 63 once the clock parks, PRBS7 left in the loopback pipeline counts at the start, and the clock lane's counter can never clear.
     - medium
     - A sort-done state that freezes the counters before anything changes, counters cleared only after the sort checker locks, and a clock-present bit in place of a counter on lane 17.
     - Logic bench case ``S2_V4_sort_dead_lane``, whose counters stay unchanged 3 µs after parking.
   * - V5
     - Deskew targets at ss. With every stage in the path, a 125 ps range at ff needs over 20 stages, which exceed the 60 ps code-0 target.
     - medium
     - Code 0 bypasses the coarse stages through the tap multiplexer, and the fine span sits just under one coarse step.
     - Bench ``deskew`` at every corner, own row ``deskew_code0_delay``.
   * - W1
     - Transmit words at ss. Inside a slice the generator runs on ``clk_core`` and the bytes on ``tx_word_clk``. The slice's own run sees both clocks with no skew, and the top sees the slice only through abstract views, which hold no path between two clock ports, so no run times the core-to-byte crossing at its real clock arrivals.
     - high
     - The slice's constraints give ``clk_core`` a window of arrival after ``tx_word_clk`` (0 to 1,800 ps). Each lane takes its ``tx_word_clk`` from its own port, at its own tap of the transmit clock wire, so the slice allows only the few µm of wire from port to pin (0 to 20 ps). Each slice loads its core word on the word clock edge after its own ``clk_core`` toggle has crossed a synchroniser, so its byte phase follows its own core clock. Bench ``flow`` times the assembled logic flat with each slice's routed netlist and parasitics.
     - Bench ``flow_slice`` (in CI) times the slice against both windows, and meets them. Bench ``flow`` (in CI at 8cecdcb) times the assembled logic flat with all 18 slices' and the core's routed netlists and parasitics: ``clk_core`` reaches the slices 558 to 895 ps after ``tx_word_clk`` at the slow corner and 270 to 452 ps at the fast one, and setup and hold are met at both corners (rows ``flow_setup`` and ``flow_hold``).
   * - W2
     - FIFO restart and locked check. With every signal between slice and core registered at both ends, a read start that waits for the core sees the FIFO's not-empty four core cycles late, the FIFO overflows at every restart, and each checker loads its seed four words after the marker.
     - high
     - Each slice starts reading its own FIFO on its own not-empty once the core says read, holds its reads by a count from the core, and takes its checker's marker instant from its own FIFO output. Every wait of the sequencer counts the four-cycle round trip. The FIFO's write side leaves reset after its read side, and the largest alignment hold is 3 words.
     - Logic bench, every cold-training, wake and alignment case on the sliced logic. The bench counts each FIFO's highest fill (5 of 8 words, 4 without a hold) and fails if any FIFO fills.
   * - W3
     - Top synthesis with the flow's ``BLOCKS`` and two corners. The abstract writes only slow and fast views, the stock rule asks for a typical one, and the exported extra view lists are read by no script, so the top stops at synthesis or is timed without the slice.
     - medium
     - Two runs of the flow's Makefile. The slice's LEF, slow view (for synthesis) and GDS go into the top's ``ADDITIONAL_LEFS``, ``ADDITIONAL_LIBS`` and ``ADDITIONAL_GDS``, and its slow and fast views are appended to ``SLOW_LIB_FILES`` and ``FAST_LIB_FILES``.
     - Bench ``flow`` (in CI at 8cecdcb, ``flow/config.mk``). The top's run read the slice's and the core's views and routed with 0 violations (row ``flow_route``).
   * - W4
     - CI with the flow. Four lane runs fill four cores for about 40 minutes, the other benches need about 245 CPU minutes on the remaining four, and a layout fault that reruns the whole flow adds 30, so CI comes to about 84 minutes against 60 planned.
     - medium
     - Slow block benches cut to what their rows read, the deskew sweep run in four parts side by side, the model part of ``lane`` stopped once the logic has trained on the lane file, and the layout fault aimed at the slice's own flow. Every bench prints its own wall and CPU time.
     - ``doc/ci_time.md``, written from a clean-clone CI run with ``benches/run_times.py``.
   * - W5
     - Cell budgets. The 3,000 and 20,000 cells of the first split were read from generic cells; at 1.39 ASAP7 cells a generic cell the slice comes to about 3,200 and the core to about 23,700.
     - low
     - Budgets of 3,500 and 25,000 ASAP7 cells, measured from the flow's synthesis of the split logic.
     - Bench ``flow_slice`` prints the slice's count (3,270 cells, 501.9 µm²). The top's synthesis gave 21,496 cells for the core (``flow/run.sh top``).
   * - X1
     - Routed top timed flat at the slow corner. The clock lane's word came from one register in the core, whose four 1 bits shared one reset gate 21 µm from the ports, so it missed setup by 7.3 ps, and the top's repair could not move it.
     - high
     - The clock lane is an 18th ``lane_slice`` at its place between lanes 7 and 8, the same block as every data lane. It sends 0xAA words when its generator carries lane 17, from the slice's own byte register beside each port, and its receive side, code and counter are unused.
     - Bench ``flow``, setup slack of the assembled logic at the slow corner (row ``flow_setup``), in the CI run at 8cecdcb: met with +16.3 ps, and the clock lane's word is no longer the worst path of ``tx_word_clk``. Earlier runs outside CI missed by 15.5 ps with the core in the top and by 32.1 ps with the core as a block, because the clock lane's port also fed the core. The core now has a tap of its own, ``tx_word_clk[18]``, and the clock lane's slice takes its clock 6.4 to 16.0 ps after its port (``doc/notes/flow-clock-lane-word-clock-tree.md``).
   * - X2
     - Top's detailed routing. The core held every lane's sweep, pick, recentre and status (about 3,000 of its 3,559 flip-flops), and the router's time and memory followed the core's cells: 32 minutes and 18.7 GB against 12 GB a step.
     - high
     - Each lane's training state lives in its slice (``lane_train``), and the core keeps only the common sequence, the registers, the sideband and the repair map. The top's detailed router runs with jemalloc, which hands each batch's freed memory back.
     - Bench ``flow`` prints each level's cells, wall time and the peak memory of its largest step. In the CI run at 8cecdcb no step peaked over 6.6 GB, and the three levels took 54.9 minutes on 4 threads beside the other benches, 38.1 alone, against the plan's 40 (open in ``signoff/pending``). Before that, with the core as a block, the top's router still peaked at 14.1 GB with 19 cells of its own. The cause was the kit's full V1 array between the top's M1 and M2 rails, 2.9 million cuts; the top's own grid now has one cut every 1.08 µm (``doc/notes/flow-top-route-memory.md``).
   * - X3
     - Core area and pin access. Every core flip-flop was the kit's set-and-reset flip-flop with a tie cell on its set pin (3,563 tie cells).
     - medium
     - A register has a reset only where its state needs one (see Y2).
     - Bench ``flow`` prints the flip-flop and tie-cell counts of each level, in the CI run at 8cecdcb: 857 flip-flops (422 with set and reset) and 1 tie cell in the slice, and 1,220 (803) and 2 in the core block, against 3,559 set-and-reset flip-flops and 3,563 tie cells in the earlier core.
   * - Y1
     - Per-lane register reads. A read starts and ends on ``clk_apb``, while the lane number must cross into ``clk_core``, reach the slice and come back, so with ``pready`` tied high the training code read the previous lane's pass map, and with wait states a die whose core clock is dead would never complete a read.
     - high
     - A per-lane word is fetched. A write of FETCH starts the fetch, the word returns with the request echoed through a toggle handshake, and FETCH_DATA reads all ones until FETCH reads valid. The training code polls a bounded number of times and ends a call that never becomes valid in a time-out. The returned word's crossing is bounded by a maximum delay in the constraints.
     - Logic bench (in CI): every fetched word is checked against the state of the lane selected, in the cold-training, repair, sort, wake and no-ck8 cases, and the no-ck8 cases check that every access completes and the die ends in a fail status. Host tests of the training code (``make -C fw test``).
   * - Y2
     - Reset test with the reset rule. The slice-end registers of the core's controls are written on every core edge, so the rule would strip their reset, while some drive ports (``rx_en``, ``tx_en``, ``dsk_code``), and the reset test holds the core clock off through reset.
     - medium
     - Every register that drives a port of ``phy_logic`` or reaches ``prdata`` keeps its reset or is gated by the synchronised reset. In ``lane_train`` only the code and the marker search keep theirs.
     - Icarus reset test (bench ``logic``, row ``logic_reset``), 0 unknown outputs.
   * - Y3
     - Flow and CI time with the larger slice. At measured rates a 5,000-cell slice takes about 16 minutes and the top about 23, and the layout fault, which reruns the slice's flow, 12 to 18 minutes against 12 for all faults.
     - medium
     - Both levels budgeted at 40 minutes on 4 threads, the faults at 15 minutes, the whole run at most 60 minutes and never over 90 while the flow goes in.
     - ``doc/ci_time.md``, from the clean-clone CI run at 8cecdcb with bench ``flow`` in it, each bench and fault with its wall and CPU minutes.
   * - Y4
     - Top's repair with the clock lane as a slice. The clock lane's word bits now leave a slice through the abstract's 340 ps arc, where the routed path takes about 272 ps, so the top's setup repair would spend its passes on paths it cannot change.
     - low
     - The top's repair leaves out all 144 transmit-word bits, counted from the design's ports, and bench ``flow`` times them flat.
     - Bench ``flow``, setup slack of every clock group, in the CI run at 8cecdcb: every transmit word meets, the clock lane's among them.
   * - P1
     - Word ports' measured edges. Every input got a ``BUFx2`` driving cell before the word interface set the 115 ps edge of ``rx_word`` and ``rx_word_clk``, and OpenSTA ignores an input transition on a port that has a driving cell, so the timer never used the edge. Timed with it, the slice's receive setup slack at the slow corner fell from 245.7 to 234.2 ps.
     - medium
     - The word ports with a measured edge get no driving cell at any level (``doc/notes/flow-word-port-edges.md``).
     - Bench ``flow``: the flat report's section ``word ports`` lists every word port's transition, and the bench stops unless each takes its measured edge. In the clean-clone CI run at d206e9d, all 154 word ports (136 ``rx_word`` bits and 18 ``rx_word_clk``) took 115 ps at both corners.
   * - P2
     - Slew and capacitance. Every level skipped the flow's only slew, capacitance and fanout report, and the flat timing had none, so the top's 120 ps slew limit was never checked after routing. On the routed slice at ss, 3 pins sat at 320.03 ps, past the end of the kit's slew tables.
     - high
     - The flat timing reports the three checks at both corners against the kit's limits and the constraints' 120 ps on every pin, and bench ``flow`` counts the violators for row ``flow_electrical``. Every level repairs slew to 20 % under the limit, after placement, after the tree and on the global routes, the core sizes its outputs toward the slices and the lane ports for the top's wire, the core stands 6.48 µm above the slices with a band of 8 rows under it for the wires' buffers, one root buffer under the core's pin drives the core clock's chains, and each input clock's tree root stands beside its port (``doc/notes/flow-electrical-checks.md``).
     - Bench ``flow``, row ``flow_electrical``. In the clean-clone CI run at d206e9d it counted 4 violations (3 slew at the slow corner, 1 at the fast one, none of capacitance or fanout), all on the core's two clock inputs from the lane ports under the clock lane's slice, against 36,068 on the routed results before the repairs and 187 before the band of rows under the core; the row stands open in ``signoff/pending`` after three recorded attempts.
   * - P3
     - Unclocked registers. The unclocked check excused every register whose clock pin is held constant, wherever it is, so a slip that tied the spare lane's receive clock would drop its registers out of timing with the bench still passing.
     - medium
     - Only tied clock pins under the clock lane's slice are excused, and only when their count equals that slice's receive registers, which the flat report counts.
     - ``tests/test_flow.py`` on a recorded flat report with one tied clock pin added in lane 16's slice, which fails. The same rule ran in bench ``flow`` of that run, which excused the clock lane's receive registers alone.
   * - P4
     - Byte toggle. The false hold from ``clk_core`` to ``tx_word_clk`` rested on a 1,000 ps bound, while the loaded word stays clear of the next only if the toggle's own path is under about 400 ps; at 700 ps the next word's bytes would load with no check failing.
     - medium
     - The toggle's path into each slice's synchroniser has its own maximum delay of 400 ps (``toggle_bound``) in the slice's constraints and in the flat timing (``doc/notes/flow-byte-toggle-bound.md``).
     - Bench ``flow``: the flat report's section ``toggle paths`` times the toggle of all 18 slices against the bound. In the clean-clone CI run at d206e9d the longest toggle took 119.2 ps at the slow corner and 54.3 ps at the fast one, with at least 251.7 ps of slack.
   * - P5
     - Cells off the rows and clock pins. The move of cells onto the rows did not run before the legaliser of the clock-tree step, and the top's post-tree hook put only the ``tx_word_clk`` pins back on their ports, so a receive word clock's tree buffers would have stayed.
     - low
     - The move is put in front of every legaliser of the top, and the post-tree hook walks the tree of every clock port that the constraints name, puts every block pin back on its port and stops the run if a tree cell outside ``clk_core``'s chains is left (``doc/notes/flow-top-tree-legaliser-off-rows.md``).
     - Bench ``flow``: the top's post-tree hook in its log. In the clean-clone CI run at d206e9d the hook found 38 clock ports that drive their block pins alone and ``clk_core`` on its chains, and the run went on. A buffer planted before lane 3's ``rx_word_clk`` pin stopped the check on the routed results before the change.
   * - B1
     - A 30-minute CI. Signoff starts the planted faults only after every bench has ended and runs one fault's corners one after another, so the wall time is the install, the longest bench path and the longest fault chain (0.3 + 56.1 + 15.9 = 72.3 minutes in the run that set the budget).
     - high
     - The budget is 40 minutes on 8 cores, with the specification's 30 as the aim. Bench ``flow`` runs its core on every thread beside the slice and every other bench at nice 10, so the core and the top keep their cores. The channel, deskew and trunk faults rerun one corner each, at rows of the project's own that hold the locked row's limit there (``channel_loss_alone`` on bench ``channel``, ``deskew_step_ss``, ``loopback_eye_height_ss``), and the lane's transmit calibration runs beside its model part.
     - ``doc/ci_time.md`` from the clean-clone CI run at 16dea65: 63.7 minutes (72.8 at d206e9d), bench ``flow`` 34.0 minutes (53.4), the faults 8.4 minutes (18.9), the longest fault chain flow_slice's 8.4. The 40 minutes are missed after three recorded attempts and stand as item ``ci-time`` in ``signoff/pending`` (``doc/notes/ci-time.md``).
   * - B2
     - Bench ``flow`` within half its time-out. The flow ran 1.44 times slower in CI than alone, the time is in each level's first two detailed-routing passes, and two clean-clone runs of the landed commit ran past the 60-minute time-out.
     - high
     - The flow's budget is 30 minutes in a whole CI run, with targets alone of 8 minutes for the slice and the core and 12 for the top, aimed at the first passes. Every bench runs its ngspice parts one at a time in CI (``jobs`` in ``signoff/lane.toml``), and the bench's time-out sits above its slowest run, so that the verdict does not turn on the load. The slice's pins are spread, its cells placed at 0.50 and its M2 derated by 0.6 in global routing (``doc/notes/flow-first-route-passes.md``).
     - Bench ``flow`` prints each level's wall time and each detailed-routing pass. In the clean-clone CI run at d206e9d the slice took 18.5 minutes and the core 28.7 side by side on 2 threads, the top 23.5 on 4, and the bench 53.4 minutes in all (63.1 in the run before the band of rows under the core and the top's sparser M5 stripes). Alone on 4 threads the slice takes 7.7 minutes, the core 12.1 and the top 18.2 (``doc/notes/flow-first-route-passes.md``). The core's and the top's targets and the 30 minutes are missed after three recorded attempts on each level, and stand as item ``flow-time`` in ``signoff/pending``.
   * - B3
     - 200 CPU minutes. The lane's model part is already only what the lane file needs, and bench ``model`` repeats the same block simulations because benches share no results, so every named cut at its best gives about 373 CPU minutes.
     - high
     - The budget is 300 CPU minutes, with 200 as the aim. Every deck ends with ngspice's profile, ``benches/ci_profile.py`` tabulates it, and the decks are cut where it shows the time without cutting codes, seeds, bits, time spans that a figure reads or accuracy: a tighter delay bound for the deskew bench (whose deck keeps the default solver, because KLU stopped its table deck at tt with doubled wire, ``doc/notes/deskew-table-stall-tt-wire2-klu.md``), KLU for the divider and loopback benches, the divider run one word shorter and the word windows' replayed clocks without breakpoints.
     - ``doc/ci_time.md``: the profile and the table of every row's figure at every corner before and after, from the clean-clone CI runs at d206e9d and 16dea65. 460.7 CPU minutes (457.7 before), because the benches at nice 10 took 5 to 25 % more CPU time beside the flow's threads and no cut of the lane and model decks kept their figures. Missed after three recorded attempts, item ``ci-time``.
   * - B5
     - A lane run split in two. Two windows could cover only 104 of the PRBS7's 127 positions, and each run repeats the 3.5 ns start-up.
     - medium
     - The lane run stays one run. Its start cannot be shortened, because the slicer clock's phase creeps until about 3.6 ns at tt, and the 171 bits compared from bit 26 on cover every position of the PRBS7 (``doc/notes/lane-model-profile.md``).
     - Bench ``lane`` in the clean-clone CI run at 16dea65: one deck a corner, 0 errors in 171 bits at tt, ss and ff and 164 at ss with wires doubled.
   * - B4
     - Order of the work. Row ``flow_electrical`` could give no value until the flat timing reported slew and capacitance, and a later repair of all three flow levels would undo any time measured before it.
     - medium
     - The flow's repairs and the new row are made together with the work on the flow's time.
     - The clean-clone CI run at d206e9d: row ``flow_electrical`` has a value. It printed 4 (see P2).
