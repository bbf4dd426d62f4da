# Lane file

The link model writes one lane file a corner, and the logic bench and the training code read it. It tells the harness, for every data lane, how often a bit is received in error at each deskew code, in mission mode and in loopback, and how the sampling point drifts with temperature and supply after training.

The file is plain text, one record a line, fields separated by spaces. Lines that start with `#` are comments. The first comment line names the generator and the run that wrote the file. Every number is in the unit that its key names.

| Record | Fields | Meaning |
|---|---|---|
| `corner` | name | corner of the block simulations (tt, ss, ff) |
| `ui_ps` | value | unit interval, 62.5 |
| `codes` | count | deskew codes, 128 |
| `lanes` | count | data lanes, 17 (0 to 15 and the spare 16) |
| `lane` | index, then `skew_ps S tap_ps T drift_ps_per_degc A drift_ps_per_mv B` | trace-length skew drawn from the model's seed, spine tap delay, and the drift of the sampling instant against the data per °C and per mV of `vdd_ck` (a positive drift samples later) |
| `phase` | index, then 128 values | sampling instant at each code, in ps, against the centre of the lane's earliest data eye, so that 0 samples at that centre and 62.5 at the next one |
| `mission` | index, then 128 values | log10 of the bit error probability at each code, through the channel, floored at -30 |
| `loopback` | index, then 128 values | log10 of the bit error probability at each code, through the loopback path at wafer sort, floored at -30 |

A reader must fail on a missing record, a lane without all four of `lane`, `phase`, `mission` and `loopback`, a row with the wrong count of values, or a value that does not parse. To apply a drift of d ps to lane n at code c, look up the error rate at `phase[c] + d` by linear interpolation of `mission` (or `loopback`) over `phase`, which rises monotonically with the code.

The clock lane 17 has no codes and no record here.

## Files in the repository

The logic bench reads `tests/cases/lanes_tt.txt`, `lanes_ss.txt` and `lanes_ff.txt`, which the link model wrote at each corner (`make lanefiles`, which runs bench `model` at tt, ss and ff and copies each run's lane file). Their first line names the run that wrote them. Where one is missing, the bench falls back to the synthetic file of that corner that `tests/cases/gen_lanes.py` writes.
