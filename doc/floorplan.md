# Floorplan

The lane is drawn nowhere on this kit, so its layout is stood in for by a floorplan and by the wire that the floorplan implies. Each lane is a slice 50 µm wide and 210 µm deep, with its receive bump nearest the die edge and its transmit bump behind it. Eighteen slices sit side by side, sixteen data lanes and the spare on either side of the clock lane, which is placed in the middle. The slice pitch follows from the two clock wires that run along the slice. The transmit clock's 900 µm of repeated wire (four `ckwire` segments of 225 µm in `txclk`) spans eighteen slices of 50 µm, and each 425 µm arm of the receive clock spine (`clkspine`) runs 25 µm from the centre to the first lane and then 50 µm a lane.

Every block is small against the bumps. The slice's depth is set by the two bumps and the blocks strung between them, and the long nets below are the wires between those blocks. Their resistance and capacitance are in the level netlists and in every bench that builds the same path from cells (the loopback bench and the link model's block decks), as instances of `cells/route.sp`. Figures in this document are estimates from the kit's design rules and its place-and-route RC, not from an extracted layout.

## Kit grid

| Figure | Value | Source |
|---|---|---|
| fin pitch | 27 nm | ASAP7 PDK Design Rule Manual, section 3.3 FIN Design Rules (FIN.S.1) |
| contacted poly pitch | 54 nm | same manual, section 3.4 GATE Design Rules (GATE.S.1) |
| M2 track pitch | 36 nm | same manual, section 3.12 M1-M3 Design Rules (M1.W.1 and M1.S.1, which apply to M2) |
| cell row height | 270 nm | 7.5 M2 tracks, that is ten fin pitches |
| fins in one column of a row | 6 | three n fins and three p fins, as in the kit's 7.5-track cells |
| fill factor | 40 % | assumed share of a block's box that its devices fill |

A block's area is its fin count times 270 nm × 54 nm / 6, divided by the fill factor. The 40 % fill is an assumption for hand-placed analog rows with well ties, dummies and local wiring. It is not a kit figure.

## Blocks of a data lane

The fins are counted from the netlists, through every level and stage subcircuit (`model/floorplan.py` counts them, and `tests/test_floorplan.py` checks this table against the netlists). Positions are box centres, with x across the slice from its west edge and y from the die edge.

| Block | Fins | Area at 40 % fill | Box | Centre (x, y) |
|---|---|---|---|---|
| receive bump, with `pad` (ESD under the bump) | | | 30 × 30 µm | (25, 20) |
| `lb_switch` | 512 | 3.1 µm² | 1.7 × 1.9 µm | (25, 45) |
| two `strongarm` and two `srlatch` | 120 | 0.7 µm² | 1.1 × 0.8 µm | (25, 70) |
| `ckgen` | 59 | 0.4 µm² | 0.7 × 0.5 µm | (25, 74) |
| `dsk_line` | 974 | 5.9 µm² | 2.5 × 2.4 µm | (25, 78) |
| receive clock spine, one 50 µm step of an arm | | | 50 µm of wire | along y = 82 |
| `rxdiv` | 174 | 1.1 µm² | 1.1 × 1.1 µm | (31, 74) |
| `demux8`, against `rxdiv` | 532 | 3.2 µm² | 1.7 × 1.9 µm | (31, 76) |
| eight kit BUFx4 word buffers | | | 0.38 × 0.27 µm each | beside `demux8` |
| transmit bump, with `pad` | | | 30 × 30 µm | (25, 150) |
| `sst_drv`, devices only | 3117 | 18.9 µm² | 4.4 × 4.3 µm | (45, 160) |
| `predrv` | 130 | 0.8 µm² | 1.0 × 0.8 µm | (45, 166) |
| `ser8` | 595 | 3.6 µm² | 1.9 × 1.9 µm | (45, 169) |
| transmit clock wire, one 50 µm step | | | 50 µm of wire | along y = 190 |
| edge of the logic | | | | y = 210 |

The kit has no resistor or capacitor devices, so the driver's series resistors, the ESD and the coupling capacitor of `clkrx` have no drawn size. They are assumed to fit under the bumps and in the space beside them, which no block here uses. The clock lane's slice is the same, with `clkrx` (62 fins) in place of the slicers, feeding the spine's centre buffer (`clkspine`, 534 fins in its drivers and lane stand-ins). The 100 µm of `lb_wire` runs from the transmit bump's inner edge (y = 135) down the slice to the switch, with a 10 µm jog around the slicers.

## Wire per unit length

