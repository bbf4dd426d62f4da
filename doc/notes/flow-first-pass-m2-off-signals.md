# Signals kept off M2 left the router without a path

The slice's placed clock tree was routed globally with signal wires on M3 to M5 only, so that M2 would carry only the pins' access, and given the detailed router's first pass on 4 threads. The router found no path for 30 nets (DRT-0255, for example `net596` and `clknet_leaf_1_clk_core`), in boxes across the whole slice, and stopped. The signals stay on M2 to M5, and M2 is derated instead (`doc/notes/flow-first-pass-m2-line-ends.md`).
