# One signoff sim call runs two benches at once

`signoff sim signoff/lane.toml model --corner tt` ran bench `model` twice side by side, once as asked and once with wire loads doubled (folders `tt` and `tt_wscale_2`), because the rows of the bench have an `at = { wscale = 2 }` combination. The doubled run is made at every corner, although `signoff run` reaches it at ss alone. With `jobs = 1` each bench starts one ngspice run at a time, so one call held two ngspice processes and two calls held four.

To run one corner alone, give the corner's own wire scale:

    signoff sim signoff/lane.toml loopback --corner tt --at wscale=1

The bench then runs once, in folder `tt_wscale_1.0`. Note that the call still prints the `_wire2` rows, judged against the corner's own run.
