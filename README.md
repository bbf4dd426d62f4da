# binnacle-loop

binnacle-loop is a 16 Gb/s-a-lane die-to-die PHY slice for chiplets that sit side by side on a silicon interposer, on the ASAP7 predictive kit at 0.7 V ±5 % from 0 to 105 °C. A slice has sixteen data lanes, a spare lane and a forwarded 8 GHz clock lane in each direction, each single-ended NRZ over a 2 mm interposer line. Transmitters are source-series terminated, receivers are unterminated, and each receiver samples on both edges of its own deskewed copy of the forwarded clock. Every transmitter pad can be switched onto its own die's receiver pad through an on-die wire and a transmission gate, so that a wafer-sort run can train each lane on its own transmitter and read its error counter before any chiplet is bonded.

The lane is hand-written SPICE on the kit's BSIM-CMG models, simulated in ngspice with junction areas on every device. The logic is synthesisable SystemVerilog, checked by a C++ bench around the Verilated logic of two dies. The link model (Python, NumPy and scikit-rf) takes its parameters from block simulations at each corner, writes a lane file on which the logic trains itself, and the transistor lane then runs the code that the logic chose. The training code (C, `fw/`) drives the logic's register port: it picks each lane's code from the pass map that the logic records, and runs cold training, wake, recentre and the wafer-sort sequence on both dies of the Verilated logic at every corner.

```
 die A                                                                 die B
 words -> ser8 (8:1, txclk) -> predrv -> sst_drv -> pad == 2 mm line == pad -> strongarm x2 -> srlatch x2 -> demux8 -> words
                                                                         |        ^ ck, ckb
 0xAA  -> ser8 -> predrv -> sst_drv -> pad == 2 mm line == pad -> clkrx -> clkspine (vdd_ck) -> dsk_line -> ckgen
                                                                 |
                                 own sst_drv -> pad -- lb_wire -- lb_switch (off in mission mode)
```

## Results

Every figure below comes from one `.ci/run` in a clean clone at commit 16dea65 (64 minutes on 8 cores, 8 of them the five planted faults, `doc/ci_time.md`), except the bonded loopback eye, whose run is named below. That run gave every figure of the clean-clone run at d206e9d again at the precision printed here, except the deskew figures at ss and the lane's sampling edge, margin and statistical eye at ss with wires doubled, where the deskew bench's method and the lane's trained code changed (`doc/ci_time.md`). Its last step, the profile of its runs, stopped on a planted fault's deleted copy, which commit 705368c mends without touching a bench. Figures of benches `lane`, `loopback`, `deskew`, `slicer` and the block benches come from schematic simulation in ngspice with junction areas and the floorplan's wire loads. Figures of bench `model` are estimates of the link model, whose parameters come from block simulations at the same corner in the same run. The column with wires doubled repeats each margin at ss with every wire load, local nets and long nets alike, twice its estimate. The lane run compares 171 received bits with those sent, and the loopback run 133, so neither proves a low error rate.

