# dsk_line: a segmented decode, not adopted yet

The 32-stage deskew line holds 988 BSIM-CMG devices, mostly one decode gate a unit, and it is a third of the devices in the lane run. A segmented decode was tried to cut that to 338 devices: code6 to code4 enable seven groups of 16 units on one net each, code3 to code0 enable 15 single units, and every unit keeps exactly one switch.

The placement of the groups on the stages decides whether it works. With all groups on one stage parity, the rising and falling delays drifted apart at ss until the clock stalled from code 93, and the carries stepped 7.4 ps (31 to 32) and 8.9 ps (63 to 64). With groups 1, 3 and 5 on the stages of the fine units, the ss sweep gave 247 to 581 ps with steps from 1.41 ps to 5.03 ps (95 to 96), over the 4 ps limit, and the ff sweep gave a range of 125.8 ps with steps from 0.69 ps to 1.24 ps. A third placement, with the groups alternating between the two stage sets so that their loads never differ by more than one unit, gave carry steps of 1.8 ps to 2.8 ps at ss in single-code runs, but those runs used a deck written for 0.7 V, and no full sweep of it has been run.

The segmented line therefore stays out of `cells/dsk_line.sp` until full sweeps at tt, ss and ff pass. The rules it found stand for any rework: split every group evenly between odd and even stages, keep the loads of the two stage sets within one unit, and put the fine units on the stages of a group.
