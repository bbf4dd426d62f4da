* Bump and pad
.subckt pad pad vdd vss
Cesd pad vss {150f*cscale}
Cmetal pad vss {20f*cscale}
.ends pad
