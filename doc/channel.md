# Interposer channel model

The channel is three coupled 2 mm lines on the silicon interposer, with the victim (line 2) between two neighbours. Each line is the project's own model of a 2 µm line over a ground plane, built as an RLGC ladder of 20 pi sections. LTRA stalls on this line and TXL and CPL give no valid AC analysis, so the ladder is written out element by element.

`model/channel.py` writes `cells/channel.sp` from its `ChannelParameters`. You change the model there and regenerate the cell with `python3 model/channel.py`. Never edit `cells/channel.sp` by hand, because a test compares it with the generator's output.

## Ports

| port | end | line |
|---|---|---|
| a1, a2, a3 | transmitter | neighbour, victim, neighbour |
| b1, b2, b3 | receiver | neighbour, victim, neighbour |
| vss | ground plane | |

## Parameters

| parameter | value |
|---|---|
| series resistance at DC | 8 Ω/mm |
| self inductance | 400 pH/mm |
| capacitance of each line (to ground and to neighbours) | 160 fF/mm |
| skin branches (resistor across an inductor, corner frequency) | 2 Ω/mm at 3 GHz, 4 Ω/mm at 9 GHz, 4.5 Ω/mm at 27 GHz |
| dielectric branch (series R-C to ground) | 1300 Ω·mm with 24 fF/mm |
| coupling between adjacent lines | 0.1 in L (K elements) and 0.1 in C |

Every resistor scales with `rscale` and every capacitor with `cscale`. The inductance is fixed. Without loss the line is 50 Ω and 8 ps/mm. The skin branches add about 200 pH/mm of internal inductance at low frequency, which fades as the frequency rises, and the series resistance is about half of ωL at 8 GHz. The line therefore looks like about 61 Ω at 8 GHz and 58 Ω at 16 GHz, with 8.4 ps/mm at 8 GHz (an estimate from the per-unit-length impedance of one line). The victim's return loss at 8 GHz is 15.5 dB at tt. Lines 1 and 3 have no mutual inductance, and ngspice prints a note about an incomplete set of K couplings for every section. That note is expected.

## Figures

`channel_figures(header, netlist, workdir)` runs one ngspice deck in `workdir` with one thread, through the project's runner `model/ngspice.py`, and reads its tables with `model/waveform.py`. It holds six copies of the channel for the AC sweep (each with one port driven through 50 Ω and the other five terminated) and one copy for the pulse. The sweep runs from DC to 200 GHz in 125 MHz steps, so the six-port S matrix can be inverted to an 8 ns pulse response. The pulse is one UI (62.5 ps at half height, 10 ps edges) from a 50 Ω source into a2, with every other port terminated in 50 Ω. Its response at b2 is compared with the inverse FFT of S21 times the spectrum of the same pulse.

The function returns `channel_loss_db`, `pulse_fft_error_pct`, the full six-port skrf `Network`, the victim two-port (a2, b2), the near-end pair (a1, a2), the far-end pair (a1, b2) and both pulse waves. It raises `ChannelError` when ngspice fails, an analysis does not finish, or an output table is missing or garbled.

Results from `channel_figures` with `write_header` at each corner:

| corner | loss at 8 GHz | pulse against inverse FFT | NEXT at 8 GHz | FEXT at 8 GHz |
|---|---|---|---|---|
| tt | 2.17 dB | 0.72 % | −24.8 dB | −38.4 dB |
| ss | 2.37 dB | 0.74 % | −24.3 dB | −35.2 dB |
| ff | 1.96 dB | 0.83 % | −25.3 dB | −43.0 dB |

The loss at DC is 1.29 dB at tt. The loss limit (at least 2.0 dB) applies at tt alone, because the loss falls with `rscale` at ff. `python3 model/plot_channel.py` redraws `doc/plots/channel_loss.png` from a tt run.

## Caveats

The channel nets carry no 0.15 fF wire capacitors, because the line capacitance already lies on every node. The far-end ports in these figures are terminated. In the lane the receiver pads are open, so the neighbours' reflected waves add backward crosstalk that these S-parameters do not show.
