# Channel loss too close to its limit

The first cut of the ladder (skin branches of 2, 3 and 4.5 Ω/mm, dielectric branch of 2000 Ω·mm with 16 fF/mm) gave 2.01 dB at 8 GHz at tt. That leaves no margin against the 2.0 dB minimum, because the middle skin branch was too small for a line that is partly RC-like below 3 GHz. The middle branch was raised to 4 Ω/mm and the dielectric branch to 1300 Ω·mm with 24 fF/mm, which gives 2.17 dB at tt and 2.37 dB at ss.

An earlier estimate in Python took the skin inductance out of the self inductance to keep the low-frequency total at 400 pH/mm. That drops the line to about 46 Ω at 16 GHz, so the skin inductance is added on top of the 400 pH/mm instead.
