# Deskew line

`dsk_line` delays the lane's copy of the forwarded clock by a 7-bit code before `ckgen` makes the sampling clocks. The four upper bits pick one of 16 taps on a chain of coarse stages, and tap 0 is the input stage itself, so code 0 passes no coarse stage. The three lower bits switch in up to seven equal loads on two fine nodes behind the tap multiplexer. The loads span a little less than one coarse step, so the delay rises in 127 small steps with no reversal at the carries.

```
        input            coarse stages (two inverters each)
in ---->o---+--[stage 1]--+--[stage 2]--+-- ... --[stage 15]--+--o spare
          tap0          tap1          tap2                  tap15
            |             |             |                     |
        tap drivers (tristate inverters), taps 4g..4g+3 share lane g,
        picked by code4 code3 in every group
            |
     lane0 lane1 lane2 lane3 --> group drivers, picked by code6 code5 --> merged
                                                                            |
                   merged --o-- fine1 --o-- fine2 --o-- out
                                  |           |
                            units 1 3 5 7  units 2 4 6   (thermometer of code2..code0)
```

Every tap and every inner node of a stage carries the same gate load (two tap-driver inputs, idle ones where no tap is taken), so both inverters of a stage see the same load and the stage delays rising and falling edges alike. The tap drivers present the same load to a tap whether it is picked or not, so the coarse steps do not depend on the code. The line does not invert.

A fine unit is a 0.18 fF capacitor switched to vss at its bottom plate, together with an NMOS and a PMOS whose gates sit on the fine node and whose sources and drains sit on the unit's off and on lines. From ff to ss the delay that the capacitor adds grows 2.6 times, because it also scales with cscale, and the delay that the gate loads add only 1.2 times. Together they grow 1.8 times, close to the 1.65 times of the coarse stages. The span of the seven units is 88 % of the mean coarse step at tt and 92 % at ss, from the full sweeps, and 84 % at ff from codes around three carries.

The coarse stages are sized so that wire is a small share of their load. Each local net carries 0.15 fF × wscale × cscale of wire, which the fine span does not follow, so every share of wire in a stage's load widens the carry steps when the wire grows. The stage inverters have 4 fins and every node carries two tap-driver gates and 0.18 fF, which keeps the wire near a tenth of a node's load at wscale = 1, against a fifth in the first 2-fin stage (doc/notes/deskew-wire2-step.md).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| in | in | clock from the spine tap, 2/2 slvt fins |
| out | out | delayed clock to `ckgen`, 3/3 slvt fins drive it |
| code0 ... code6 | in | static code, code0 the least significant bit; change it only while the lane is not checked |
| vdd, vss | supply | the filtered rail of the receive clock path |

| Code bits | Selects |
|---|---|
| code6 code5 | group g of four taps |
| code4 code3 | tap j in every group, so the line takes tap 4g + j |
| code2 code1 code0 | number of fine units switched in (0 to 7) |

## Sizes

| Part | Devices | Reason |
|---|---|---|
| Input stage | inverter, 2/2 slvt, an idle tap driver and 0.18 fF on tap 0 | keeps the 2/2-fin load on the spine tap that the spine assumes for every lane, and loads tap 0 like a stage output |
| Coarse stage | two inverters, 4/4 slvt, 0.18 fF a node | about 8.2 ps a stage at ff, so 15 stages give over 125 ps there, with wire a tenth of the load |
| Idle tap drivers | tristate inverters, 2 fins slvt, never enabled, two on the stage's inner node and one on its output | give both nodes the two tap-driver gates of the output, keeping the high time |
| Tap and group drivers | tristate inverters, 2 fins slvt, enable next to the output | two levels take about 25 ps at tt, and an idle driver does not kick the shared node |
| Fine drivers | inverters, 2/2 slvt | set the fine step with the unit load |
| Fine unit | 0.17 fF, rvt switch of 2 fins, 2-fin lvt gate loads, 10 MΩ bleed | tracks the coarse stage across corners, the bleed keeps the floating plate at vss |
| Output | inverter, 3/3 slvt | gives `ckgen` the same edge at every code |
| Decoders | 1-fin rvt gates, 2-fin lvt drivers for the unit lines | static, but the unit lines carry the channel charge of the gate loads |

The cell holds 473 devices. Every local clock net carries 0.15 fF × wscale × cscale of wire.

## Results

All figures are from schematic simulation of the whole code sweep in the `deskew` bench, 128 codes a corner, with the line loaded by `ckgen` and 3.5 fF on each sampling clock. The delay of a code is the mean of its rising and falling delays from in to out at vdd/2.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Delay at code 0 | 50.7 ps | 67.9 ps | 39.6 ps | under 60 ps at tt (design target) |
| Delay at code 127 | 207.7 ps | 280.4 ps | 166.5 ps | |
| Largest step | 1.44 ps | 2.01 ps | 1.29 ps | at most 4 ps |
| Smallest step | 0.83 ps | 0.53 ps | 0.85 ps | at least 0 ps |
| Range, code 0 to code 127 | 157.0 ps | 212.5 ps | 126.9 ps | at least 75 ps, and over 125 ps at ff (design target) |
| Coarse step | 9.6 to 10.3 ps | 12.8 to 14.1 ps | 7.8 to 8.1 ps | |
| Fine steps | 1.09 to 1.44 ps | 1.50 to 2.01 ps | 0.85 to 1.15 ps | |
| Steps at the coarse carries | 0.83 to 1.42 ps | 0.53 to 1.80 ps | 1.05 to 1.29 ps | |
| Smallest output swing, share of vdd | 102.1 % | 101.3 % | 102.6 % | at least 95 % |
| Spread over codes of the falling minus the rising delay | 0.68 ps | 1.15 ps | 0.39 ps | |

