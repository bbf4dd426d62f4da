# Pads and loopback path

In loopback the transmitter pad drives its own receiver pad through `lb_wire` and `lb_switch`. The wire sits on the transmitter side and the switch at the receiver pad. In mission mode the switch is off, and its off capacitance loads both pads.

| block | ports | contents |
|---|---|---|
| `pad` | pad vdd vss | ESD capacitor `{150f*cscale}` and bump and pad metal `{20f*cscale}`, both to vss |
| `lb_wire` | a b vdd vss | five RC pi sections, 8 Ω and 4 fF each (scaled by `rscale` and `cscale`), plus 0.15 fF wire load on each of its four inner nets |
| `lb_switch` | a b en enb vdd vss | transmission gate, `nmos_slvt` and `pmos_slvt`, each nfin=8 m=32 (256 fins) |

The switch is on when `en` is high and `enb` is low. You connect `lb_switch` a to `lb_wire` b and `lb_switch` b to the receiver pad.

## Measured figures

The figures come from small ngspice decks of each cell alone, with ideal DC and AC sources on its ports. The switch's off capacitance was measured again after the devices were given junction areas, and the junctions raised it from 5.8 fF to 14.2 fF at tt. The other switch figures date from before the junction areas. The loopback testbench below simulates the cells as they are now.

| figure | tt (0.700 V, 25 °C) | ss (0.665 V, 105 °C) | limit |
|---|---|---|---|
| switch on-resistance at mid-rail (±5 mV) | 21.2 Ω | 30.9 Ω | under 40 Ω at ss |
| switch on-resistance, worst from 0.1 V to VDD − 0.1 V (large signal against mid-rail) | 27.9 Ω | 39.8 Ω | |
| switch off capacitance, a side (b and the gates at AC ground, 1 GHz) | 14.2 fF | 13.9 fF | under 25 fF |
| switch off resistance, a at VDD and b at 0 | 831 kΩ | 90 kΩ | |
| `en` capacitance, switch on (1 GHz) | 14.6 fF | | |
| `enb` capacitance, switch on (1 GHz) | 15.0 fF | | |
| `en` capacitance, switch off (1 GHz) | 5.8 fF | | |
| wire DC resistance | 40 Ω | | |
| wire total capacitance | 20.6 fF | | |
| pad capacitance | 170 fF | | |

## Off-state coupling

The off capacitance of a side is the gate overlap (about 0.011 fF a fin) plus the junctions of both devices, which go to their bodies (vss and vdd) rather than across the switch. The direct capacitance from a to b measured under 0.01 fF before the junction areas were added, and the junctions add nothing between a and b. In mission mode the transmitter couples into the receiver through `en` and `enb` instead, so you must drive both from a low-impedance static source close to the switch. A weak or floating enable turns the gate overlap of each device into a series path from one pad to the other.

## Loopback testbench

benches/loopback.py runs the wafer-sort condition, with the die unbonded. A data lane and the clock lane each drive their own receiver pad through their own `lb_wire` and `lb_switch`, with the switch on. The data is a PRBS7 stream (seed 0x35) from a PWL source through a kit inverter (INVx2_ASAP7_75t_R) into `predrv` and `sst_drv` at zcode 4, as the neighbours are fed in the lane run. The clock lane gets an 8 GHz square wave in the same way, with its edges on the data's bit boundaries, and its receiver pad feeds `clkrx`, `clkspine`, `dsk_line` and `ckgen`. ck and ckb clock the two slicers and the divider `rxdiv` (held in reset, as a clock load). The slicers sit at the end of the 35 µm trunk from the data pad and compare it with vdd/2 through 500 Ω and 200 fF, and each drives an srlatch. The bench reads its eye at the slicer input, behind the trunk. The long nets of the floorplan (`doc/floorplan.md`) are in the deck as in the lane: the serial net from the source inverter to `predrv`, the driver's net to its pad, the net from the switch to the receiver pad, the trunk and the sampling clock nets from `ckgen`.

The receive clock path has its own supply `vdd_ck` in the deck. The transmitters run on `vdd_tx`, the slicers, latches and the data switch on `vdd_rx`, and the kit inverters on `vdd_bench`. All supplies ramp from zero in 100 ps, and the transient starts with `uic`.

The deskew code comes from a short sweep. In a first run of the whole unbonded path the code steps through 0, 32, 64, 96 and 127, one code each 0.85 ns after clkrx has settled at 2.2 ns. Edges already in the line when the code changes come out with the old loads, so each window holds the slowest delay through `dsk_line` and `ckgen` ahead of the part that is read. The window was sized on the first-cut line, which took about 0.65 ns at ss. The present line takes 311 ps at code 127 at ss with wire loads doubled, but a window of 0.65 ns read the phase over other data bits and moved the readings by up to 6 ps at tt (the chosen code stayed 127), so the window was kept. Over the last 0.2 ns of each window the bench reads the sampling phase, the mean delay from the last data crossing at the slicer input to each rising edge of ck and ckb, modulo one UI. It keeps the code whose phase lies nearest half a UI. A code whose window has no ck and ckb edges alternating one UI apart (within a quarter UI) is skipped, because at ss the line does not pass the clock at its top codes. The last run holds the chosen code for all 164 bits.

