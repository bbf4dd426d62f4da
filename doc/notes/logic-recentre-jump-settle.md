# Settle after the recentre's jump

With each lane's recentre in its slice, the training run at ff failed its recentre on lanes 14 and 16, which ended 6.5 ps from the middle of their eyes. Both lanes' windows cut their runs on both sides. The extension followed the lower end down to code 35, where the lane failed and sampled a bit off, and then jumped to the upper end (code 72) and stepped to 73. The first judge after the jump saw errors, although the error rate at code 73 was 1e-30, so the upper extension stopped at once and the lane was centred on a run cut short.

The locked checker runs its expected sequence on by itself and finds its place again only at the next marker, 16 words apart. The serial passes of the old sequencer had put at least 26 core cycles between the jump and the checker's clear. Without them only 13 were left, and the judged words could still be out of step.

The first step after each jump now settles for a marker period more (`JUMP_SETTLE` in `train_seq`), and the training runs at tt, ss and ff and every case of the bench pass.
