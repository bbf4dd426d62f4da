Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below is a failing case that they could show, with the fix that went into the plan and the run that now covers it. A second review of the plan added the cases S1 to S6. Where the part that a case concerns is not built yet, its rule is written here and the case stands in ``signoff/pending``.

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
     - Bench ``clkrx_settle`` (clock started from a stopped state, prints ``settle_ns``, 1.75 ns at ss). The lane run starts from power-up with the clock lane stopped until the transmit dividers leave reset, and releases ``rx_rstb`` 3 ns into the run, about when the clock receiver has settled at ss. The wake case of the logic bench is not built yet.
   * - R3
     - Power-up at any corner. Separate dividers without reset in each demultiplexer interleave the two slicers' streams in an order no slip can undo, and a divider in every serialiser puts lanes' word clocks 125 ps apart.
     - high
     - One ``txclk`` for all serialisers, its reset released on a ck8 edge. One ``rxdiv`` a lane with ``rx_rstb``, and ``demux8`` retimes the odd stream.
     - Bench ``divider_order`` (two divider start states, bits in order). The logic bench with per-lane word clock phases is not built yet.
   * - R4
     - Mission lane at ss and ff. A 50 Ω ±10 % driver cannot hold with resistors at ±15 % and transistors at 0.7 to 1.5 times, and its source reflection returns 60 to 86 mV near mid-UI.
     - medium
     - Resistor share of 80 %, ``zcode`` segment enables, and the real spread (42 to 62 Ω) with its echo in the budget and in the pulse responses.
     - Bench ``driver_impedance`` at tt, ss and ff. Lane eye rows at ss and ff.
   * - R5
     - Cold training at ff. With a 75 ps range the eye is split across the ends of the range, and the middle of the widest passing run lands 5 to 8 ps off the eye centre.
     - medium
     - 7-bit deskew code with a range over 110 ps at ff and steps under 4 ps at ss, swept coarse to fine.
     - Deskew rows. The logic bench cases with the eye at either end of the range are not built yet.
   * - R6
     - A lane stuck at 0 passes a self-synchronising PRBS7 check at every code, so it is trained instead of repaired.
     - medium
     - A lane that passes every code, or whose checker sees no transitions, has failed and is repaired.
     - Logic bench stuck-lane case, not built yet.
   * - R7
     - Wafer sort of a die whose ck8 is dead. Registers and time-outs on a clock derived from ck8 never time out, and the tester's access hangs.
     - high
     - Register port, time-outs and reset synchronisers on ``clk_apb``. A status bit shows the core clock running, and the core reset is released a few cycles after the word clock starts.
     - Logic bench without ck8 and the Icarus reset test, not built yet.
   * - R8
     - Sort sequence against the model. The model had only mission paths and a fixed phase for the die's own transmitter.
     - medium
     - The loopback pulse response, Δτ and duty-cycle error come from the loopback bench. The own transmitter's phase is swept over one UI, and the lane run uses the worst.
     - The lane run drives the die's own transmitter with its own PRBS7 into its pad, coupled through the off switch. Bench ``model`` sweeps that phase over one UI and prints the worst as ``own_phase_worst_ps``, but the lane run does not take it yet. Bench ``loopback`` runs the unbonded sort path at every corner and prints its eye, bit errors and the bonded eye, and its deck builder (``loopback_deck``) can give the model the loopback pulse response.
   * - R9
     - One whole CI run on 8 cores. The CPU plan left out the wire-doubling reruns, the planted faults and the sort run.
     - medium
     - Wire-doubling rows at ss alone, faults aimed at short benches, and the sort row as a model estimate.
     - CI's own time, recorded in the README.
   * - S1
     - Die A sends to die B with line 5 open. B repairs onto the spare, but nothing tells A to shift its transmit lanes, and A can finish its training patterns before B starts its sweep.
     - high
     - A slow sideband between the dies must carry the training state, wake requests and the repair map, each with a time-out. The logic bench must run two ``phy_logic`` instances with separate resets and staggered starts.
     - Not built yet (pending ``logic-sideband``).
   * - S2
     - Wafer sort of a die whose ``rxdiv`` on lane 5 is dead. Training repairs the lane, its checker sees no words, and the tester reads 0 errors, as for a good lane.
     - high
     - Repair must be off during sort. Each counter must be preset to 63, cleared only once its physical lane has trained, and saturated again if its words stop.
     - Not built yet (pending ``logic-sort-dead-lane``).
   * - S3
     - Lanes aligned only within 32 bits. A lane that needs a slip of 31 bits presents its marker a core cycle later, so the 512-bit word is torn between cycles.
     - medium
     - The marker must repeat every several core words, and each FIFO's read pointer must be set so that every lane presents it in the same cycle. The bench must check the whole 512-bit word after random divider phases.
     - Not built yet (pending ``logic-word-alignment``).
   * - S4
     - Train at 0.735 V, then let the supply fall to 0.665 V. The clock path (``clkrx``, spine, deskew line, ``ckgen``) is 150 ps or more, so its delay moves the sampling point by 15 ps or more, against about 12 ps of margin a side.
     - high
     - A drift term in the timing budget, from the trained code simulated across supply and temperature, and periodic recentring.
     - Bench ``model`` simulates the trained code from 0.665 to 0.735 V of ``vdd_ck`` and from 0 to 105 °C, charges the drift since the last recentre in ``timing_margin`` and writes the drift per °C and per mV into the lane file.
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
