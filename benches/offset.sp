Sampler input offset by bisection on the latched decision
.param vcm=0.85

Vdd vdd 0 {vdd}
Vss vss 0 0
Vddc vddc 0 {vdd}

* clock: ideal edge through two kit inverters, like a converter output stage
Vck ck0 0 PULSE(0 {vdd} 0.3n 50p 50p 1.95n 4n)
Xc1p ck1 ck0 vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xc1n ck1 ck0 vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xc2p clk ck1 vddc vddc sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xc2n clk ck1 vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* two window gates and a clkbuf on the same clock
Cck clk 0 8f

* differential input about vcm, through the CTLE output: 500 ohm and 70 fF a side
Vcm cm 0 {vcm}
Vip sp cm dc 0
Vin cm sn dc 0
Rp sp inp 500
Rn sn inn 500
Cp inp 0 70f
Cn inn 0 70f

Xdut inp inn clk q qb vdd vss sampler
* tri-state gate, retimer flop and mask gate
Cq q 0 12f
Cqb qb 0 12f

.control
set num_threads=1
let lo = -50m
let hi = 50m
let k = 0
while k < 10
  let mid = (lo + hi)/2
  let half = mid/2
  alter vip dc = $&half
  alter vin dc = $&half
  * 5 ps steps find the offset that 2 ps steps find (seed 22 at tt: -10.693 mV both) in 40 % of the time
  tran 2p 5.6n 0 5p
  let qend = v(q)[length(v(q))-1]
  let h = v(vdd)[0]/2
  set qs = "$&qend"
  set hs = "$&h"
  setplot const
  if $qs > $hs
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let offset_mv = 1e3*abs((lo + hi)/2)
let offset_signed_mv = 1e3*(lo + hi)/2
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&offset_signed_mv"
.endc
.end
