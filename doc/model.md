# Link model

The link model is a pulse-response statistical eye of one data lane and its forwarded clock. Every parameter comes from block simulations that bench `model` runs itself at the corner that signoff sets, in the same run, so a change to any block reaches the model at once. The figures are estimates of the model. The transistor lane of bench `lane` is the check on them (see Comparison with the lane run).

## Block simulations

The bench runs these decks through `model/ngspice.py` with one thread each and at most two at a time. Every source reaches its block through a kit inverter with 15 ps edges.

| Run | Blocks | Gives |
|---|---|---|
| `pulses` | `predrv`, `sst_drv` and `pad` on each line, the coupled `channel`, receiver `pad`, the own transmitter's line and the off `lb_wire` and `lb_switch`, two `strongarm` loads | one-UI pulse responses at the victim's receiver pad from the victim, each neighbour and the own transmitter |
| `pulses` (loopback copy) | driver, `pad`, `lb_wire`, `lb_switch` on, receiver `pad`, unbonded | loopback pulse response |
| `marker` | clock driver, `channel`, `pad`, `clkrx`, `clkspine`, `dsk_line` at code 0, `ckgen`, slicer and `rxdiv` loads on `vdd_ck`, and a second `clkrx` behind the closed loopback path | Δτ, duty-cycle error, spine delay at each lane's tap, loopback Δτ |
| `table` | the deskew bench's deck (`delay_table` in `benches/deskew.py`), `dsk_line` loaded by `ckgen` | deskew delay at the first and last code of every coarse tap (32 codes) |
| `drift/steps` | the `marker` clock path at the model's own code, `vdd_ck` stepped | supply sensitivity and drift per mV for the lane file |
| `logic_drift/steps`, `logic_drift/temp*` | the same at the code that the logic trained for lane 0, run only where it differs from the model's own | the drift and sensitivity of the timing budget |
| `drift/temp*` | the same at 0 °C or 105 °C, whichever the corner is not at | drift per °C |
| `slicer` | the slicer bench's offset search (10 fixed seeds) and `.noise` run | slicer offset sigma and input-referred noise |

Every deck carries the long nets of the floorplan (`doc/floorplan.md`) where it builds their path: the serial and pad nets of each transmitter, the switch and slicer nets at the receiver pad and the sampling clock nets from `ckgen`. The pulse responses are read at the receiver pad, where the lane bench reads its eye. The deskew table is the exception, because it comes from the deskew bench's deck, in which `ckgen` drives 3.5 fF on each output in place of the routed slicer and divider loads.

The clock source holds one high phase for a whole period. That marker ties each edge at `ck` to its edge at the clock pad, so Δτ is found even though it is several clock periods long. The clock path is built from the cells, because the clock-lane level serialises a fixed 0xAA and cannot carry the marker.

A failed deskew or slicer run fails the bench, so every printed figure comes from this corner's own simulations. The deskew bench's deck steps the code bits 5 ps apart, because bits switching together stopped the time step at ff and, 2 ps apart, at ss with doubled wire.

The spine's taps follow `cells/clkspine.sp`. Lane 0 sits at the west end of the spine (`out`), lanes 1 to 8 at taps w8 to w1 and lanes 9 to 16 at taps e1 to e8. The victim of the lane run is lane 0.

## Equations

Bit k of the victim starts at kT at its source, T = 62.5 ps. With p the victim's pulse response, x_n each neighbour's and x_o the own transmitter's, the wave at the slicer input is

y(t) = V0 + Σ b_k p(t − kT) + Σ_n Σ a_n,k x_n(t − kT) + Σ c_k x_o(t − kT − φ).

The neighbours switch on the victim's edges. The own transmitter's phase φ is swept over one UI, and the model uses the phase that closes the peak-distortion eye most.

The statistical eye treats every bit other than the sampled one as an independent fair coin. At each phase the two level distributions (a 0 sent, a 1 sent) are built by convolving two-point distributions, one for each cursor of the victim, the neighbours and the own transmitter. Slicer noise is convolved in as a Gaussian. The error rate at a threshold is half the chance that a 1 falls below it plus half the chance that a 0 rises above it.

The forwarded clock carries the transmitter's jitter J_tx and reaches the slicer Δτ later than the data. The sampling error is therefore

