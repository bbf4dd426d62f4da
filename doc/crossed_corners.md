# Crossed corners

The three signoff corners put slow transistors with a hot die and slow passives, and fast transistors with a cold die and fast passives. The specification's ranges also allow the crossings in the table below, and each block's shortest testbench is run once at each of them before the corners count as closed. The runs are not part of CI.

| Crossing | Process | VDD | Temperature | rscale | cscale | signoff arguments |
|---|---|---|---|---|---|---|
| ss_cold | ss | 0.665 V | 0 °C | 1.15 | 1.15 | `--corner ss --at temp=0` |
| ff_hot_low | ff | 0.665 V | 105 °C | 0.85 | 0.85 | `--corner ff --at vdd=0.665 --at temp=105` |
| ss_rc_low | ss | 0.665 V | 105 °C | 0.85 | 0.85 | `--corner ss --at rscale=0.85 --at cscale=0.85` |
| ff_rc_high | ff | 0.735 V | 0 °C | 1.15 | 1.15 | `--corner ff --at rscale=1.15 --at cscale=1.15` |

The wire loads stay at wscale = 1 in every crossing. signoff sets no rscale or cscale on the driver_impedance deck, which never names them, so `make crossed` leaves out its two passive crossings, and they are run from a copy of the deck as described under Results.

## Running them

```
make crossed
```

runs every bench at every crossing through `signoff sim -j 1`, one run at a time, writes each run's log to `build/crossed/BENCH.CROSSING.log`, and prints the rows at the end. Set `CROSSED_BENCHES` to run fewer benches and `CROSSED_OUT` to write elsewhere. The slicer bench runs two ngspice processes at once. signoff also runs the wscale = 2 variant of every bench that has wire2 rows (loopback and deskew), which no crossing needs, so you can stop those runs. A pass of every bench takes about two hours.

## Results

The runs below were made once on 2026-12-20 with `make crossed CROSSED_OUT=/work/runs/slicer/crossed` (bench by bench) and the present cells, on the schematic. The deskew line is the tap-multiplexed line. signoff also starts the wscale = 2 variant of benches that have wire2 rows, and those runs were stopped by hand, because no wire2 row applies at a crossing. For driver_impedance in the two passive crossings, the deck that signoff wrote for the ss_cold and ff_hot_low runs (`run.sp` with its `cells.spice`) was copied, its header lines set to the crossing (temperature, supply, rscale and cscale), and run with `ngspice -b` in its own folder.

| Bench | Crossing | Figures | Rows |
|---|---|---|---|
| driver_impedance | ss_cold | pull-up 57.8 Ω, pull-down 57.5 Ω, resistor share 84.6 % | met |
| driver_impedance | ff_hot_low | pull-up 42.9 Ω, pull-down 43.1 Ω, resistor share 84.1 % | met |
| driver_impedance | ss_rc_low (deck run directly) | pull-up 47.3 Ω, pull-down 46.3 Ω, resistor share 76.4 % | driver_resistor_share missed (at least 80 %) |
| driver_impedance | ff_rc_high (deck run directly) | pull-up 54.1 Ω, pull-down 54.5 Ω, resistor share 90.3 % | met |
| clkrx_settle | ss_cold | settle 1.625 ns, duty error 1.44 ps | met |
| clkrx_settle | ff_hot_low | settle 1.0 ns, duty error 1.26 ps | met |
| clkrx_settle | ss_rc_low | settle 0.875 ns, duty error 1.94 ps | met |
| clkrx_settle | ff_rc_high | settle 1.75 ns, duty error 0.50 ps | met |
| divider_order | ss_cold | no figure: ngspice stops at the first time point ("timestep too small" at ck8_in, vdd branch NaN) | not measured |
| divider_order | ff_hot_low | 0 errors in 200 bits | met |
| divider_order | ss_rc_low | 0 errors in 192 bits | met |
| divider_order | ff_rc_high | 0 errors in 200 bits | met |
| loopback | ss_cold | eye 333.4 mV, 0.848 UI, 0 errors in 133 bits, code 0; bonded eye closed (−9.5 mV) | met |
| loopback | ff_hot_low | eye 537.3 mV, 0.972 UI, 0 errors in 133 bits, code 32; bonded eye 261.1 mV, 0.750 UI | met |
| loopback | ss_rc_low | eye 499.5 mV, 0.955 UI, 0 errors in 133 bits, code 0; bonded eye 203.1 mV, 0.646 UI | met |
| loopback | ff_rc_high | eye 414.0 mV, 0.882 UI, 0 errors in 133 bits, code 96; bonded eye 38.1 mV, 0.196 UI | met |
| slicer | ss_cold | worst offset 23.0 mV, 30 seeds, sigma 9.85 mV, noise 1.32 mV rms | met |
| slicer | ff_hot_low | worst offset 23.3 mV, 30 seeds, sigma 10.22 mV, noise 1.86 mV rms | met |
| slicer | ss_rc_low | worst offset 23.3 mV, 30 seeds, sigma 10.13 mV, noise 1.79 mV rms | met |
| slicer | ff_rc_high | worst offset 23.2 mV, 30 seeds, sigma 9.97 mV, noise 1.46 mV rms | met |
| deskew | ss_cold | steps 1.44 to 2.52 ps, range 213.3 ps, code 0 at 61.2 ps, swing 102 % | met (code 0 at 61.2 ps, over the 60 ps that holds at tt only) |
| deskew | ff_hot_low | steps 0.99 to 2.46 ps, range 159.8 ps, code 0 at 46.8 ps, swing 102 % | met |
| deskew | ss_rc_low | steps 1.28 to 4.006 ps, range 215.9 ps, code 0 at 64.3 ps, swing 101 % | deskew_step missed (at most 4 ps) |
| deskew | ff_rc_high | steps 0.50 to 1.39 ps, range 146.5 ps, code 0 at 40.7 ps, swing 102 % | met |
CROSSED_MORE

## Misses

The driver's resistor share falls to 76.4 % at ss when the resistors sit at −15 %, because the series resistor then carries less of the output impedance while the slow transistors carry more. The row `driver_resistor_share` holds 80 % at the three signoff corners only, so this case stands in `signoff/pending` with its figure.

The deskew line's largest step reaches 4.006 ps at ss when the resistors and capacitors sit at −15 %, just over the 4 ps of `deskew_step`, on the tap-multiplexed line committed for this run. It stands in `signoff/pending` with its figure. At ss_cold and ss_rc_low the code-0 delay (61.2 and 64.3 ps) exceeds 60 ps, but that design target holds at tt only, and signoff judged it here only because `--corner` replaces a row's corners.

The divider_order testbench starts its transient from an operating point, without a supply ramp or `uic`, and at ss and 0 °C that operating point fails before any bit is simulated. The blocks were not judged there. This case also stands in `signoff/pending`.

