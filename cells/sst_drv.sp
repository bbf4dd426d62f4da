* Source-series-terminated driver
.subckt sst_drv in pad zcode0 zcode1 zcode2 vdd vss

* Invert the segment enables
Nne0 en0b zcode0 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static enable
Npe0 en0b zcode0 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static enable
Nne1 en1b zcode1 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static enable
Npe1 en1b zcode1 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static enable
Nne2 en2b zcode2 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static enable
Npe2 en2b zcode2 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ static enable

* Main segment, weight 8, always on
Nnam pgm in xm vss nmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} m=8 $ NAND stack, widened until the pad duty cycle matched its input
Nnem xm vdd vss vss nmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} m=8 $ matches the gated segments' stack delay
Npam pgm in vdd vdd pmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perim(6)} pdej={sd_perim(6)} m=8 $ NAND pull-up
Nnom ngm in vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} m=8 $ NOR pull-down
Npom ngm in ym vdd pmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} m=8 $ NOR stack, a fan-out of 4 into the output NMOS
Npfm ym vss vdd vdd pmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} m=8 $ matches the gated segments' stack delay
Npdm drm pgm vdd vdd pmos_lvt l=20n nfin=86 asej={sd_area(86)} adej={sd_area(86)} psej={sd_perim(86)} pdej={sd_perim(86)} m=8 $ output PMOS, about 15 % of the segment impedance
Nndm drm ngm vss vss nmos_lvt l=20n nfin=63 asej={sd_area(63)} adej={sd_area(63)} psej={sd_perim(63)} pdej={sd_perim(63)} m=8 $ output NMOS, about 15 % of the segment impedance
Rsm drm pad {510/8*rscale}

* Segment of weight 1 on zcode0
Nna0 pg0 in x0 vss nmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} $ NAND stack
Nne0s x0 zcode0 vss vss nmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} $ enable in the NAND stack
Npa0 pg0 in vdd vdd pmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perim(6)} pdej={sd_perim(6)} $ NAND pull-up
Npe0s pg0 zcode0 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ holds the PMOS off when disabled
Nno0 ng0 in vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ NOR pull-down
Nne0r ng0 en0b vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ holds the NMOS off when disabled
Npo0 ng0 in y0 vdd pmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} $ NOR stack
Npe0r y0 en0b vdd vdd pmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} $ enable in the NOR stack
Npd0 dr0 pg0 vdd vdd pmos_lvt l=20n nfin=86 asej={sd_area(86)} adej={sd_area(86)} psej={sd_perim(86)} pdej={sd_perim(86)} $ output PMOS
Nnd0 dr0 ng0 vss vss nmos_lvt l=20n nfin=63 asej={sd_area(63)} adej={sd_area(63)} psej={sd_perim(63)} pdej={sd_perim(63)} $ output NMOS
Rs0 dr0 pad {510*rscale}

* Segment of weight 2 on zcode1
Nna1 pg1 in x1 vss nmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} m=2 $ NAND stack
Nne1s x1 zcode1 vss vss nmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} m=2 $ enable in the NAND stack
Npa1 pg1 in vdd vdd pmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perim(6)} pdej={sd_perim(6)} m=2 $ NAND pull-up
Npe1s pg1 zcode1 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ holds the PMOS off when disabled
Nno1 ng1 in vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} m=2 $ NOR pull-down
Nne1r ng1 en1b vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ holds the NMOS off when disabled
Npo1 ng1 in y1 vdd pmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} m=2 $ NOR stack
Npe1r y1 en1b vdd vdd pmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} m=2 $ enable in the NOR stack
Npd1 dr1 pg1 vdd vdd pmos_lvt l=20n nfin=86 asej={sd_area(86)} adej={sd_area(86)} psej={sd_perim(86)} pdej={sd_perim(86)} m=2 $ output PMOS
Nnd1 dr1 ng1 vss vss nmos_lvt l=20n nfin=63 asej={sd_area(63)} adej={sd_area(63)} psej={sd_perim(63)} pdej={sd_perim(63)} m=2 $ output NMOS
Rs1 dr1 pad {510/2*rscale}

* Segment of weight 4 on zcode2
Nna2 pg2 in x2 vss nmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} m=4 $ NAND stack
Nne2s x2 zcode2 vss vss nmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} m=4 $ enable in the NAND stack
Npa2 pg2 in vdd vdd pmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perim(6)} pdej={sd_perim(6)} m=4 $ NAND pull-up
Npe2s pg2 zcode2 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ holds the PMOS off when disabled
Nno2 ng2 in vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} m=4 $ NOR pull-down
Nne2r ng2 en2b vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perim(1)} pdej={sd_perim(1)} $ holds the NMOS off when disabled
Npo2 ng2 in y2 vdd pmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} m=4 $ NOR stack
Npe2r y2 en2b vdd vdd pmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perim(12)} pdej={sd_perim(12)} m=4 $ enable in the NOR stack
Npd2 dr2 pg2 vdd vdd pmos_lvt l=20n nfin=86 asej={sd_area(86)} adej={sd_area(86)} psej={sd_perim(86)} pdej={sd_perim(86)} m=4 $ output PMOS
Nnd2 dr2 ng2 vss vss nmos_lvt l=20n nfin=63 asej={sd_area(63)} adej={sd_area(63)} psej={sd_perim(63)} pdej={sd_perim(63)} m=4 $ output NMOS
Rs2 dr2 pad {510/4*rscale}

Cw_en0b en0b vss {0.15f*wscale*cscale}
Cw_en1b en1b vss {0.15f*wscale*cscale}
Cw_en2b en2b vss {0.15f*wscale*cscale}
Cw_xm xm vss {0.15f*wscale*cscale}
Cw_ym ym vss {0.15f*wscale*cscale}
Cw_pgm pgm vss {0.15f*wscale*cscale}
Cw_ngm ngm vss {0.15f*wscale*cscale}
Cw_drm drm vss {0.15f*wscale*cscale}
Cw_x0 x0 vss {0.15f*wscale*cscale}
Cw_y0 y0 vss {0.15f*wscale*cscale}
Cw_pg0 pg0 vss {0.15f*wscale*cscale}
Cw_ng0 ng0 vss {0.15f*wscale*cscale}
Cw_dr0 dr0 vss {0.15f*wscale*cscale}
Cw_x1 x1 vss {0.15f*wscale*cscale}
Cw_y1 y1 vss {0.15f*wscale*cscale}
Cw_pg1 pg1 vss {0.15f*wscale*cscale}
Cw_ng1 ng1 vss {0.15f*wscale*cscale}
Cw_dr1 dr1 vss {0.15f*wscale*cscale}
Cw_x2 x2 vss {0.15f*wscale*cscale}
Cw_y2 y2 vss {0.15f*wscale*cscale}
Cw_pg2 pg2 vss {0.15f*wscale*cscale}
Cw_ng2 ng2 vss {0.15f*wscale*cscale}
Cw_dr2 dr2 vss {0.15f*wscale*cscale}
.ends sst_drv