e(t) = J_tx(t) − J_tx(t − Δτ) + J_rx(t), with spectrum S_e(f) = S_tx(f)·|1 − e^(−j2πfΔτ)|² + S_rx(f).

A white part of S_tx leaves an rms of σ_tx·(⟨|1 − e^(−j2πfΔτ)|²⟩)^½ over its band, and a tone of peak A at f leaves 2A·|sin(πfΔτ)|. The rail noise of `vdd_ck` adds the clock path's supply sensitivity times its rms. The random parts add in power and are convolved with the error rate along the phase axis as one Gaussian, and each tone is convolved in as the arcsine distribution of a sinusoid.

The eye width is the open run of phases at the slicer threshold where the rate stays at or under 1e-12, and the eye height is the open run of thresholds at the best phase. The timing margin is

margin = width − centring error − |duty-cycle error| − drift since the last recentre,

where the centring error is the distance of the code's sampling instant from the eye centre, and never less than half the largest deskew step, and the drift is the measured drift per °C and per mV times the change assumed since the last recentre. Every term of the margin is taken at the code that the logic trained for lane 0, because the product runs at that code. Δτ, the untracked jitter, the drift and the sampling instant all come from the clock path simulated at that code. The bench also finds the `vdd_ck` noise that leaves exactly 0.25 UI of margin.

For sort, the loopback pulse response takes the victim's place with no neighbours, and the clock's Δτ grows by the change of the `clkrx` delay behind the loopback path. The rate is read at the loopback eye's centre moved by the centring error, and the count of errors over 6.4e9 bits is a Poisson draw with a fixed seed.

## Assumptions

These are the model's own figures, not simulated.

| Term | Value |
|---|---|
| transmitter jitter S_tx, random part | 0.3 ps rms, white up to 8 GHz |
| transmitter jitter S_tx, tones | 1 ps peak at 2 GHz and 1 ps peak at 4 GHz (word and half-rate clocks) |
| receive clock path random jitter S_rx | 0.5 ps rms |
| `vdd_ck` rail noise | 2 mV rms |
| slicer offset | 3 sigma of the simulated offset spread, added to the threshold |
| change since the last recentre | 10 °C and 10 mV of `vdd_ck` |
| trace-length skew between a data lane and the clock lane | normal, 1 ps sigma, fixed seed |
| drift allowance kept to both ends of the deskew range when training | a tenth of Δτ |
| neighbours | switching on the victim's edges with independent data |
| sort run | no crosstalk from neighbouring loopback paths |

## Figures

Bench `model` prints these figures. The table holds bench `model` of one clean-clone `.ci/run` (`signoff run signoff/lane.toml`). The statistical figures are analytic, so no bit count applies to them. The pattern eye folds bits 16 to 246 (231 bits) of PRBS7.

| Figure | tt | ss | ff |
|---|---|---|---|
| Δτ at the trained code (`delta_tau_ps`) | 161.8 ps | 218.3 ps | 104.2 ps |
| the model's own code for lane 0 (`trained_code`), and the logic's (`logic_code`) | 27, 27 | 26, 26 | 7, 57 |
| clock path duty-cycle error (`clock_duty_error_ps`) | 0.88 ps | 2.02 ps | 0.14 ps |
| supply sensitivity at the trained code (`supply_sensitivity_ps_per_mv`) | 0.157 ps/mV | 0.195 ps/mV | 0.091 ps/mV |
| drift per °C and per mV of `vdd_ck` | 0.139, −0.196 ps | 0.169, −0.267 ps | 0.096, −0.126 ps |
| drift since the last recentre | 3.4 ps | 4.4 ps | 2.2 ps |
| untracked transmitter jitter, random, 2 GHz tone, 4 GHz tone | 0.40 ps rms, 1.70 ps, 1.79 ps | 0.44 ps rms, 1.96 ps, 0.78 ps | 0.46 ps rms, 1.22 ps, 1.93 ps |
| `vdd_ck` noise through the clock path | 0.31 ps rms | 0.39 ps rms | 0.18 ps rms |
| random jitter at the sampling instant (`random_jitter_ps_rms`) | 0.71 ps rms | 0.77 ps rms | 0.70 ps rms |
| slicer offset sigma and noise, 10 seeds | 10.5 mV, 1.52 mV rms | 10.6 mV, 1.76 mV rms | 10.5 mV, 1.50 mV rms |
| pattern eye, PRBS7, 231 bits | 511.0 mV, 0.947 UI | 348.3 mV, 0.865 UI | 671.0 mV, 0.988 UI |
| statistical eye at 1e-12 | 434.0 mV, 0.528 UI | 276.5 mV, 0.456 UI | 600.0 mV, 0.680 UI |
| timing margin at 1e-12 (`timing_margin_ui`, stretch row 0.25 UI) | 0.442 UI | 0.333 UI | 0.629 UI |
| `vdd_ck` noise that leaves 0.25 UI (`vdd_ck_noise_allowed_mv_rms`) | 9.67 mV rms | 5.47 mV rms | 27.05 mV rms |
| loopback Δτ (`loopback_delta_tau_ps`) | 162.9 ps | 219.9 ps | 104.9 ps |
| loopback statistical eye at 1e-12 | 412.5 mV, 0.560 UI | 272.5 mV, 0.440 UI | 553.5 mV, 0.560 UI |
| sort estimate, errors in 6.4e9 bits (`sort_errors`) | 0 | 0 | 0 |

