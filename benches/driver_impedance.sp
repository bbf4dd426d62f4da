* Driver impedance at mid-rail

* Supplies and default code 4 (zcode2 high)
Vsup vdd 0 {vdd}
Vz0 zcode0 0 0
Vz1 zcode1 0 0
Vz2 zcode2 0 {vdd}

* Drive the input high then low through a real edge
Vsrc src 0 pwl(0 0 100p 0 115p {vdd} 600p {vdd} 615p 0)
Rsrc src in 50
Xpre in drvin vdd 0 predrv
Xdrv drvin pad zcode0 zcode1 zcode2 vdd 0 sst_drv

* Hold the pad at mid-rail
Vpad pad 0 {vdd/2}

.tran 1p 1100p

.control
run

* Sample the settled pull-up and pull-down
meas tran i_up avg i(vpad) from=450p to=550p
meas tran i_down avg i(vpad) from=950p to=1050p
meas tran v_main avg v(xdrv.drm) from=450p to=550p
meas tran v_supply avg v(vdd) from=450p to=550p

let r_pullup_ohm = (v_supply/2)/i_up
let r_pulldown_ohm = (v_supply/2)/(-i_down)
let resistor_share_pct = 100*(v_main - v_supply/2)/(v_supply/2)
echo "r_pullup_ohm = $&r_pullup_ohm"
echo "r_pulldown_ohm = $&r_pulldown_ohm"
echo "resistor_share_pct = $&resistor_share_pct"

* Print the analysis profile, which ngspice leaves out of the log of a deck with a control section
rusage everything
.endc
.end
