# Recentre at a range end

Two faults showed when lane 4 was drifted step by step. A recentre that ended on a changed code went straight into the locked check, which saw the words still in flight from the last scanned code and failed. The check now skips eight words first. When the eye had moved below code 0, the longest passing run started at code 0, and its middle (code 6, 8.6 ps from the eye centre) was kept because it lay just outside the hop margin. A run that reaches code 0 or 127 is cut by the range, so its middle says nothing about the eye, and the lane now hops one UI in that case too.