The runs were made at wire loads as drawn (wscale = 1) with the first-cut tap-multiplexed deskew line, before the coarse stages were widened (doc/deskew.md), and the timing budget was then taken at the model's own code. At ff that code (7) and the logic's (57) differed by one eye, because the logic keeps a 16-code drift allowance from the range ends. The loopback rate at the eye centre moved by the centring error is under 1e-300 at every corner, so every sort draw is 0. After the eye itself, the largest terms of the margin are the untracked transmitter tones and the drift since the last recentre.

### Budget at the logic's code

The bench now takes every budget term at the logic's code. These runs use the present deskew line. The ff column is bench `model` (`signoff sim signoff/lane.toml model --corner ff --at wscale=1 --out build/signoff/w2.model.ff`), and the ss column with doubled wire is the model part of bench `lane` (`signoff sim signoff/lane.toml lane --corner ss --at wscale=2 --out build/signoff/w2.lane.ss2`), which then printed the same figures. tt and ss at wscale = 1 were not run with this version.

| Figure | ff | ss, wscale = 2 |
|---|---|---|
| the logic's code for lane 0 (`logic_code`), the model's own (`model_code`) | 61, 61 | 16, 16 |
| Δτ at the logic's code (`delta_tau_ps`) | 159.1 ps | 218.9 ps |
| clock path duty-cycle error at code 0 (`clock_duty_error_ps`) | 0.32 ps | 1.82 ps |
| sampling instant from the eye centre (`eye_centre_offset_ps`), centring error charged | +2.62 ps, 2.62 ps | +0.86 ps, 1.73 ps |
| drift since the last recentre | 3.30 ps | 4.39 ps |
| untracked transmitter tones at 2 and 4 GHz | 1.68 ps, 1.82 ps | 1.96 ps, 0.76 ps |
| random jitter at the sampling instant | 0.70 ps rms | 0.78 ps rms |
| statistical eye at 1e-12 | 598 mV, 0.664 UI | 278 mV, 0.456 UI |
| timing margin at 1e-12 (`timing_margin_ui`), at the model's own code (`model_code_margin_ui`) | 0.564 UI, 0.564 UI | 0.329 UI, 0.329 UI |
| `vdd_ck` noise that leaves 0.25 UI | 15.7 mV rms | 5.1 mV rms |
| sort estimate | 0 | 0 |

With this line the model and the logic choose the same code at both corners, so the margin at the model's own code is the same figure. The path that simulates the drift again at a different code was run once, at ss with doubled wire on the line of the first attempt in doc/notes/deskew-wire2-step.md, where the logic trained code 47 and the model chose 14. There the margin was 0.305 UI at code 47 (Δτ 279.6 ps, drift 5.53 ps) against 0.324 UI at code 14. The timing margin meets the 0.25 UI of rows `timing_margin` and `timing_margin_wire2` in every run listed here.

## Lane file