The per-µm figures come from the minimum-width wire of each layer in the layer RC settings of the kit's place-and-route platform (OpenROAD-flow-scripts, ASAP7 platform, layer RC for parasitic estimation, correlated on four designs). Those settings are in Liberty units, kΩ and fF per µm, and are written here in Ω and fF. A wider wire is made of straps no wider than the layer's maximum and at an odd multiple of its minimum width, as the design rules require. Its resistance is the sheet resistance (the minimum-width figure times the minimum width) over the total width. Its capacitance is the minimum-width figure for each strap plus a bottom plate of 0.05 fF/µm² on the width above the minimum. That plate figure is an estimate for a dielectric of relative permittivity 3 and 0.5 µm thick, since the kit gives no per-area figure. Counting every strap as if alone overstates the capacitance of straps that shield each other.

| Layer | R at minimum width | C at minimum width | Minimum width | Strap width used | Design rules |
|---|---|---|---|---|---|
| M4 | 20.31 Ω/µm | 0.1894 fF/µm | 24 nm | 120 nm (5 × minimum) | section 3.14 M4-M5 Design Rules (M4.W.1 to M4.W.4) |
| M5 | 19.30 Ω/µm | 0.1716 fF/µm | 24 nm | 120 nm | section 3.14, whose M4 rules apply to M5 |
| M7 | 12.53 Ω/µm | 0.1470 fF/µm | 32 nm | 608 nm (19 × minimum, under the 640 nm maximum) | section 3.16 M6-M7 Design Rules (M6.W.1 to M6.W.4, which apply to M7) |

## Long nets

| Net | From, to | Length | Layer, straps | R per µm | C per µm | R | C |
|---|---|---|---|---|---|---|---|
| `serial` | `ser8` output to `predrv` input | 3 µm | M4, 1 × 120 nm | 4.062 Ω | 0.1942 fF | 12.2 Ω | 0.58 fF |
| `predriver` | `predrv` output to `sst_drv` input | 5 µm | M7, 2 × 608 nm | 0.3298 Ω | 0.3517 fF | 1.65 Ω | 1.76 fF |
| `driver_pad` | `sst_drv` output to the transmit bump | 15 µm | M7, 4 × 608 nm | 0.1649 Ω | 0.7033 fF | 2.47 Ω | 10.55 fF |
| `pad_slicers` | receive bump to both `strongarm` inputs | 35 µm | M7, 1 × 608 nm | 0.6595 Ω | 0.1758 fF | 23.1 Ω | 6.15 fF |
| `pad_switch` | receive bump to `lb_switch` | 10 µm | M7, 2 × 608 nm | 0.3298 Ω | 0.3517 fF | 3.30 Ω | 3.52 fF |
| `clock_slicer` | `ckgen` to a slicer's clock, once for ck and once for ckb | 5 µm | M5, 1 × 120 nm | 3.860 Ω | 0.1764 fF | 19.3 Ω | 0.88 fF |
| `clock_divider` | `ckgen` to `rxdiv`, ck and ckb | 6 µm | M5, 1 × 120 nm | 3.860 Ω | 0.1764 fF | 23.2 Ω | 1.06 fF |
| `word` | word buffers (q0 to q7) and the word clock inverter to the logic's edge | 125 µm | M4, 1 × 120 nm | 4.062 Ω | 0.1942 fF | 508 Ω | 24.3 fF |

`predrv` is placed against `ser8`, so the serialiser's last mux (4 and 5 fins) drives only 3 µm, and the predriver's 48/56-fin output stage drives the way to the driver. A 15 µm net on the mux output widened the pad's duty-cycle error at ss by about 4 ps (12 ps with doubled wire), which the link model then charged to the eye (`doc/notes/floorplan-serial-net-duty.md`). The driver's net is wide because its current flows into a 47 Ω line through about 50 Ω, so it is kept under 3 Ω. The receive nets carry no current but the loopback path's, which passes the switch net. `ckgen` sits between the slicers and `rxdiv`, so the 8 GHz clock nets are short, and ck and ckb are matched so that the two slicers see the same wire. With 12 µm to the slicers and 15 µm to `rxdiv`, the clock at the slicer pins had a high time of 43 ps against a low time of 82 ps at ss with doubled wire (`doc/notes/floorplan-sampling-clock-nets.md`).

`demux8` abuts `rxdiv`, so the divided clocks (ck4, ck4b, ck4q, ck4qb, ck2, ck2b) are local nets with no route, driven by kit inverters inside `rxdiv`, because even 2 µm on them stopped the divider at ss (`doc/notes/floorplan-divider-clock-nets.md`, `doc/notes/rxdiv-quadrature-flop-load.md`). A kit buffer (BUFx4_ASAP7_75t_R) drives each word bit's route, because the output of a `demux8` flip-flop is its own slave latch node. The word clock leaves `rxdiv` through a kit BUFx4 on ck2b, which drives the same route (`doc/notes/word-drivers-bufx4.md`).

Each word output ends at the logic's edge on the input of a kit inverter (INVx1_ASAP7_75t_R, 0.62 fF at tt in the kit's Liberty), which stands in for the D pin of the logic's first flip-flop (DFFHQNx1_ASAP7_75t_R, 0.56 fF). The word clock gets the same wire and load, so the word and its clock arrive at the logic together.

## Route cell

