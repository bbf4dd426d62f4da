* Forwarded clock receiver settling from a stopped clock

* Supplies and enable
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}

* Hold the pad at 0 V for 1 ns, then start the 8 GHz clock around vdd/2
* The edges are 35 ps long so that the pad crosses mid-rail at about the slope of the received sine.
Vclk src mid pulse(0 0.5 1n 35p 35p 27.5p 125p)
Vlevel mid 0 pulse(0 {vdd/2-0.25} 1n 35p 35p 100n 200n)
Rsrc src pad {50*rscale}
Cpad pad 0 {150f*cscale}

* Receive and distribute
Xrx pad en out vdd vss clkrx
Xspine out far vdd vss clkspine
Nfarn farb far vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ deskew line input of the far lane
Nfarp farb far vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)} $ deskew line input of the far lane
Cfar farb 0 {1f*cscale}

.tran 0.5p 5.05n

* Measure the duty error of each output period after the start
* Mean values over whole periods are used because they always exist, whereas an edge search
* can fail on a period that has not started toggling yet.
.meas tran mean0 avg v(out) from=1000p to=1125p
.meas tran deviation0 param='abs(mean0/vdd-0.5)*125'
.meas tran mean1 avg v(out) from=1125p to=1250p
.meas tran deviation1 param='abs(mean1/vdd-0.5)*125'
.meas tran mean2 avg v(out) from=1250p to=1375p
.meas tran deviation2 param='abs(mean2/vdd-0.5)*125'
.meas tran mean3 avg v(out) from=1375p to=1500p
.meas tran deviation3 param='abs(mean3/vdd-0.5)*125'
.meas tran mean4 avg v(out) from=1500p to=1625p
.meas tran deviation4 param='abs(mean4/vdd-0.5)*125'
.meas tran mean5 avg v(out) from=1625p to=1750p
.meas tran deviation5 param='abs(mean5/vdd-0.5)*125'
.meas tran mean6 avg v(out) from=1750p to=1875p
.meas tran deviation6 param='abs(mean6/vdd-0.5)*125'
.meas tran mean7 avg v(out) from=1875p to=2000p
.meas tran deviation7 param='abs(mean7/vdd-0.5)*125'
.meas tran mean8 avg v(out) from=2000p to=2125p
.meas tran deviation8 param='abs(mean8/vdd-0.5)*125'
.meas tran mean9 avg v(out) from=2125p to=2250p
.meas tran deviation9 param='abs(mean9/vdd-0.5)*125'
.meas tran mean10 avg v(out) from=2250p to=2375p
.meas tran deviation10 param='abs(mean10/vdd-0.5)*125'
.meas tran mean11 avg v(out) from=2375p to=2500p
.meas tran deviation11 param='abs(mean11/vdd-0.5)*125'
.meas tran mean12 avg v(out) from=2500p to=2625p
.meas tran deviation12 param='abs(mean12/vdd-0.5)*125'
.meas tran mean13 avg v(out) from=2625p to=2750p
.meas tran deviation13 param='abs(mean13/vdd-0.5)*125'
.meas tran mean14 avg v(out) from=2750p to=2875p
.meas tran deviation14 param='abs(mean14/vdd-0.5)*125'
.meas tran mean15 avg v(out) from=2875p to=3000p
.meas tran deviation15 param='abs(mean15/vdd-0.5)*125'
.meas tran mean16 avg v(out) from=3000p to=3125p
.meas tran deviation16 param='abs(mean16/vdd-0.5)*125'
.meas tran mean17 avg v(out) from=3125p to=3250p
.meas tran deviation17 param='abs(mean17/vdd-0.5)*125'
.meas tran mean18 avg v(out) from=3250p to=3375p
.meas tran deviation18 param='abs(mean18/vdd-0.5)*125'
.meas tran mean19 avg v(out) from=3375p to=3500p
.meas tran deviation19 param='abs(mean19/vdd-0.5)*125'
.meas tran mean20 avg v(out) from=3500p to=3625p
.meas tran deviation20 param='abs(mean20/vdd-0.5)*125'
.meas tran mean21 avg v(out) from=3625p to=3750p
.meas tran deviation21 param='abs(mean21/vdd-0.5)*125'
.meas tran mean22 avg v(out) from=3750p to=3875p
.meas tran deviation22 param='abs(mean22/vdd-0.5)*125'
.meas tran mean23 avg v(out) from=3875p to=4000p
.meas tran deviation23 param='abs(mean23/vdd-0.5)*125'
.meas tran mean24 avg v(out) from=4000p to=4125p
.meas tran deviation24 param='abs(mean24/vdd-0.5)*125'
.meas tran mean25 avg v(out) from=4125p to=4250p
.meas tran deviation25 param='abs(mean25/vdd-0.5)*125'
.meas tran mean26 avg v(out) from=4250p to=4375p
.meas tran deviation26 param='abs(mean26/vdd-0.5)*125'
.meas tran mean27 avg v(out) from=4375p to=4500p
.meas tran deviation27 param='abs(mean27/vdd-0.5)*125'
.meas tran mean28 avg v(out) from=4500p to=4625p
.meas tran deviation28 param='abs(mean28/vdd-0.5)*125'
.meas tran mean29 avg v(out) from=4625p to=4750p
.meas tran deviation29 param='abs(mean29/vdd-0.5)*125'
.meas tran mean30 avg v(out) from=4750p to=4875p
.meas tran deviation30 param='abs(mean30/vdd-0.5)*125'
.meas tran mean31 avg v(out) from=4875p to=5000p
.meas tran deviation31 param='abs(mean31/vdd-0.5)*125'

