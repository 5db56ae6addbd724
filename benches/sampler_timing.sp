Sampler timing: resolve time, aperture, clock load, power, kickback
.param vcm=0.85 vd=5m rs=500 va=0 ra=1e12 tdat=4.45n

Vdd vdd 0 {vdd}
Vss vss 0 0
Vddc vddc 0 {vdd}

* clock: ideal edge through two kit inverters, like a converter output stage
Vck ck0 0 PULSE(0 {vdd} 0.3n 50p 50p 1.95n 4n)
Xc1p ck1 ck0 vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xc1n ck1 ck0 vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xc2p ck2 ck1 vddc vddc sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xc2n ck2 ck1 vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cck ck2 0 8f
Vick ck2 clk 0

* data: +-vd/2 a side, sign flips mid precharge (resolve runs)
* or a +-va/2 step at tdat (aperture runs); rs with 70 fF a side is the CTLE output
Vdp sp 0 PULSE({vcm-vd/2} {vcm+vd/2} 2.3n 50p 50p 3.95n 8n)
Vdn sn 0 PULSE({vcm+vd/2} {vcm-vd/2} 2.3n 50p 50p 3.95n 8n)
Vap ap 0 PWL(0 {vcm-va/2} {tdat-10p} {vcm-va/2} {tdat+10p} {vcm+va/2})
Van an 0 PWL(0 {vcm+va/2} {tdat-10p} {vcm+va/2} {tdat+10p} {vcm-va/2})
Rp sp inp {rs}
Rn sn inn {rs}
Cp inp 0 70f
Cn inn 0 70f
Rap ap inp {ra}
Ran an inn {ra}

Xdut inp inn clk q qb vdd vss sampler
* tri-state gate, retimer flop and mask gate
Cq q 0 12f
Cqb qb 0 12f

.control
set num_threads=1
* resolve, power, clock charge, kickback
tran 2p 18.5n
let v0 = v(vdd)[0]
let h = v0/2
let hi = 0.9*v0
let lo = 0.1*v0
meas tran tck2 when v(clk)=$&h rise=2
meas tran tck3 when v(clk)=$&h rise=3
meas tran tck4 when v(clk)=$&h rise=4
meas tran tck5 when v(clk)=$&h rise=5
meas tran tq2 when v(q)=$&hi rise=1 td=4n
meas tran tqb2 when v(qb)=$&lo fall=1 td=4n
meas tran tq3 when v(q)=$&lo fall=1 td=8n
meas tran tqb3 when v(qb)=$&hi rise=1 td=8n
meas tran tq4 when v(q)=$&hi rise=1 td=12n
meas tran tqb4 when v(qb)=$&lo fall=1 td=12n
meas tran tq5 when v(q)=$&lo fall=1 td=16n
meas tran tqb5 when v(qb)=$&hi rise=1 td=16n
let tr2 = max(tq2-tck2, tqb2-tck2)
let tr3 = max(tq3-tck3, tqb3-tck3)
let tr4 = max(tq4-tck4, tqb4-tck4)
let tr5 = max(tq5-tck5, tqb5-tck5)
let t_res_ps = 1e12*max(max(tr2, tr3), max(tr4, tr5))
meas tran iavg avg i(vdd) from=2.3n to=18.3n
let power_uw = -1e6*iavg*v0
meas tran ckr when v(clk)=$&h rise=3
meas tran ckf when v(clk)=$&h fall=3
let a1 = ckr - 0.3n
let a2 = ckr + 0.5n
let b1 = ckf - 0.3n
let b2 = ckf + 0.5n
meas tran qr integ i(vick) from=$&a1 to=$&a2
meas tran qf integ i(vick) from=$&b1 to=$&b2
let c_clk_ff = 1e15*qr/v0
let c_clk_fall_ff = -1e15*qf/v0
* kickback at edge 3 (input -vd), differential and common mode
let e1 = tck3
let e2 = tck3 + 1n
let vdiff = v(inp) - v(inn)
let vcom = (v(inp) + v(inn))/2
meas tran dmax max vdiff from=$&e1 to=$&e2
meas tran dmin min vdiff from=$&e1 to=$&e2
meas tran cmin min vcom from=$&e1 to=$&e2
let e3 = tck3 + 0.5n
meas tran dnext find vdiff at=$&e3
let kick_mv = 1e3*max(abs(dmax+5m), abs(dmin+5m))
let kick_next_mv = 1e3*abs(dnext+5m)
let kick_cm_mv = 1e3*(0.85 - cmin)
echo "t_res_ps = $&t_res_ps"
echo "power_uw = $&power_uw"
echo "c_clk_ff = $&c_clk_ff"
echo "c_clk_fall_ff = $&c_clk_fall_ff"
echo "kick_mv = $&kick_mv"
echo "kick_next_mv = $&kick_next_mv"
echo "kick_cm_mv = $&kick_cm_mv"
destroy all

* aperture: +-va/2 step at the pins, swept by bisection against the second clock edge
alterparam vd = 0
alterparam rs = 1e12
alterparam va = 50m
alterparam ra = 1
let ta = -200p
let tb = 200p
let k = 0
while k < 11
  let tm = (ta + tb)/2
  let ts = 4.45n + tm
  alterparam tdat = $&ts
  reset
  tran 1p 5.6n
  let h = v(vdd)[0]/2
  meas tran tck when v(clk)=$&h rise=2
  let qend = v(q)[length(v(q))-1]
  set qs = "$&qend"
  set hs = "$&h"
  set tcks = "$&tck"
  setplot const
  if $qs > $hs
    let ta = tm
  else
    let tb = tm
  end
  destroy all
  let k = k + 1
end
let t_ap_ps = 1e12*((ta + tb)/2 + 4.45n - $tcks)
echo "t_ap_ps = $&t_ap_ps"
.endc
.end
