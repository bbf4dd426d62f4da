# Top grid blocked by the slice's abstract

The first top run stopped in its power grid with PDN-0006 ("VDD on M5 is blocked by obstructions on M6 for lanes[0].slice"). The slice had been routed up to M7, the platform's default, and its abstract view blocks every layer that the slice uses over its whole outline, so the top's M6 stripes could not reach the slice's M5 ring and stripes. The slice now routes on M2 to M5 (`MAX_ROUTING_LAYER = M5` in `flow/slice.mk`), which leaves M6 and M7 over the slices to the top's grid and to the wires between the slices and the core.
