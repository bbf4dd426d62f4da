# Lane bits compared before the lane settled

With the floorplan's routes the lane at ss counted 1 error in 176 bits, in the third bit of the first word compared (sent bit 22). The eye of the same run was measured from bit 25, the first bit that reaches the slicer after the bench's settling time of 3.5 ns, and bit 22 reached it at 3.34 ns, 0.34 ns after `rx_rstb` was released and while the reset synchroniser and the dividers were starting. A run with doubled wire on the line before the floorplan showed the same kind of error in the first word. The bench compared words from two word periods after the release, so it judged bits that the eye left out, and the logic never uses the first words after a release, since it searches for its marker first.

The lane bench now counts errors from the eye's first bit on, and prints how many bits it left out before that and how many errors they held. The row still needs at least 127 bits compared. With the buffered divider outputs (`doc/notes/rxdiv-quadrature-flop-load.md`) the five bits left out at ss hold no error, so the error at ss came from the divider, and the lane counts 0 errors in 171 bits there.