| Figure | tt | ss | ff | ss, wires doubled | Limit | Run |
|---|---|---|---|---|---|---|
| Lane bit errors, bits compared | 0 of 171 | 0 of 171 | 0 of 171 | 0 of 164 | 0 errors, 127 bits or more | `lane` |
| Lane eye height at the slicer input | 463.8 mV | 299.4 mV | 646.7 mV | 264.7 mV | at least 220 mV | `lane` |
| Lane eye width at the slicer input | 0.867 UI | 0.712 UI | 0.938 UI | 0.646 UI | at least 0.55 UI | `lane` |
| Deskew code trained on the model by the training code | 26 | 25 | 59 | 44 |  | `lane` |
| Sampling edge from the eye centre, worse of ck and ckb | 4.55 ps | 2.90 ps | 1.99 ps | 3.32 ps | at most 6.25 ps (design target) | `lane` |
| Energy, data lane with a sixteenth of the clock lane | 0.198 pJ/bit | 0.169 pJ/bit | 0.242 pJ/bit | 0.178 pJ/bit | at most 0.6 pJ/bit at tt | `lane` |
| Model against the lane, eye height error | 4.4 % | 6.1 % | 0.0 % | 8.8 % | at most 20 % | `lane` |
| Model against the lane, eye width error | 7.7 % | 18.2 % | 4.8 % | 26.4 % | at most 20 % | `lane` |
| Loopback eye at the slicer input, unbonded, without `ser8` | 438.5 mV, 0.912 UI | 265.7 mV, 0.783 UI | 586.7 mV, 0.969 UI | 222.0 mV, 0.729 UI | 200 mV, 0.5 UI | `loopback` |
| Loopback bit errors, bits compared, without `ser8` | 0 of 133 | 0 of 133 | 0 of 133 | 0 of 133 | 0 errors, 127 bits or more | `loopback` |
| Loopback eye with the 2 mm line bonded on the pad | 97.8 mV, 0.380 UI | −63.0 mV (closed) | 284.9 mV, 0.727 UI | −92.2 mV (closed) | printed only | `make loopback-bonded` |
| Deskew largest and smallest step | 1.44, 0.81 ps | 2.02, 0.52 ps | 1.29, 0.85 ps | 3.45, 1.45 ps | at most 4 ps, at least 0 ps | `deskew` |
| Deskew range, code 0 to 127 | 157.0 ps | 212.5 ps | 126.9 ps | 235.5 ps | at least 75 ps | `deskew` |
| Deskew delay at code 0 | 50.7 ps | 67.8 ps | 39.6 ps | 75.9 ps | under 60 ps at tt, 89 ps at ss with wires doubled (design targets) | `deskew` |
| Slicer worst offset over 30 seeds, no trim | 23.2 mV | 23.3 mV | 23.2 mV |  | at most 40 mV | `slicer` |
| Slicer offset sigma, input-referred noise | 9.98 mV, 1.52 mV rms | 10.11 mV, 1.76 mV rms | 9.99 mV, 1.50 mV rms |  |  | `slicer` |
| Cold training of 17 lanes with one repair (model, training code on the Verilated logic) | 13.15 µs | 13.15 µs | 13.15 µs | 13.15 µs | at most 16 µs | `model` |
| Wake to the first checked word (model, training code) | 0.46 µs | 0.46 µs | 0.46 µs | 0.46 µs | at most 1 µs | `model` |
| Timing margin at 1e-12, at the trained code (model estimate) | 0.397 UI | 0.280 UI | 0.575 UI | 0.188 UI | at least 0.25 UI (stretch rows) | `model` |
| Clock path duty error charged in the margin (block simulation) | 0.46 ps | 1.70 ps | 0.07 ps | 0.44 ps | 2 ps (design target) | `model` |
| Statistical eye at 1e-12 (model estimate) | 402 mV, 0.512 UI | 248 mV, 0.392 UI | 571 mV, 0.664 UI | 219 mV, 0.320 UI |  | `model` |
| Sort run, errors in 6.4e9 bits (model estimate) | 0 | 0 | 0 |  | 0 (stretch row) | `model` |
| Channel loss at 8 GHz (channel model) | 2.17 dB | 2.37 dB | 1.96 dB |  | at least 2.0 dB at tt | `model` |
| Channel pulse against the inverse FFT of S21 | 0.72 % | 0.74 % | 0.83 % |  | at most 5 % | `model` |
| Logic bench failures, checks, unknown outputs after reset | 0, 6278, 0 | | | | 0, 1,000 or more, 0 | `logic` |
| Logic flow, assembled and timed flat at the slow and fast corners (routed layout, run at 16dea65): setup slack, hold slack, route violations | +11.7 ps, +3.9 ps, 0 | | | | 0, 0, 0 | `flow` |
| Logic flow, slew, capacitance and fanout violations, timed flat (routed layout, run at 16dea65) | 4 (open, `signoff/pending`) | | | | 0 | `flow` |
| Driver pull-up / pull-down at mid-rail | 49.6 / 49.7 Ω | 59.8 / 58.9 Ω | 41.4 / 41.8 Ω |  | 42 to 62 Ω (design target) | `driver_impedance` |
| Clock receiver settling from a stopped clock, duty error | 1.375 ns, 1.23 ps | 1.625 ns, 1.68 ps | 1.000 ns, 0.73 ps |  | 2 ns, 2 ps (design targets) | `clkrx_settle` |
| Bits out of order over two divider start states | 0 of 192 | 0 of 192 | 0 of 200 |  | 0 | `divider_order` |

The loopback figures come from the driver, switch and receiver bench, which feeds `predrv` from a kit inverter rather than from `ser8`. They leave out the serialiser's duty-cycle distortion, which every wafer-sort run has, so they are not the eye of a sort run (`doc/floorplan.md`). No row reads the bonded loopback eye, so CI no longer runs that case. Its figures above are from the run at 99ead45, and `make loopback-bonded` runs it again at every corner.

