# Pads and loopback path

In loopback the transmitter pad drives its own receiver pad through `lb_wire` and `lb_switch`. The wire sits on the transmitter side and the switch at the receiver pad. In mission mode the switch is off, and its off capacitance loads both pads.

| block | ports | contents |
|---|---|---|
| `pad` | pad vdd vss | ESD capacitor `{150f*cscale}` and bump and pad metal `{20f*cscale}`, both to vss |
| `lb_wire` | a b vdd vss | five RC pi sections, 8 Ω and 4 fF each (scaled by `rscale` and `cscale`), plus 0.15 fF wire load on each of its four inner nets |
| `lb_switch` | a b en enb vdd vss | transmission gate, `nmos_slvt` and `pmos_slvt`, each nfin=8 m=32 (256 fins) |

The switch is on when `en` is high and `enb` is low. You connect `lb_switch` a to `lb_wire` b and `lb_switch` b to the receiver pad.

## Measured figures

The figures come from small ngspice decks of each cell alone, with ideal DC and AC sources on its ports.

| figure | tt (0.700 V, 25 °C) | ss (0.665 V, 105 °C) | limit |
|---|---|---|---|
| switch on-resistance at mid-rail (±5 mV) | 21.2 Ω | 30.9 Ω | under 40 Ω at ss |
| switch on-resistance, worst from 0.1 V to VDD − 0.1 V (large signal against mid-rail) | 27.9 Ω | 39.8 Ω | |
| switch off capacitance, a side (b and the gates at AC ground, 1 GHz) | 5.8 fF | 5.4 fF | under 25 fF |
| switch off resistance, a at VDD and b at 0 | 831 kΩ | 90 kΩ | |
| `en` capacitance, switch on (1 GHz) | 14.6 fF | | |
| `enb` capacitance, switch on (1 GHz) | 15.0 fF | | |
| `en` capacitance, switch off (1 GHz) | 5.8 fF | | |
| wire DC resistance | 40 Ω | | |
| wire total capacitance | 20.6 fF | | |
| pad capacitance | 170 fF | | |

## Off-state coupling

The kit's models carry gate overlap capacitance only (about 0.011 fF a fin) and no junction capacitance at the default junction areas. The off capacitance is therefore small, and almost all of it goes to the gates rather than across the switch. The direct capacitance from a to b measures under 0.01 fF. In mission mode the transmitter couples into the receiver through `en` and `enb` instead, so you must drive both from a low-impedance static source close to the switch. A weak or floating enable turns the gate overlap of each device into a series path from one pad to the other.
