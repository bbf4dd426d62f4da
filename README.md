# binnacle-loop

binnacle-loop is a 16 Gb/s-a-lane die-to-die PHY slice for chiplets that sit side by side on a silicon interposer, on the ASAP7 predictive kit at 0.7 V ±5 % from 0 to 105 °C. A slice has sixteen data lanes, a spare lane and a forwarded 8 GHz clock lane in each direction, each single-ended NRZ over a 2 mm interposer line. Transmitters are source-series terminated, receivers are unterminated, and each receiver samples on both edges of its own deskewed copy of the forwarded clock. Every transmitter pad can be switched onto its own die's receiver pad through an on-die wire and a transmission gate, so that a wafer-sort run can train each lane on its own transmitter and read its error counter before any chiplet is bonded.

The lane is hand-written SPICE on the kit's BSIM-CMG models, simulated in ngspice. The logic (SystemVerilog), the link model (Python, NumPy and scikit-rf) and the training code (C) are not built yet.

```
 die A                                                                 die B
 words -> ser8 (8:1, txclk) -> predrv -> sst_drv -> pad == 2 mm line == pad -> strongarm x2 -> srlatch x2 -> demux8 -> words
                                                                         |        ^ ck, ckb
 0xAA  -> ser8 -> predrv -> sst_drv -> pad == 2 mm line == pad -> clkrx -> clkspine -> dsk_line -> ckgen
                                                                 |
                                 own sst_drv -> pad -- lb_wire -- lb_switch (off in mission mode)
```

## Results

Every figure is from schematic simulation in ngspice unless it is marked as the channel model, and comes from one `signoff run signoff/lane.toml` in a clean clone (30 minutes on 8 cores). Lane runs compare the bits received after the clock has settled (176 of the 224 bits sent) with those sent. Such a short run proves no low error rate.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lane bit errors, bits compared | 0 of 176 | 0 of 176 | 0 of 176 | 0 errors, 127 bits or more | `lane` |
| Lane eye height at the slicer input | 510.5 mV | 358.5 mV | 721.9 mV | at least 220 mV | `lane` |
| Lane eye width at the slicer input | 0.889 UI | 0.767 UI | 0.945 UI | at least 0.55 UI | `lane` |
| Energy, data lane with a sixteenth of the clock lane | 0.185 pJ/bit | 0.158 pJ/bit | 0.228 pJ/bit | at most 0.6 pJ/bit at tt | `lane` |
| Channel loss at 8 GHz (channel model) | 2.17 dB | 2.37 dB | 1.96 dB | at least 2.0 dB at tt | `model` |
| Channel pulse against the inverse FFT of S21 (channel model) | 0.72 % | 0.74 % | 0.83 % | at most 5 % | `model` |
| Lane eye with wire loads doubled | | 357.9 mV, 0.752 UI | | 220 mV, 0.55 UI (stretch row) | `lane` |
| Driver pull-up / pull-down at mid-rail | 49.6 / 49.7 Ω | 59.8 / 58.9 Ω | 41.4 / 41.8 Ω | 42 to 62 Ω (design target) | `driver_impedance` |
| Driver resistor share | 85.6 % | 81.7 % | 87.2 % | at least 80 % (design target) | `driver_impedance` |
| Clock receiver settling from a stopped clock | 1.375 ns | 1.75 ns | 1.125 ns | at most 2 ns (design target) | `clkrx_settle` |
| Bits out of order over two divider start states | 0 of 200 | 0 of 192 | 0 of 200 | 0 | `divider_order` |

The pattern eye of the lane run at tt is drawn in `doc/plots/lane_eye_tt.png` (bench `lane`, schematic, bits 26 to 205), and the channel model's S21 and crosstalk at tt in `doc/plots/channel_loss.png` (`model/plot_channel.py`).

The lane, loopback, deskew and slicer rows not shown, the link model, the logic and its flow, the training code and the planted faults are not built or not met yet. Each stands in `signoff/pending` with its reason.

## Running it

You need ngspice, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every open item with its reason.

Set up a fresh machine and run the lane at the typical corner:

```
python3 -m pip install -r requirements.txt && make lane
```

Run the tests:

```
make test
```

`make signoff` runs every bench at every corner (30 minutes on 8 cores, most of it the four lane runs), and `bash .ci/run` does what CI does. `make model` runs the channel figures alone, and `make plots` redraws `doc/plots/` from the last typical-corner runs.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file, each a leaf subcircuit; `cells/levels/` holds the subcircuits built from them |
| `benches/` | ngspice decks and bench scripts, among them `link.py` for the lane and model benches |
| `model/` | channel netlist generator, measurements and plots |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements |
| `doc/` | design review, design notes and plots |
