# dsk_line: series switch networks made a large step at each row

The first deskew line used three switches a unit and no gate: a full-row switch, and for the row being filled a row switch in series with a column switch. At ff the step from code 15 to 16 was 6.7 ps against 0.5 ps for the steps inside the row.

In the row being filled, every unit that is still off has its row switch on, which hangs the node between the two series switches (wire and junction capacitance) on its floating plate. That raises the off-state load of the unit. The count of such units falls by one each code inside a row and jumps back to 15 when a new row starts, so the steps inside a row are too small and the first step of each row is too large.

Each unit now has exactly one switch, driven by its own gate from the row and column decode (an AOI21 in rows 1 to 6, a NAND2 in row 0 and a NOR2 in row 7). Every off unit has the same plate load. In the 16-stage line of that time, the steps at tt were 1.5 and 1.6 ps for codes 0 to 2 and 1.2 and 1.6 ps around the row boundary at code 16. The cost is a larger cell (988 devices in the present 32-stage line), which makes a full deskew sweep slow.
