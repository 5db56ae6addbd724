Limiter gain, bandwidth, delay and output levels

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vsense vdd vddl 0
iib vdd ib 20u

* AC PATH, DRIVEN AS BY THE CTLE OUTPUT (330 OHM, CM 0.86 V, ITS OTHER LOADS 50 FF)
vap ap 0 dc 0.86 ac 0.5
van an 0 dc 0.86 ac -0.5
rap ap inp 330
ran an inn 330
cip inp 0 50f
cin inn 0 50f
xlim inp inn limp limn ib vddl 0 limiter
clp limp 0 20f
cln limn 0 20f

* STEP PATHS, 200 AND 600 MVPPD, 60 PS EDGES
vp1 p1 0 pulse(0.81 0.91 2n 60p 60p 4n 8n)
vn1 n1 0 pulse(0.91 0.81 2n 60p 60p 4n 8n)
rp1 p1 ip1 330
rn1 n1 in1 330
cip1 ip1 0 50f
cin1 in1 0 50f
xlim1 ip1 in1 lp1 ln1 ib1 vdd 0 limiter
iib1 vdd ib1 20u
clp1 lp1 0 20f
cln1 ln1 0 20f
vp2 p2 0 pulse(0.71 1.01 2n 60p 60p 4n 8n)
vn2 n2 0 pulse(1.01 0.71 2n 60p 60p 4n 8n)
rp2 p2 ip2 330
rn2 n2 in2 330
cip2 ip2 0 50f
cin2 in2 0 50f
xlim2 ip2 in2 lp2 ln2 ib2 vdd 0 limiter
iib2 vdd ib2 20u
clp2 lp2 0 20f
cln2 ln2 0 20f

.control
set num_threads=1
op
let pw = i(vsense)*v(vdd)*1e3
let cm = v(limp)
echo "lim_power_mw = $&pw"
echo "out_cm_v = $&cm"

ac dec 40 1e6 2e10
let g = db(v(limp,limn)/v(inp,inn))
meas ac g0 find g at=1e6
meas ac g15 find g at=1.5e9
let g3 = g0 - 3
meas ac f3 when g=g3 fall=1
meas ac f18 when g=18 fall=1
let f3g = f3/1e9
let f18g = f18/1e9
echo "dc_gain_db = $&g0"
echo "gain_db_1g5 = $&g15"
echo "f3db_ghz = $&f3g"
echo "f_18db_ghz = $&f18g"

tran 1p 10n
let vi1 = v(ip1,in1)
let vo1 = v(lp1,ln1)
let vi2 = v(ip2,in2)
let vo2 = v(lp2,ln2)
meas tran ti1r when vi1=0 rise=1
meas tran to1r when vo1=0 rise=1
meas tran ti1f when vi1=0 fall=1
meas tran to1f when vo1=0 fall=1
meas tran ti2r when vi2=0 rise=1
meas tran to2r when vo2=0 rise=1
meas tran ti2f when vi2=0 fall=1
meas tran to2f when vo2=0 fall=1
meas tran vhigh avg v(lp2) from=5n to=6n
meas tran vlow avg v(ln2) from=5n to=6n
meas tran vhigh1 avg v(lp1) from=5n to=6n
meas tran vlow1 avg v(ln1) from=5n to=6n
let tlr = (to1r - ti1r)*1e12
let tlf = (to1f - ti1f)*1e12
let tlim = (tlr + tlf)/2
let t6r = (to2r - ti2r)*1e12
let t6f = (to2f - ti2f)*1e12
let t600 = (t6r + t6f)/2
let vsw = vhigh - vlow
let vsw1 = vhigh1 - vlow1
echo "t_lim_ps = $&tlim"
echo "t_lim_rise_ps = $&tlr"
echo "t_lim_fall_ps = $&tlf"
echo "t_lim_600_ps = $&t600"
echo "out_high_v = $&vhigh"
echo "out_low_v = $&vlow"
echo "out_swing_v = $&vsw"
echo "out_swing_200_v = $&vsw1"
.endc
.end
