# Locked check before the first marker

The first locked check compared words from the cycle after alignment. The checkers load their seeds only at a marker, so until the next marker (up to 16 words later) each checker ran from a stale state and flagged every lane. A training with a repair passed, because the commit wait let a marker go by first, but a training without one failed its first locked check on every lane and started again, which cost 5 µs (`closed_lane`, die 0, seen with `PHY_TB_TRACE=1`).

The locked check now waits for the settling words, then clears the checkers in the word before a marker and counts 34 words from that marker. Cold training with one repair fell from 12.3 µs to 7.5 µs.