The bits are read from q of each srlatch 60 ps after each rising edge of its clock (ck for the even slicer, ckb for the odd one), from 2.2 ns on, and merged in time order. They are compared with the sent stream at the shift that gives the fewest errors over the first 127 bits, then counted over the whole overlap. The eye is the pattern eye at the slicer input (the receiver pad), folded on the known bits from 2.2 ns to the end of the run with `model/eye.py`, as the lane run measures it.

The bonded case hangs the 2 mm channel (`channel`) on the data transmitter pad, with its neighbour lines held by an idle driver and the far end open with pads. It prints only the eye, so its run leaves out the clock lane and holds the slicer clocks low through kit inverters. No row reads it, so CI leaves it out. `make loopback-bonded` runs the bench with `--cases unbonded,bonded` at tt, ss and ff and at ss with wire loads doubled, and the bonded run then goes beside the sweep.

Run it with signoff at one corner, for example `signoff sim signoff/lane.toml loopback --corner ss --at wscale=1`. The sweep and the unbonded run follow each other, each in its own folder under `loopback/` in the run folder, and the bench prints its wall and CPU time at the end. The bench exits non-zero when ngspice fails or a run leaves no waves. The bit reading, the sweep's phase reading and the deck builder are tested in tests/test_loopback.py.

| Figure | Meaning |
|---|---|
| eye_height_mv, eye_width_ui | pattern eye at the slicer input, unbonded |
| bit_errors, bits_compared | received bits against the sent stream, unbonded |
| bonded_eye_height_mv, bonded_eye_width_ui | the same eye with the channel on the transmitter pad |
| deskew_code | code chosen by the sweep |

The link model can build the same decks with `loopback_deck(header, netlist, vdd, bits, code, stop, probes, bonded=False, clock=True, data_start=DATA_START, output="loopback.txt", title="Loopback run")`, which returns the deck text. bits (0 or 1) leave the data driver one a UI from data_start (s), code is a static deskew code or a list of (time, code) steps, stop is the end of the transient (s), and probes are the vectors written to output in the deck's folder. With `clock=False` the clock lane is left out, which suits a pulse response of the data path (for example bits of zeros with a single one). The nodes are `tx_d` and `rx_d` (data pads, rx_d is the slicer input), `tx_c` and `rx_c` (clock pads), `ck`, `ckb`, `q_even` and `q_odd`. Run the deck with `model.ngspice.run(deck, folder)`.

### Results

The figures below come from bench `loopback` in the clean-clone CI run at 27b1556, on the schematic with the floorplan's long nets (`doc/floorplan.md`). Its eye and bit figures are the datasheet's, which the run at 16dea65 gave at the same precision. The bonded eye comes from the CI run at 99ead45, the last that simulated it. Each run compared 133 bits after 2.2 ns of the 164 sent. Such a short run proves no low error rate.

The bench feeds `predrv` from a kit inverter rather than from `ser8`, so these eyes leave out the serialiser's duty-cycle distortion, which every wafer-sort run has. They are the eyes of the driver, switch and receiver alone, not of a sort run: with `ser8` in the path the eye at ss with wire loads doubled falls under 200 mV (`doc/floorplan.md`).

| Figure | tt | ss | ss, wscale = 2 | ff | Limit |
|---|---|---|---|---|---|
| eye_height_mv | 438.5 | 265.7 | 222.0 | 586.7 | at least 200 |
| eye_width_ui | 0.912 | 0.783 | 0.729 | 0.969 | at least 0.5 |
| bit_errors | 0 | 0 | 0 | 0 | 0 |
| bits_compared | 133 | 133 | 133 | 133 | at least 127 |
| bonded_eye_height_mv (run at 99ead45) | 97.8 | −63.0 (closed) | −92.2 (closed) | 284.9 | |
| bonded_eye_width_ui (run at 99ead45) | 0.380 | closed | closed | 0.727 | |
| deskew_code | 127 | 64 | 32 | 0 | |
| rising edges of ck and ckb in the folded eye (UI) | 0.57 to 0.58 | 0.49 to 0.50 | 0.10 to 0.13 | 0.60 | |
| centre of the folded eye (UI) | 0.59 | 0.51 | 0.50 | 0.65 | |

The sampling edges are the mid-rail crossings of ck and ckb from 2.2 ns on, read from the unbonded run's waves, with the bit's start where the eye search puts it. At tt, ss and ff they sit 0.01 to 0.05 UI before the eye's centre. At ss with wire loads doubled the sweep misread the phase of code 32, and its edges sit at the eye's left edge (0.126 UI), where the opening at the clock edge is about zero; the 133 bits there were still right (`doc/notes/loopback-sweep-phase-wire2.md`). In the same waves the data pad swings rail to rail with a 20 to 80 % rise of 34.6 ps at tt, 45.1 ps at ss, 48.7 ps at ss with wire loads doubled and 26.5 ps at ff. The clock pad swings 0.10 to 0.58 V at tt, 0.14 to 0.49 V at ss, 0.15 to 0.48 V at ss with doubled wire and 0.06 to 0.66 V at ff. ck swings rail to rail at a period of 125.0 ps, with a high time of 61.4 ps at tt, 60.5 ps at ss, 58.0 ps at ss with doubled wire and 61.8 ps at ff. With the channel on the transmitter pad the eye closes at ss, because the far end is open and its reflection returns to the pad that the loopback reads. The sort condition is the unbonded one, so this case is printed and has no row.
