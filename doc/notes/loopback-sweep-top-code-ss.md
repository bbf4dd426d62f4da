# Loopback sweep: no clock at code 127 at ss

The first loopback run at ss stopped with "the sampling clocks do not run at code 127". At ss the deskew line does not pass the 8 GHz clock at its top codes, as the lane's burst table already showed, so the last window of the sweep had no sampling edges and the bench raised. The sweep now marks such a code as having no clock, skips it when it picks the code, and prints it. A window counts only if its ck and ckb edges alternate one UI apart within a quarter UI, so a line that passes some edges and swallows others is skipped as well.
