# Slice's hold buffers packed under its core ports

The slice's detailed router left 220 violations after its second pass (commit 74b96de, `flow/run.sh slice`, 4 threads). Half of them sat in one corner: 107 in the top 7 µm of the slice and 109 between x = 30 and 40 µm. The placed slice had 77 to 90 % of that corner's area in cells, against about 55 % elsewhere and an empty lower left corner.

Cause: the pin placer had put the 126 core ports into the right part of the top edge, 98 of them within 20 µm, because it places each port near its cells. The hold repair after the clock tree then inserted 1,042 BUFx2 on the core inputs (153 endpoints, −191 ps before repair), and 635 of them were legalised in the corner under those ports.

Fix: the slice's pins are placed at least 6 M5 tracks apart (`PLACE_PINS_ARGS` in `flow/slice.mk`), so the core ports spread from x = 10 µm to the right edge, and the cells are placed at a density of 0.50 instead of 0.60. The hold repair then inserted 1,026 buffers, the fullest 5 by 4 µm area held 73 % of cells, and the second pass left 163 violations, spread over the whole slice. The first pass changed little (1,311 violations before, 1,248 after, 1.57 and 1.47 minutes), because its violations are spread over every cell row (`doc/notes/flow-first-pass-m2-line-ends.md`).
