* Clock repeater
.subckt ckrep in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=80 asej={sd_area(80)} adej={sd_area(80)} psej={sd_perim(80)} pdej={sd_perim(80)} $ drives 225 um of wire and four lanes with edges well inside a half period at ss
Np out in vdd vdd pmos_lvt l=20n nfin=96 asej={sd_area(96)} adej={sd_area(96)} psej={sd_perim(96)} pdej={sd_perim(96)} $ PMOS a bit wider for equal edges
.ends ckrep
