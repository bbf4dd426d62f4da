# Hold repair stopped on a half adder at the top

The first top run that reached its repair after the clock tree stopped in hold repair, after 80 iterations and 182 buffers, with ODB-1200 ("InsertBufferBeforeLoads: Load pin '_37404_/SN' is not connected to net"). `_37404_` was a HAxp5, one of the kit's half adders that the flow's synthesis maps adders onto. Its timing arcs differ between the slow and fast Liberty files (the timer warns that the SN arcs of the fast file are not found in the slow one), and the repair, which times both corners at once, inserted a buffer on a pin it took for a load. The top's synthesis now leaves adders to the gate mapper (`ADDER_MAP_FILE` empty in `flow/config.mk`), so the top holds no half or full adder. The slice keeps the kit's adders, because its hold repair ran through.
