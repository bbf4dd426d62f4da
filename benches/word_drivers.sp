* Word net drivers against the word route

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Drive a 2 GHz clock with 15 ps edges into every case
Vsrc src 0 pulse(0 {vdd} 200p 15p 15p 235p 500p)

* Present word clock and word drivers on the 125 um M4 route
Xpre_invx2 vss vdd src pre_invx2 INVx3_ASAP7_75t_R
Xdrive_invx2 vss vdd pre_invx2 near_invx2 INVx2_ASAP7_75t_R
Xroute_invx2 near_invx2 far_invx2 vdd vss route length=125 ohms_per_um=4.062 ff_per_um=0.1942
Xload_invx2 vss vdd far_invx2 logic_invx2 INVx1_ASAP7_75t_R

Xpre_bufx2 vss vdd src pre_bufx2 INVx3_ASAP7_75t_R
Xdrive_bufx2 vss vdd pre_bufx2 near_bufx2 BUFx2_ASAP7_75t_R
Xroute_bufx2 near_bufx2 far_bufx2 vdd vss route length=125 ohms_per_um=4.062 ff_per_um=0.1942
Xload_bufx2 vss vdd far_bufx2 logic_bufx2 INVx1_ASAP7_75t_R

* Stronger kit drivers on the same route
Xpre_invx4 vss vdd src pre_invx4 INVx3_ASAP7_75t_R
Xdrive_invx4 vss vdd pre_invx4 near_invx4 INVx4_ASAP7_75t_R
Xroute_invx4 near_invx4 far_invx4 vdd vss route length=125 ohms_per_um=4.062 ff_per_um=0.1942
Xload_invx4 vss vdd far_invx4 logic_invx4 INVx1_ASAP7_75t_R

Xpre_bufx4 vss vdd src pre_bufx4 INVx3_ASAP7_75t_R
Xdrive_bufx4 vss vdd pre_bufx4 near_bufx4 BUFx4_ASAP7_75t_R
Xroute_bufx4 near_bufx4 far_bufx4 vdd vss route length=125 ohms_per_um=4.062 ff_per_um=0.1942
Xload_bufx4 vss vdd far_bufx4 logic_bufx4 INVx1_ASAP7_75t_R

Xpre_bufx6 vss vdd src pre_bufx6 INVx3_ASAP7_75t_R
Xdrive_bufx6 vss vdd pre_bufx6 near_bufx6 BUFx6f_ASAP7_75t_R
Xroute_bufx6 near_bufx6 far_bufx6 vdd vss route length=125 ohms_per_um=4.062 ff_per_um=0.1942
Xload_bufx6 vss vdd far_bufx6 logic_bufx6 INVx1_ASAP7_75t_R

* Present drivers on the route's capacitance alone
* The route keeps its capacitance with a thousandth of an ohm a um, so the difference from the
* routed cases is the wire's resistance.
Xpre_invx2c vss vdd src pre_invx2c INVx3_ASAP7_75t_R
Xdrive_invx2c vss vdd pre_invx2c near_invx2c INVx2_ASAP7_75t_R
Xroute_invx2c near_invx2c far_invx2c vdd vss route length=125 ohms_per_um=0.001 ff_per_um=0.1942
Xload_invx2c vss vdd far_invx2c logic_invx2c INVx1_ASAP7_75t_R

Xpre_bufx2c vss vdd src pre_bufx2c INVx3_ASAP7_75t_R
Xdrive_bufx2c vss vdd pre_bufx2c near_bufx2c BUFx2_ASAP7_75t_R
Xroute_bufx2c near_bufx2c far_bufx2c vdd vss route length=125 ohms_per_um=0.001 ff_per_um=0.1942
Xload_bufx2c vss vdd far_bufx2c logic_bufx2c INVx1_ASAP7_75t_R

* Route alone from a stiff source
Eideal near_ideal 0 src 0 1
Xroute_ideal near_ideal far_ideal vdd vss route length=125 ohms_per_um=4.062 ff_per_um=0.1942
Xload_ideal vss vdd far_ideal logic_ideal INVx1_ASAP7_75t_R

.tran 0.5p 2.2n

* Measure the third rising and falling edge at the logic's edge
.meas tran invx2_rise trig v(far_invx2) val='0.1*vdd' rise=3 targ v(far_invx2) val='0.9*vdd' rise=3
.meas tran invx2_fall trig v(far_invx2) val='0.9*vdd' fall=3 targ v(far_invx2) val='0.1*vdd' fall=3
.meas tran invx2_top max v(far_invx2) from=1.2n to=2.2n
.meas tran invx2_bottom min v(far_invx2) from=1.2n to=2.2n
.meas tran invx2_delay trig v(pre_invx2) val='0.5*vdd' cross=5 targ v(far_invx2) val='0.5*vdd' cross=5