Until the logic trains on the lane file, the model picks lane 0's code itself by the training rule. It takes the centre of the lowest-delay run of codes at or under 1e-12 whose centre leaves a tenth of Δτ to both ends of the range, and the drift decks run at that code.

The bench writes `lane_file.txt` in its run folder in the format of the lane file guide. The 128 codes take their delay from the deskew table, interpolated inside each coarse tap. The deskew bench's deck fails when the line loses an edge at any code, and so does bench `model`. The model's own burst decks (`blocks.table_part`), which it uses when no table function is given, stop at the first code that loses the clock instead, and codes past it are then written with a rate of 0.5 (log10 −0.301). Each lane's sampling instant is the clock path's delay at the code plus its spine tap less its trace-length skew, and its error rates are read off the mission and loopback bathtubs at that instant.

## Model part of the lane run

Bench `lane` runs the model only as far as the lane run needs it (`lane_settings` in `benches/link_model.py`): every block simulation of the table above except the `logic_drift` decks, the budget at the model's own code, the lane file and the training code on the Verilated logic. The lane file and the trained code are the same as in bench `model`. The lane takes lane 0's code, the own transmitter's worst phase and the pulse responses from it. The channel figures, the budget at the logic's code, the eye without jitter, the `vdd_ck` noise search, the sort estimate, the bathtub and the pattern eye are left out, because only the rows of bench `model` read them, so bench `lane` prints none of the model's figures.

## Comparison with the lane run

`model.compare.lane_agreement(corner, folder, time, volts, streams, starts, eye_start, first, last)` runs the pulse responses in `folder`, places the model's victim so that its bit 0 lands where the lane found it (`eye_start`), puts each neighbour and the own transmitter at the source times in `starts`, folds the same bits `first` to `last` of `streams["victim"]` and prints `model_height_error_pct` and `model_width_error_pct` against the lane's pattern eye. `model.compare.worst_own_phase(corner, folder)` returns the own transmitter's phase in seconds from the victim's edges that the lane should use. Both take `pulses=` to reuse one set of pulse responses inside a run.

Bench `lane` makes the call after its transistor run, with the pulse responses of its own model run at the same corner. The figures below come from the same clean-clone run (schematic, bits 26 to 205 of the lane run, about 180 bits).

| Corner | Model pattern eye | Lane pattern eye | Height error | Width error |
|---|---|---|---|---|
| tt | 515.0 mV, 0.948 UI | 493.9 mV, 0.885 UI | 4.3 % | 7.1 % |
| ss | 348.9 mV, 0.865 UI | 326.9 mV, 0.746 UI | 6.7 % | 15.9 % |
| ff | 671.1 mV, 0.988 UI | 684.5 mV, 0.945 UI | 2.0 % | 4.5 % |

At ss the model's eye is 7.4 ps wider. The model drives its pulses from a kit inverter into `predrv`, while the lane's victim comes from `ser8`, whose even and odd bits need not last exactly one UI each. The model carries no such duty-cycle distortion of the transmitter.

## Training on the logic

`model.logic.train_on_logic(lane_file, folder)` builds the two-die harness of `tb/` from source in the run folder, runs it with `--lanes` on the lane file that the bench has just written, and returns `cold_training_us`, `wake_us` and the trained code of each lane. It fails when the build fails, when the program exits with an error, or when it prints no figure. Bench `model` prints both times and `logic_code`, the code that the logic trained on lane 0, which the lane run simulates (lane 0 is given no trace skew for that reason). The bench then calls `model.estimate.budget_at(corner, folder, result, code)` at that code, which simulates the clock path's drift there and returns the jitter, the eyes, the centring error, the margin and the sort estimate. Every budget figure that the bench prints comes from that call. The model's own choice of code and its margin are printed beside them as `model_code` and `model_code_margin_ui`, for reference only.

## Plots

`make bathtub` draws `doc/plots/bathtub_ss.png` from `bathtub.txt` of the last ss run with `model/plot_bathtub.py`.

## Limits of the model

The pulse responses come from one edge pair, so the driver's different rise and fall are averaged into one shape. The statistical eye takes every bit as independent, which is close for PRBS31 and pessimistic for the short PRBS7 of the lane run. The jitter spectrum, the rail noise and the drift since the last recentre are assumptions, listed above, and the bench prints them beside its figures.
