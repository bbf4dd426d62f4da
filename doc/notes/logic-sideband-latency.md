# Sideband wait and message latency

In the case that delivers the first pattern request three times, die 0 failed with a sideband status. Its acknowledgement queued behind the copies and arrived after the 2 µs acknowledgement time-out, and the retry had not been answered when the sequencer's own wait ran out at 2048 core cycles (4.1 µs). The sequencer gave up while the sideband was still within its fifteen retries.

The sequencer's wait for a message now allows eight wait time-outs and otherwise relies on the sideband's own verdict. The bench first re-sent each message only once it was whole, which doubled every hop. It now passes a message on as soon as its first six bits have set its faults. A message round trip fell from 1.7 µs to about 0.6 µs. The receiver drops a partial message after four quiet cycles, and the sender leaves eight between messages, so a cut message cannot merge with the next.
