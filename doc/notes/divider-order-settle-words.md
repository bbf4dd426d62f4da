# Divider order bench: one word shorter

Each copy skipped its first four words after the reset release. In the waves of the clean-clone CI run at d206e9d (schematic, tt, ss and ff), the first three words of both copies held bits from before the release (42 to 46 errors when the third was counted) and the fourth was already in order. The bench now skips three words and sends 16 words in place of 17, so the run ends 0.5 ns earlier and every copy compares the same words as before: 192 bits at tt and ss and 200 at ff, with no order error. A fourth word with old bits would show as order errors, so a change in the divider's start-up cannot pass unseen.

The deck also selects KLU. Over the first 2 ns at tt it took 67 s in place of 85 s with the same time points and iterations.