* Count the periods that stay settled to the end
.meas tran held31 param='deviation31 <= 2 ? 1 : 0'
.meas tran held30 param='deviation30 <= 2 ? held31 : 0'
.meas tran held29 param='deviation29 <= 2 ? held30 : 0'
.meas tran held28 param='deviation28 <= 2 ? held29 : 0'
.meas tran held27 param='deviation27 <= 2 ? held28 : 0'
.meas tran held26 param='deviation26 <= 2 ? held27 : 0'
.meas tran held25 param='deviation25 <= 2 ? held26 : 0'
.meas tran held24 param='deviation24 <= 2 ? held25 : 0'
.meas tran held23 param='deviation23 <= 2 ? held24 : 0'
.meas tran held22 param='deviation22 <= 2 ? held23 : 0'
.meas tran held21 param='deviation21 <= 2 ? held22 : 0'
.meas tran held20 param='deviation20 <= 2 ? held21 : 0'
.meas tran held19 param='deviation19 <= 2 ? held20 : 0'
.meas tran held18 param='deviation18 <= 2 ? held19 : 0'
.meas tran held17 param='deviation17 <= 2 ? held18 : 0'
.meas tran held16 param='deviation16 <= 2 ? held17 : 0'
.meas tran held15 param='deviation15 <= 2 ? held16 : 0'
.meas tran held14 param='deviation14 <= 2 ? held15 : 0'
.meas tran held13 param='deviation13 <= 2 ? held14 : 0'
.meas tran held12 param='deviation12 <= 2 ? held13 : 0'
.meas tran held11 param='deviation11 <= 2 ? held12 : 0'
.meas tran held10 param='deviation10 <= 2 ? held11 : 0'
.meas tran held9 param='deviation9 <= 2 ? held10 : 0'
.meas tran held8 param='deviation8 <= 2 ? held9 : 0'
.meas tran held7 param='deviation7 <= 2 ? held8 : 0'
.meas tran held6 param='deviation6 <= 2 ? held7 : 0'
.meas tran held5 param='deviation5 <= 2 ? held6 : 0'
.meas tran held4 param='deviation4 <= 2 ? held5 : 0'
.meas tran held3 param='deviation3 <= 2 ? held4 : 0'
.meas tran held2 param='deviation2 <= 2 ? held3 : 0'
.meas tran held1 param='deviation1 <= 2 ? held2 : 0'
.meas tran held0 param='deviation0 <= 2 ? held1 : 0'
.meas tran count31 param='held31'
.meas tran count30 param='count31+held30'
.meas tran count29 param='count30+held29'
.meas tran count28 param='count29+held28'
.meas tran count27 param='count28+held27'
.meas tran count26 param='count27+held26'
.meas tran count25 param='count26+held25'
.meas tran count24 param='count25+held24'
.meas tran count23 param='count24+held23'
.meas tran count22 param='count23+held22'
.meas tran count21 param='count22+held21'
.meas tran count20 param='count21+held20'
.meas tran count19 param='count20+held19'
.meas tran count18 param='count19+held18'
.meas tran count17 param='count18+held17'
.meas tran count16 param='count17+held16'
.meas tran count15 param='count16+held15'
.meas tran count14 param='count15+held14'
.meas tran count13 param='count14+held13'
.meas tran count12 param='count13+held12'
.meas tran count11 param='count12+held11'
.meas tran count10 param='count11+held10'
.meas tran count9 param='count10+held9'
.meas tran count8 param='count9+held8'
.meas tran count7 param='count8+held7'
.meas tran count6 param='count7+held6'
.meas tran count5 param='count6+held5'
.meas tran count4 param='count5+held4'
.meas tran count3 param='count4+held3'
.meas tran count2 param='count3+held2'
.meas tran count1 param='count2+held1'
.meas tran count0 param='count1+held0'

* Report
.meas tran settle_ns param='(32-count0)*0.125'
.meas tran late_mean avg v(out) from=4000p to=4500p
.meas tran duty_error_ps param='abs(late_mean/vdd-0.5)*125'

* Print the analysis profile after the measures, and quit so that batch mode does not run
* the transient a second time, which left every measure failed
.control
run
rusage everything
quit
.endc
.end
