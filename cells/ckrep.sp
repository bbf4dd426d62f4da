* Clock repeater
.subckt ckrep in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=80 $ drives 225 um of wire and four lanes with edges well inside a half period at ss
Np out in vdd vdd pmos_lvt l=20n nfin=96 $ PMOS a bit wider for equal edges
.ends ckrep
