* Loopback wire
.subckt lb_wire a b vdd vss
Rsegment1 a wire1 {8*rscale}
Rsegment2 wire1 wire2 {8*rscale}
Rsegment3 wire2 wire3 {8*rscale}
Rsegment4 wire3 wire4 {8*rscale}
Rsegment5 wire4 b {8*rscale}
Cshunt_a a vss {2f*cscale}
Cshunt1 wire1 vss {4f*cscale}
Cshunt2 wire2 vss {4f*cscale}
Cshunt3 wire3 vss {4f*cscale}
Cshunt4 wire4 vss {4f*cscale}
Cshunt_b b vss {2f*cscale}
Cw_wire1 wire1 vss {0.15f*wscale*cscale}
Cw_wire2 wire2 vss {0.15f*wscale*cscale}
Cw_wire3 wire3 vss {0.15f*wscale*cscale}
Cw_wire4 wire4 vss {0.15f*wscale*cscale}
.ends lb_wire