.meas tran bufx2_rise trig v(far_bufx2) val='0.1*vdd' rise=3 targ v(far_bufx2) val='0.9*vdd' rise=3
.meas tran bufx2_fall trig v(far_bufx2) val='0.9*vdd' fall=3 targ v(far_bufx2) val='0.1*vdd' fall=3
.meas tran bufx2_top max v(far_bufx2) from=1.2n to=2.2n
.meas tran bufx2_bottom min v(far_bufx2) from=1.2n to=2.2n
.meas tran bufx2_delay trig v(pre_bufx2) val='0.5*vdd' cross=5 targ v(far_bufx2) val='0.5*vdd' cross=5

.meas tran invx4_rise trig v(far_invx4) val='0.1*vdd' rise=3 targ v(far_invx4) val='0.9*vdd' rise=3
.meas tran invx4_fall trig v(far_invx4) val='0.9*vdd' fall=3 targ v(far_invx4) val='0.1*vdd' fall=3
.meas tran invx4_top max v(far_invx4) from=1.2n to=2.2n
.meas tran invx4_bottom min v(far_invx4) from=1.2n to=2.2n
.meas tran invx4_delay trig v(pre_invx4) val='0.5*vdd' cross=5 targ v(far_invx4) val='0.5*vdd' cross=5

.meas tran bufx4_rise trig v(far_bufx4) val='0.1*vdd' rise=3 targ v(far_bufx4) val='0.9*vdd' rise=3
.meas tran bufx4_fall trig v(far_bufx4) val='0.9*vdd' fall=3 targ v(far_bufx4) val='0.1*vdd' fall=3
.meas tran bufx4_top max v(far_bufx4) from=1.2n to=2.2n
.meas tran bufx4_bottom min v(far_bufx4) from=1.2n to=2.2n
.meas tran bufx4_delay trig v(pre_bufx4) val='0.5*vdd' cross=5 targ v(far_bufx4) val='0.5*vdd' cross=5

.meas tran bufx6_rise trig v(far_bufx6) val='0.1*vdd' rise=3 targ v(far_bufx6) val='0.9*vdd' rise=3
.meas tran bufx6_fall trig v(far_bufx6) val='0.9*vdd' fall=3 targ v(far_bufx6) val='0.1*vdd' fall=3
.meas tran bufx6_top max v(far_bufx6) from=1.2n to=2.2n
.meas tran bufx6_bottom min v(far_bufx6) from=1.2n to=2.2n
.meas tran bufx6_delay trig v(pre_bufx6) val='0.5*vdd' cross=5 targ v(far_bufx6) val='0.5*vdd' cross=5

.meas tran invx2c_rise trig v(far_invx2c) val='0.1*vdd' rise=3 targ v(far_invx2c) val='0.9*vdd' rise=3
.meas tran invx2c_fall trig v(far_invx2c) val='0.9*vdd' fall=3 targ v(far_invx2c) val='0.1*vdd' fall=3
.meas tran bufx2c_rise trig v(far_bufx2c) val='0.1*vdd' rise=3 targ v(far_bufx2c) val='0.9*vdd' rise=3
.meas tran bufx2c_fall trig v(far_bufx2c) val='0.9*vdd' fall=3 targ v(far_bufx2c) val='0.1*vdd' fall=3

.meas tran ideal_rise trig v(far_ideal) val='0.1*vdd' rise=3 targ v(far_ideal) val='0.9*vdd' rise=3
.meas tran ideal_fall trig v(far_ideal) val='0.9*vdd' fall=3 targ v(far_ideal) val='0.1*vdd' fall=3

* Report in ps and V
.meas tran invx2_edge_ps param='max(invx2_rise,invx2_fall)*1e12'
.meas tran invx2_swing_v param='invx2_top-invx2_bottom'
.meas tran invx2_delay_ps param='invx2_delay*1e12'
.meas tran bufx2_edge_ps param='max(bufx2_rise,bufx2_fall)*1e12'
.meas tran bufx2_swing_v param='bufx2_top-bufx2_bottom'
.meas tran bufx2_delay_ps param='bufx2_delay*1e12'
.meas tran invx4_edge_ps param='max(invx4_rise,invx4_fall)*1e12'
.meas tran invx4_swing_v param='invx4_top-invx4_bottom'
.meas tran invx4_delay_ps param='invx4_delay*1e12'
.meas tran bufx4_edge_ps param='max(bufx4_rise,bufx4_fall)*1e12'
.meas tran bufx4_swing_v param='bufx4_top-bufx4_bottom'
.meas tran bufx4_delay_ps param='bufx4_delay*1e12'
.meas tran bufx6_edge_ps param='max(bufx6_rise,bufx6_fall)*1e12'
.meas tran bufx6_swing_v param='bufx6_top-bufx6_bottom'
.meas tran bufx6_delay_ps param='bufx6_delay*1e12'
.meas tran invx2_unrouted_edge_ps param='max(invx2c_rise,invx2c_fall)*1e12'
.meas tran bufx2_unrouted_edge_ps param='max(bufx2c_rise,bufx2c_fall)*1e12'
.meas tran route_alone_edge_ps param='max(ideal_rise,ideal_fall)*1e12'

* Print the analysis profile after the measures, and quit so that batch mode does not run
* the transient a second time, which left every measure failed
.control
run
rusage everything
quit
.endc
.end
