# Quadrature flop of the receive divider under load

With the floorplan's routes the lane counted 48 errors in 168 bits at ss with doubled wire, with every even bit (q0, q2, q4, q6) at 0 (`doc/notes/floorplan-divider-clock-nets.md`). The flop that makes ck4q samples ck4 on ckb, half a ck period (62.5 ps) after the divider moves ck4. In the first cut ck4 was the divider's own output and also clocked nine `demux8` flip-flops and the ck2 divider, so its edge was slow, and the 6 µm routes from `ckgen` into `rxdiv` added the last few picoseconds. The flop then stopped and ck4q stayed high.

The flop and the ck2 divider now take the divider's unloaded outputs, and kit inverters (INVx3_ASAP7_75t_R) drive the six clocks of `demux8`. Each clock is the inverse of its complement's internal node, so every pair still passes one like stage, and `demux8` sees all its clocks one inverter later, which leaves its data windows as they were. The run that checks it is the lane at ss with wscale = 1 and 2 (`signoff sim signoff/lane.toml lane --corner ss`) and the divider_order bench at ss.
