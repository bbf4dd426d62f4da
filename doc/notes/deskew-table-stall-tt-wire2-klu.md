# Deskew table deck stops at tt with doubled wire under KLU

`make lane` on a fresh clone at 39f1e8e gave every row at tt (0 errors in 171 bits, eye 463.78 mV and 0.8666 UI, code 26), but the run at tt with wscale = 2 ended with an error in its model part, so the command failed. The model's 32-code deskew table deck (`benches/deskew.py`, `delay_table`) stopped at 12.376 ns with "Timestep too small; time = 1.2376e-08, timestep = 1.25e-24: trouble with node "vdd#branch"", at the change from code 95 to code 96, where tap 11 gives way to tap 12 (read from the deck's code sources). CI never met it, because CI runs the wires-doubled rows at ss only.

## Cause

The deck had selected KLU since the CI-time work (note "Deskew bench: a tighter delay bound and KLU"), which also moved every code change in time with its tighter delay bound. The same deck, copied from that run folder and run outside signoff on one ngspice thread, stopped at the same instant as it was, and ran to its end with the one line `.options klu` taken out. The deck stopped in the same way, on the same supply branch at a change of coarse tap, before its code sources were given 50 Ω (note "Deskew table deck stops at tt with doubled wire", code 79 to 80): the step control at such a change is marginal, and the other solver's rounding tipped it.

## Fix

The deskew deck keeps ngspice's default solver. The delay bound, the 50 Ω code sources, the 5 ps spacing of the code bits and every tolerance and step stay as they were. The deskew bench's runs go back to the CPU time of the default solver, about a tenth more.

## Runs

The deck copied from the failing run folder: with KLU it stops at 12.376 ns, without it it runs to its end, each on one ngspice thread outside signoff.

`make lane` on a fresh clone at 971f8e5 then ended in success in 28.0 minutes, with every row met. At tt it compared 171 bits with no error, eye 463.78 mV and 0.8666 UI, code 26, the sampling edge 4.55 ps from the eye centre and 0.1981 pJ/bit. At tt with wscale = 2 it compared 164 bits with no error, eye 433.3 mV and 0.8362 UI, code 59, 3.94 ps and 0.2077 pJ/bit, the figures that the same command gave before the deck took KLU.

The clean-clone CI run at 71bc0e2 gave all 137 figures of the run at 39f1e8e alike (`benches/compare_values.py`), the deskew rows among them. Its 24 deskew decks took the same time points as there but for 4 more in the table deck at ss with doubled wire, and about 7 % more CPU time, against the change of the other 130 decks between the two runs (`doc/ci_time.md`).
