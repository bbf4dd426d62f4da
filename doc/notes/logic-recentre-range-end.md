# Recentre at a range end

Two faults showed when lane 4 was drifted step by step. A recentre that ended on a changed code went straight into the locked check, which saw the words still in flight from the last scanned code and failed. The check now skips eight words first. When the eye had moved below code 0, the longest passing run started at code 0, and its middle (code 6, 8.6 ps from the eye centre) was kept because it lay just outside the hop margin. A run that reaches code 0 or 127 is cut by the range, so its middle says nothing about the eye, and the lane now hops one UI in that case too.

With the synthetic ff file (1 ps a code) the eye is about 46 codes wide, wider than the 25-code window, so the whole window passed and the recentre left lane 4 up to 8.8 ps off its eye centre. A run that the window cuts is now followed code by code to its edge. With the ss file, a wake across 14 ps of drift (nearly the whole eye at ss) lost lane 4's marker, and the wake marked the lane failed, which neither die's repair map allowed. A wake now ends in a fail status when a marker is missing, and the bench drifts a lane across a wake by 70 % of its margin at its own code, taken from the lane file.