`cells/route.sp` is a wire of two pi sections with its length in µm and its per-µm resistance and capacitance as parameters:

| Parameter | Meaning |
|---|---|
| `length` | routed length, µm |
| `ohms_per_um` | resistance per µm |
| `ff_per_um` | capacitance per µm |

Its resistance is `ohms_per_um × length × wscale × rscale` and its capacitance `ff_per_um × length × wscale × cscale`, so a run at `wscale = 2` doubles every long net as it doubles the 0.15 fF of every local net, which the inner node of the route also carries. With two sections, a section's RC is at most 0.04 ps on the nets that carry 8 GHz clocks or 16 Gb/s data, and about 3 ps on the 125 µm word nets, which change once in a 500 ps word.

The nets appear in `cells/levels/tx_lane.sp` (`serial`, `predriver`, `driver_pad`), `cells/levels/rx_lane.sp` (`pad_slicers`, the clock nets and the words) and `cells/levels/lane.sp` (`pad_switch`, and the neighbours' and the own transmitter's `serial`, `predriver` and `driver_pad`). `benches/loopback.py` and `model/blocks.py` take them from `model/floorplan.py`, and `tests/test_floorplan.py` checks that the levels carry the same figures.

## Figures with the long nets

The runs below were made with `signoff sim` in `build/signoff/floor.lane.CORNER` and `build/signoff/floor.loopback.CORNER` on the schematic, at wscale = 1 unless marked. The lane compares 176 bits (168 at ss with doubled wire) and the loopback 133, so neither proves a low error rate. The earlier figures are those of the clean-clone CI run before the nets.

| Figure | tt | ss | ff | ss, wscale = 2 |
|---|---|---|---|---|
| lane eye at the receive pad | 463.8 mV, 0.867 UI (493.9 mV, 0.885 UI) | 299.3 mV, 0.712 UI (326.9 mV, 0.746 UI) | 646.7 mV, 0.938 UI (684.5 mV, 0.946 UI) | 264.7 mV, 0.646 UI (322.8 mV, 0.722 UI) |
| lane bit errors | 0 of 176 | 1 of 176 | 0 of 176 | 48 of 168 |
| sampling edge from the eye centre | 5.20 ps (4.38 ps) | 3.27 ps (4.31 ps) | 2.64 ps (1.67 ps) | 2.07 ps |
| energy per bit | 0.1905 pJ (0.184 pJ) | 0.1625 pJ (0.156 pJ) | 0.233 pJ (0.226 pJ) | 0.1658 pJ |
| loopback eye at the slicer input, 0 errors in 133 bits at every corner | 438.6 mV, 0.912 UI (476.9 mV, 0.933 UI) | 265.8 mV, 0.783 UI (308.9 mV, 0.828 UI) | 586.5 mV, 0.969 UI (614.9 mV, 0.977 UI) | 222.0 mV, 0.728 UI (307.8 mV, 0.827 UI) |
| timing margin at 1e-12 (model estimate) | 0.431 UI (0.442 UI) | 0.275 UI (0.333 UI) | 0.631 UI (0.629 UI) | 0.212 UI (0.328 UI) |

The eyes lose 5 % to 9 % at wscale = 1, because the nets add about 11 fF at the transmit pad and 10 fF at the receive pad to the 170 fF of each pad, and the loopback path, an RC path with no line, loses most. At doubled wire the pad loads double with them, and the loopback bench's eye at ss keeps 22 mV above its 200 mV limit. That bench feeds `predrv` from a kit inverter rather than from `ser8`, so its eye leaves out the serialiser's duty-cycle distortion, which every wafer-sort run has. With `ser8` in the path the eye at ss with doubled wire falls under 200 mV, so the 22 mV are a margin of the bench, not of a sort run. The model's timing margin falls with its statistical eye (0.392 UI at ss against 0.456 UI), under the 0.25 UI of its stretch row at ss with doubled wire. With kit inverters driving `demux8`'s clocks from the divider's unloaded outputs, and the quadrature phase taken from a latch open while ck is low (`doc/notes/rxdiv-quadrature-latch.md`), the lane counts no error at ss (0 of 171 bits) nor at ss with doubled wire (0 of 164 bits), both in the clean-clone CI run at 99ead45.

## What is left out

The lane bench reads its eye on the receive pad (`rx_v`), one 35 µm trunk before the slicer inputs. The trunk's 23 Ω into its own 6 fF and the slicer gates is a time constant near 0.1 ps, so the pad stands for the slicer input there, which was not simulated apart. The link model's pulse responses are read at the same pad node, so that the model and the lane compare the same waveform. The loopback bench reads its eye at the slicer input. The wires from the logic to `ser8`, the tap from the transmit clock wire to `ser8` (about 20 µm) and the net from the clock bump to `clkrx` carry no route yet. The link model's deskew table comes from the deskew bench's deck, where `ckgen` drives a lumped 3.5 fF on each output.
