# Spare lane in the recentre of the sliced logic

The first run of the sliced logic failed every recentre of case `S4_V2_drift`, which then ran past the case's 20 µs. With each slice checking the lane it carries, the sequencer masks the errors of the repaired lane, and it compared the lane number with the repair map directly. With no repair the map holds 16, the spare's own number, so the spare's errors were masked, its recentre run never ended, and it was followed code by code to the end of the range.

The mask now applies only while a repair is in use, and the case passes.
