# Driver resistor share at the slow corner

The first sizing used a unit segment of 75 PMOS fins, 55 NMOS fins and 500 ohm. It gave 49.9 ohm with an 83 % resistor share at tt, but the share fell to 79.1 % at ss (60.6 ohm), below the 80 % floor. The transistors lose more strength at ss than the resistor gains with rscale. The unit segment was widened to 86 PMOS and 63 NMOS fins with 510 ohm, which puts the share at 85.6 % at tt and 81.7 % at ss for the same 50 ohm at tt.
