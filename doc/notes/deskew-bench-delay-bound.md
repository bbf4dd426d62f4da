# Deskew bench: a tighter delay bound and KLU

The gap after each clock burst and the hold of the burst's first code were sized from a delay bound of 150 ps plus 22 ps a coarse tap, which is 480 ps at tap 15. The line itself takes 76 ps at code 0 and 311 ps at code 127 at ss with doubled wire (clean-clone CI run at d206e9d, schematic), so about a quarter of every burst was spent on an idle line. The bound is now 100 ps plus 16 ps a tap, 11 to 16 ps above each tap's last fine code at ss with doubled wire. Under the crossed-pick fault at ss, tap 1's burst carries tap 2's delay (about 107 ps) against a bound of 116 ps. An edge later than the bound still fails the run, as before. The four decks of a sweep now simulate 42.8 ns in place of 45.8 ns.

The first code of each burst is now read from edges one period earlier in the burst. At tt and ff no code's delay moved by more than 3 fs. At ss the delay of code 8 fell by 0.022 ps, so `step_max_ps` went from 2.004 to 2.022 ps (the step from code 7 to 8), and at ss with doubled wire code 8 fell by 0.055 ps while `step_max_ps` went from 3.456 to 3.453 ps. Every other code moved by less than 0.01 ps. These are the signoff runs of the deskew bench at tt and ss in the working tree, against the clean-clone CI run at d206e9d.

The deck also selects KLU, which factored this matrix about a tenth faster than the default solver over the first 2 ns of a deck at tt, with the same time points and iterations.

The deck has since gone back to the default solver, because with KLU its table deck stopped at tt with doubled wire (note "Deskew table deck stops at tt with doubled wire under KLU").
