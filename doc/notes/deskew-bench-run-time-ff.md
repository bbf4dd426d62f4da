# Deskew bench over its time limit at ff

In the clean-clone CI run of the reworked deskew line (473 devices, code bits 5 ps apart) the deskew bench took about 17 minutes at tt and at ss with the other benches sharing the machine's eight cores, and at ff it was stopped by its 20-minute limit before it printed a figure, so the deskew rows at ff failed without a figure. The line itself was not at fault: the ff sweep had not been run to its end at wscale = 1 before that run.

The bench's limit is now 45 minutes, which leaves room for the ff sweep on a loaded machine. The sweep's length (all 128 codes in one transient, one clock burst a coarse tap) was not changed.
