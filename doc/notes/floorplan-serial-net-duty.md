# Serial net and the pad's duty cycle

In the first cut of the floorplan `ser8` sat on the transmit clock wire, 15 µm from `predrv`, so the serialiser's output mux drove 61 Ω and 2.9 fF of M4 into the predriver's 26-fin input. At ss the link model's statistical eye at 1e-12 fell from 276 mV and 0.456 UI to 246.5 mV and 0.336 UI, and its timing margin from 0.333 UI to 0.232 UI, under the 0.25 UI of the stretch row. At ss with doubled wire the model stopped, because the clock at the slicer pins had a high time of 34 ps against a low time of 91 ps, and its marker no longer stood out.

A deck of the transmitter alone into 50 Ω, on the ss corner's header, showed the cause. The serial net slows the rising edge at the predriver input more than the falling one, and the pad's high time fell from 59.3 ps to 55.4 ps of 125 ps at ss, and to 48.3 ps with doubled wire (the kit inverter that stands in for the mux stopped short of the rail there, at 0.57 V of 0.665 V).

`predrv` now sits against `ser8`, with 3 µm of serial net, and drives a 5 µm M7 net to `sst_drv`. The same deck gives a pad high time of 57.2 ps at ss with doubled wire, against 59.2 ps with neither net.