The model's figures assume transmitter jitter of 0.3 ps rms, white to 8 GHz, with 1 ps tones at 2 and 4 GHz, 0.5 ps rms of random jitter in the receive clock path, 2 mV rms on `vdd_ck`, the slicer's simulated offset at three sigma and its simulated noise, and a drift of 10 °C and 10 mV since the last recentre (`doc/model.md`). The timing margin is taken at the code that the training code trained on the model's lane file, and the model's own choice of code is printed beside it. The sort estimate is a seeded Poisson draw on the loopback error rate of the model.

The lane eye at tt with its sampling edges is drawn in `doc/plots/lane_eye_tt.png` and the model's bathtub at ss in `doc/plots/bathtub_ss.png`, both from this run. The training code's pass maps and trained codes on the committed tt lane file are drawn in `doc/plots/training_tt.png` and its sort counters in `doc/plots/sort_tt.png`, and the channel's S21 in `doc/plots/channel_loss.png`.

The logic is split into 18 lane slices, the clock lane's among them, and a core. Each lane's training state (its code, sweep, pass map, pick, recentre and marker phase) lives in its own slice, and the training code fetches a lane's words through a handshake that completes whether or not the core clock runs. Each lane takes its transmit word clock from its own tap of the transmit clock wire, and the core from a tap of its own beside the clock lane's. One slice goes through the stock OpenROAD flow to a routed layout 49.968 µm wide that meets setup and hold at the slow and fast corners with no route violation (bench `flow_slice`). The core is hardened as a block of its own, and the top places the 18 slices in lane order and the core above them. Bench `flow` runs all three levels in CI, each with no route violation. Timed flat with every block's routed netlist and parasitics, the assembled logic met setup by 11.7 ps and hold by 3.9 ps over the slow and fast corners with a 5 % derate in the run at d206e9d. The flat timing also counts 4 slew violations, on the core's two clock inputs from the lane ports, open in `signoff/pending`. The three levels took 61.4 minutes in that CI run against the 30 that the plan allows, and alone on 4 threads the slice takes 7.7 minutes, the core 12.1 and the top 24.0. No step went over 6.7 GB (`doc/flow.md`; routed layout in `doc/plots/layout.png`). Also not met are the flow's time and its slew violations, the model's timing margin at ss with wires doubled (a stretch row), the driver impedance at ff (a stretch row) and three crossed-corner cases. Each stands in `signoff/pending` with its reason, and CI prints that list.

## Running it

You need ngspice, the ASAP7 kit under `$PDK_ROOT`, Python 3.11, Verilator, Icarus Verilog, g++ and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every open item with its reason.

Set up a fresh machine and run the lane at the typical corner:

```
python3 -m pip install -r requirements.txt && make lane
```

Run the tests:

```
make test
```

`make signoff` runs every bench at every corner and the planted faults (64 minutes on 8 cores in the clean-clone run at 16dea65: 55 for the benches, most of it the four lane runs beside bench `flow`, and 8 for the planted faults, `doc/ci_time.md`), `make flow` runs the logic's flow of its three levels, and `bash .ci/run` does what CI does. `make model` runs the link model at one corner, `make logic` the logic bench, `make lanefiles` writes the model's lane files for the logic bench, `make loopback-bonded` the loopback bench with its bonded case, `make crossed` runs the crossed corners once (`doc/crossed_corners.md`), and `make plots`, `make bathtub` and `make training-plot` redraw `doc/plots/`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file, each a leaf subcircuit; `cells/levels/` holds the subcircuits built from them |
| `benches/` | ngspice decks and bench scripts, among them `link.py` for the lane and model benches |
| `model/` | link model, channel netlist generator, lane file, measurements and plots |
| `rtl/` | the logic, one SystemVerilog module a file |
| `flow/` | the logic's OpenROAD flow in three levels (the lane slice, the core, then the top), their constraints, block placement and flat timing |
| `fw/` | training code in C, its Makefile and host tests |
| `tb/` | C++ bench of two dies around the Verilated logic, running the training code on each die's register port, Icarus reset test |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements and the model; `cases/` holds the lane files, `faults/` the planted faults |
| `doc/` | datasheet, design review, floorplan, block guides, design notes and plots |
