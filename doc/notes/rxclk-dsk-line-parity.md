# dsk_line: groups on stages of one parity stalled the clock at ss

The first segmented line placed groups 1, 3 and 5, the fine units and the spare on the even stages, and groups 2, 4, 6 and 7 on the odd stages. At tt the first 20 codes stepped evenly, but the full sweep at ss failed. The rising and falling delays drifted apart whenever the units that were on sat mostly on one parity (code 31 gave 312.2 ps rising and 326.5 ps falling, code 91 gave 460.4 ps and 493.2 ps). From code 93 on, the clock no longer passed the line. The carry steps at ss were 7.4 ps (code 31 to 32) and 8.9 ps (63 to 64).

A unit on an even stage slows the falling edge of in more than the rising edge, and a unit on an odd stage does the opposite. In the previous line, with unit k on stage k mod 32, the two cancelled in pairs. With a whole group on one parity, the skew grows with every group that is on until it swallows a 62.5 ps half period.

Every group now takes stages from both parities, on stages 1, 2, 5, 6 and so on or on stages 3, 4, 7, 8 and so on. The fine units alternate between odd and even stages, so the units that are on never differ by more than one between the two parities.
