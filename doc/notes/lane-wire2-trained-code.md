# Lane with wires doubled trained one code lower

In the clean-clone CI run at 16dea65 the logic trained lane 0 at ss with wire loads doubled at code 43, where the run at d206e9d trained it at code 44. Row `lane_sample_offset_wire2` moved from 1.65 to 3.32 ps (limit 6.25 ps, stretch) and the model's `timing_margin_wire2` from 0.1906 to 0.1884 UI (limit 0.25 UI, stretch, open in `signoff/pending`). No circuit changed.

The cause is the deskew bench's tighter delay bound, which the model's deskew table shares. The first code of each burst is now read one clock period earlier, and at ss with wires doubled code 8 reads 0.055 ps less (`doc/notes/deskew-bench-delay-bound.md`). The lane file carries the table to the logic, whose pick between two codes one step (about 1.7 ps) apart then fell on code 43. Both codes lie inside the eye, and the sample offset stays within a tenth of a UI. Every other lane figure at this corner is unchanged (eye 264.71 against 264.73 mV).
