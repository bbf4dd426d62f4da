# Cell padding did not clear the slice's first routing pass

To see whether the first pass's M2 violations came from neighbouring cells' pins, the slice's placed clock tree (pins spread, density 0.50) was legalised again with one site of padding on each side of every cell, routed globally with the kit's settings, and given the detailed router's first pass alone, on 4 threads. The pass left 1,284 violations in 1.70 minutes, against 1,248 in 1.47 minutes without padding, with 22,650 µm of wire against 20,127 µm. The violations were of the same kinds on the same layers. So they are not set by the cells' spacing, and the flow keeps no padding.
