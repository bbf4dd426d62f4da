* cells of the profile deck
.subckt inverter a y vdd
Nn y a 0 0 nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=3
.ends
.subckt buffer a y vdd load=1f
xfirst a b vdd inverter
xsecond b y vdd inverter
cload y 0 {load}
.ends