The runs are `signoff sim signoff/lane.toml deskew --corner C --at wscale=1 --out build/signoff/w2.deskew.C` for C in tt and ss, and `signoff sim signoff/lane.toml deskew --corner ff --at wscale=1` for ff, run alone after the clean-clone CI run at 6615822 was stopped at ff by the bench's former 20-minute limit (doc/notes/deskew-bench-run-time-ff.md). The range at ff, 126.9 ps, is just over the 125 ps that one UI and the widest eye need. The swing reads above 100 % because the output overshoots the rails by a few millivolts.

With wire loads doubled at ss (`--corner ss --at wscale=2`, rows `deskew_step_wire2`, `deskew_range_wire2` and `deskew_code0_delay_wire2`) the coarse step grows by about 10 % while the fine span drops a little, so the carries step further but stay inside the limit:

| Figure | ss, wscale = 2 | Limit |
|---|---|---|
| Largest step | 3.47 ps (code 95 to 96) | at most 4 ps (stretch row) |
| Smallest step | 1.45 ps | |
| Range | 235.5 ps | at least 75 ps (stretch row) |
| Delay at code 0 | 76.0 ps | at most 89 ps (stretch row) |
| Coarse step, fine span | 14.7 to 15.3 ps, 11.8 to 12.1 ps | |
| Steps at the coarse carries | 2.59 to 3.47 ps | |
| Spread over codes of the falling minus the rising delay | 0.92 ps | |

The figures at ss with wscale = 2 come from `build/signoff/w2.deskew.ss2`. In its waveforms the output swings from rail to rail in every burst, follows every input edge, and shows no glitch at the code changes. The first-cut line, whose stages had 2 fins and wire for a fifth of their load, stepped 5.55 ps there (doc/notes/deskew-wire2-step.md).

## Testbench

`benches/deskew.py` drives `in` through a kit inverter (INVx2_ASAP7_75t_R) from a PWL clock of 8 GHz with 15 ps edges, and each code bit through its own kit inverter, fed through 50 Ω as the clock is, the bits 5 ps apart. The supply ramps from zero and the transient starts without an operating point.

The codes of one coarse tap share one clock burst. The line is empty when a burst starts, so the output edges of a burst pair with its input edges in order, however long the line is. Inside a burst only the fine loads change, each code held for two clock periods, and an output edge is read as the new code's only if it leaves at least 100 ps after the change. The first code of a burst is held for the bench's delay bound of its tap (150 ps plus 22 ps a tap) and two more periods. The multiplexer changes over in the gap between bursts, which is as long as the delay bound. The bench reads the last rising and the last falling edge of each code and the swing of the high and low phases that end at them.

Because every burst starts from an empty line, whole coarse taps need no common run. The bench runs the 16 bursts as four transients of four taps each, in their own folders (`taps00-03` to `taps12-15` in the run folder), up to four at a time, one ngspice thread each. A transient a tap would add the supply ramp and the 400 ps lead to every burst of about 3 ns. Each transient starts with the line at rest. Against the single transient, the split moved no code's delay by more than 0.011 ps at ff and 0.017 ps at tt, both next to code 32, where a transient starts. The smallest step at tt, at the carry from code 31 to 32, reads 0.812 ps in place of 0.828 ps.

The bench fails on a lost or late edge, on a burst whose edge count is wrong, on an analysis that did not finish, on a code with no edge in its hold, and on a transient that fails or returns other codes than it was given. It prints the table per code, writes it to `deskew_delays.csv` in its run folder, and prints step_max_ps, step_min_ps, range_ps, code0_delay_ps, swing_min_pct and fall_minus_rise_spread_ps, then its wall and CPU time. At tt, beside a run of the single transient on the same machine, the four transients one after another took 13.3 CPU minutes against 12.9. At ff the sweep took 6.8 minutes with two transients at a time (13.3 CPU minutes).

You can run it at one corner from the project root:

```
signoff sim signoff/lane.toml deskew --corner tt --at wscale=1 -D jobs=2
```

`jobs` in signoff/lane.toml sets how many transients run at once. It is 1 in CI, where signoff already starts one bench run a core.

To take the delay table into the link model, import the bench:

```
sys.path.insert(0, str(ROOT / "benches"))
import deskew
table = deskew.delay_table([0, 16, 32, 127])   # {code: delay in seconds}
```

`delay_table(codes, folder=None)` runs the listed codes at the corner of the environment (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD) and raises on a failed run or a lost edge.

## Limitations

The high-time change of the line itself stays near 1 ps over all codes at every corner run, but the sampling clocks' duty also depends on `ckgen` and the spine, which this bench does not judge. The crossed corners were run on the first-cut line only (doc/crossed_corners.md), and the line of this guide has not been run there. In runs of the codes around three carries at ss with resistors and capacitors at 0.85, outside signoff, a line close to this one (tap 0 still loaded like a stage output) stepped 2.44 to 2.83 ps at the carries, against 3.24 to 3.32 ps for the first-cut line at the same codes.
