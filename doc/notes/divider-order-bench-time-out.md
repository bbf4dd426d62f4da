# Divider order bench: time-out in a loaded CI run

In the clean-clone CI run at fc5ded0 bench `divider_order` took 14.1 minutes at tt and 14.3 at ss (11.5 CPU minutes each), and at ff it was stopped by the bench's 15-minute time-out, so rows `divider_order` and `divider_order_bits` had no figure at ff and the spec check ended in ERROR. The same deck takes about 6 minutes on an idle machine. In that run the deskew sweep's four parts at each corner, the four lane runs and the other benches kept about 16 processes on the 8 cores, and the two divider copies' transient slowed with them.

The bench itself was not at fault, since its deck and its step were unchanged from the run at f8987c7 that finished at every corner. Its time-out is now 30 minutes, which leaves room for a doubled run time. The lasting fix is less load at the start of CI, where the deskew parts compete with the four lane runs.
