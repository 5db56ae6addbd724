reser transient: PRBS-7 through the windows, D2 copy, mask, clear
* model and cell lines come from outside; block supply vdd, stimulus supply vdds
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
.subckt benv a y vdd vss wp=1u wn=0.5u
Xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
Xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
.ends benv
* 16 clocks: ideal 50 ps edges through a converter-like output pair
* lane loads on the clocks: sampler or dummy converter load + clkbuf input
Vsc0 sc0 0 PULSE(0 {vdd} 200p 50p 50p 1950p 4n)
Xac0 sc0 ac0 vdds 0 benv wp=0.5u wn=0.25u
Xbc0 ac0 c0 vdds 0 benv
Vsco0 sco0 0 PULSE(0 {vdd} 450p 50p 50p 1950p 4n)
Xaco0 sco0 aco0 vdds 0 benv wp=0.5u wn=0.25u
Xbco0 aco0 co0 vdds 0 benv
Cls0 c0 0 13f
Clo0 co0 0 13f
Vsc1 sc1 0 PULSE(0 {vdd} 700p 50p 50p 1950p 4n)
Xac1 sc1 ac1 vdds 0 benv wp=0.5u wn=0.25u
Xbc1 ac1 c1 vdds 0 benv
Vsco1 sco1 0 PULSE(0 {vdd} 950p 50p 50p 1950p 4n)
Xaco1 sco1 aco1 vdds 0 benv wp=0.5u wn=0.25u
Xbco1 aco1 co1 vdds 0 benv
Cls1 c1 0 13f
Clo1 co1 0 13f
Vsc2 sc2 0 PULSE(0 {vdd} 1200p 50p 50p 1950p 4n)
Xac2 sc2 ac2 vdds 0 benv wp=0.5u wn=0.25u
Xbc2 ac2 c2 vdds 0 benv
Vsco2 sco2 0 PULSE(0 {vdd} 1450p 50p 50p 1950p 4n)
Xaco2 sco2 aco2 vdds 0 benv wp=0.5u wn=0.25u
Xbco2 aco2 co2 vdds 0 benv
Cls2 c2 0 13f
Clo2 co2 0 13f
Vsc3 sc3 0 PULSE(0 {vdd} 1700p 50p 50p 1950p 4n)
Xac3 sc3 ac3 vdds 0 benv wp=0.5u wn=0.25u
Xbc3 ac3 c3 vdds 0 benv
Vsco3 sco3 0 PULSE(0 {vdd} 1950p 50p 50p 1950p 4n)
Xaco3 sco3 aco3 vdds 0 benv wp=0.5u wn=0.25u
Xbco3 aco3 co3 vdds 0 benv
Cls3 c3 0 13f
Clo3 co3 0 13f
Vsc4 sc4 0 PULSE(0 {vdd} 2200p 50p 50p 1950p 4n)
Xac4 sc4 ac4 vdds 0 benv wp=0.5u wn=0.25u
Xbc4 ac4 c4 vdds 0 benv
Vsco4 sco4 0 PULSE(0 {vdd} 2450p 50p 50p 1950p 4n)
Xaco4 sco4 aco4 vdds 0 benv wp=0.5u wn=0.25u
Xbco4 aco4 co4 vdds 0 benv
Cls4 c4 0 13f
Clo4 co4 0 13f
Vsc5 sc5 0 PULSE(0 {vdd} 2700p 50p 50p 1950p 4n)
Xac5 sc5 ac5 vdds 0 benv wp=0.5u wn=0.25u
Xbc5 ac5 c5 vdds 0 benv
Vsco5 sco5 0 PULSE(0 {vdd} 2950p 50p 50p 1950p 4n)
Xaco5 sco5 aco5 vdds 0 benv wp=0.5u wn=0.25u
Xbco5 aco5 co5 vdds 0 benv
Cls5 c5 0 13f
Clo5 co5 0 13f
Vsc6 sc6 0 PULSE(0 {vdd} 3200p 50p 50p 1950p 4n)
Xac6 sc6 ac6 vdds 0 benv wp=0.5u wn=0.25u
Xbc6 ac6 c6 vdds 0 benv
Vsco6 sco6 0 PULSE(0 {vdd} 3450p 50p 50p 1950p 4n)
Xaco6 sco6 aco6 vdds 0 benv wp=0.5u wn=0.25u
Xbco6 aco6 co6 vdds 0 benv
Cls6 c6 0 13f
Clo6 co6 0 13f
Vsc7 sc7 0 PULSE(0 {vdd} 3700p 50p 50p 1950p 4n)
Xac7 sc7 ac7 vdds 0 benv wp=0.5u wn=0.25u
Xbc7 ac7 c7 vdds 0 benv
Vsco7 sco7 0 PULSE(0 {vdd} 3950p 50p 50p 1950p 4n)
Xaco7 sco7 aco7 vdds 0 benv wp=0.5u wn=0.25u
Xbco7 aco7 co7 vdds 0 benv
Cls7 c7 0 13f
Clo7 co7 0 13f
* q(i): sampler-like inverter, changes ~200 ps after C(i), holds 8 UI
Vq0 sq0 0 PWL(0p 1 12415p 1 12465p 0 16415p 0 16465p 1 20415p 1 20465p 0 24415p 0 24465p 1 36415p 1 36465p 0 52415p 0 52465p 1 60415p 1 60465p 0 64415p 0 64465p 1 76415p 1 76465p 0) $ complement
Xq0 sq0 q0 vdds 0 benv wp=0.6u wn=0.3u
Clq0 q0 0 5f
Vq1 sq1 0 PWL(0p 1 12915p 1 12965p 0 16915p 0 16965p 1 20915p 1 20965p 0 28915p 0 28965p 1 36915p 1 36965p 0 48915p 0 48965p 1 52915p 1 52965p 0 56915p 0 56965p 1 60915p 1 60965p 0 64915p 0 64965p 1 72915p 1 72965p 0) $ complement
Xq1 sq1 q1 vdds 0 benv wp=0.6u wn=0.3u
Clq1 q1 0 5f
Vq2 sq2 0 PWL(0p 1 9415p 1 9465p 0 29415p 0 29465p 1 33415p 1 33465p 0 37415p 0 37465p 1 53415p 1 53465p 0 65415p 0 65465p 1) $ complement
Xq2 sq2 q2 vdds 0 benv wp=0.6u wn=0.3u
Clq2 q2 0 5f
Vq3 sq3 0 PWL(0p 1 13915p 1 13965p 0 17915p 0 17965p 1 25915p 1 25965p 0 29915p 0 29965p 1 37915p 1 37965p 0 45915p 0 45965p 1 49915p 1 49965p 0 57915p 0 57965p 1 61915p 1 61965p 0 65915p 0 65965p 1 69915p 1 69965p 0) $ complement
Xq3 sq3 q3 vdds 0 benv wp=0.6u wn=0.3u
Clq3 q3 0 5f
Vq4 sq4 0 PWL(0p 1 6415p 1 6465p 0 14415p 0 14465p 1 18415p 1 18465p 0 34415p 0 34465p 1 38415p 1 38465p 0 46415p 0 46465p 1 58415p 1 58465p 0 66415p 0 66465p 1 70415p 1 70465p 0 74415p 0 74465p 1) $ complement
Xq4 sq4 q4 vdds 0 benv wp=0.6u wn=0.3u
Clq4 q4 0 5f
Vq5 sq5 0 PWL(0p 1 6915p 1 6965p 0 10915p 0 10965p 1 18915p 1 18965p 0 22915p 0 22965p 1 26915p 1 26965p 0 38915p 0 38965p 1 42915p 1 42965p 0 54915p 0 54965p 1 62915p 1 62965p 0 70915p 0 70965p 1) $ complement
Xq5 sq5 q5 vdds 0 benv wp=0.6u wn=0.3u
Clq5 q5 0 5f
Vq6 sq6 0 PWL(0p 1 3415p 1 3465p 0 7415p 0 7465p 1 15415p 1 15465p 0 19415p 0 19465p 1 23415p 1 23465p 0 27415p 0 27465p 1 31415p 1 31465p 0 35415p 0 35465p 1 39415p 1 39465p 0 67415p 0 67465p 1) $ complement
Xq6 sq6 q6 vdds 0 benv wp=0.6u wn=0.3u
Clq6 q6 0 5f
Vq7 sq7 0 PWL(0p 1 27915p 1 27965p 0 31915p 0 31965p 1 51915p 1 51965p 0 59915p 0 59965p 1 75915p 1 75965p 0) $ complement
Xq7 sq7 q7 vdds 0 benv wp=0.6u wn=0.3u
Clq7 q7 0 5f
* d2c: the same stream, converter-like output pair
Vd2 sd2 0 PWL(0p 0 3900p 0 3950p 1 4400p 1 4450p 0 6900p 0 6950p 1 7900p 1 7950p 0 9900p 0 9950p 1 10400p 1 10450p 0 10900p 0 10950p 1 11400p 1 11450p 0 12900p 0 12950p 1 14900p 1 14950p 0 15900p 0 15950p 1 16400p 1 16450p 0 17900p 0 17950p 1 18400p 1 18450p 0 18900p 0 18950p 1 19900p 1 19950p 0 20900p 0 20950p 1 22400p 1 22450p 0 22900p 0 22950p 1 23400p 1 23450p 0 23900p 0 23950p 1 24400p 1 24450p 0 25400p 0 25450p 1 27900p 1 27950p 0 28400p 0 28450p 1 28900p 1 28950p 0 30900p 0 30950p 1 32400p 1 32450p 0 33900p 0 33950p 1 34400p 1 34450p 0 35400p 0 35450p 1 35900p 1 35950p 0 36900p 0 36950p 1 37900p 1 37950p 0 38400p 0 38450p 1 39400p 1 39450p 0 39900p 0 39950p 1 40400p 1 40450p 0 40900p 0 40950p 1 41900p 1 41950p 0 42400p 0 42450p 1 44400p 1 44450p 0 44900p 0 44950p 1 45900p 1 45950p 0 47400p 0 47450p 1 48400p 1 48450p 0 48900p 0 48950p 1 49400p 1 49450p 0 50400p 0 50450p 1 50900p 1 50950p 0 51400p 0 51450p 1 52900p 1 52950p 0 53400p 0 53450p 1 54900p 1 54950p 0 55900p 0 55950p 1 56900p 1 56950p 0 57900p 0 57950p 1 58400p 1 58450p 0 58900p 0 58950p 1 59400p 1 59450p 0 59900p 0 59950p 1 60400p 1 60450p 0 60900p 0 60950p 1 64400p 1 64450p 0 67400p 0 67450p 1 67900p 1 67950p 0 70400p 0 70450p 1 71400p 1 71450p 0 73400p 0 73450p 1 73900p 1 73950p 0 74400p 0 74450p 1 74900p 1 74950p 0 76400p 0 76450p 1)
Xd2a sd2 ad2 vdds 0 benv wp=0.5u wn=0.25u
Xd2b ad2 d2c vdds 0 benv
Xr q0 q1 q2 q3 q4 q5 q6 q7 c0 c1 c2 c3 c4 c5 c6 c7 co0 co1 co2 co3 co4 co5 co6 co7 d2c d1 d2 mask clr vdd 0 reser
* pdmux inputs
Cpd1 d1 0 5f
Cpd2 d2 0 5f
Cpmask mask 0 5f
Cpclr clr 0 5f
.tran 1p 77.20n
.option method=gear maxstep=5p

.control
run
let ui = 5e-10
let ts = 1.2200000000000002e-08
let te = 7.570000000000001e-08
let pw = -v(vdd)*i(Vdd)
meas tran p_reser avg pw from=$&ts to=$&te
meas tran tc0 when v(c0)=0.6 rise=3
meas tran twd_c trig v(c3) val=0.6 rise=3 targ v(xr.cdb3) val=0.6 fall=3
meas tran twd_c_close trig v(c3) val=0.6 rise=3 targ v(xr.cd3) val=0.6 rise=3
meas tran twd_o trig v(co3) val=0.6 rise=3 targ v(xr.od3) val=0.6 rise=3
meas tran tc0r trig v(c0) val=0.6 rise=3 targ v(c0) val=0.6 rise=4
* window gaps at the 2-3 boundary: old driver off vs new driver on
meas tran gap_n trig v(xr.wb2) val=0.6 rise=3 targ v(xr.w3) val=0.6 rise=3
meas tran gap_p trig v(xr.w2) val=0.6 fall=3 targ v(xr.wb3) val=0.6 fall=3
meas tran gap_nt trig v(xr.wb2) val=0.85 rise=3 targ v(xr.w3) val=0.35 rise=3
meas tran gap_pt trig v(xr.w2) val=0.35 fall=3 targ v(xr.wb3) val=0.85 fall=3
* D1 falling edges: gate+driver delay after the window clock, mask state, run length
compose pat values 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1
let nsb = 24
let k = 1
let nf = 0
let nfm = 0
let nbad = 0
let gmin = 1
let gmax = -1
let gsum = 0
let tend = te - ui
dowhile 1
  let tf = 1
  meas tran tf when v(d1)=0.6 fall=$&k td=$&ts
  if tf gt tend
    break
  end
  let x = tf - tc0
  let g = x - twd_c - ui*floor((x - twd_c)/ui)
  let gsum = gsum + g
  if g lt gmin
    let gmin = g
  end
  if g gt gmax
    let gmax = g
  end
  meas tran mv find v(mask) at=$&tf
  let tb = tf - 1.5*ui
  meas tran dv find v(d1) at=$&tb
  let iso = dv lt 0.6
  let msk = mv gt 0.6
  if iso ne msk
    let nbad = nbad + 1
  end
  let nfm = nfm + msk
  let nf = nf + 1
  let k = k + 1
end
let gd1_f = gsum/nf
let gd1_spread = gmax - gmin
* D1 rising edges: delay and any under the mask
let k = 1
let nr = 0
let nrm = 0
let gsum = 0
dowhile 1
  let tr = 1
  meas tran tr when v(d1)=0.6 rise=$&k td=$&ts
  if tr gt tend
    break
  end
  let x = tr - tc0
  let gsum = gsum + x - twd_c - ui*floor((x - twd_c)/ui)
  meas tran mv find v(mask) at=$&tr
  let nrm = nrm + (mv gt 0.6)
  let nr = nr + 1
  let k = k + 1
end
let gd1_r = gsum/nr
* D1 bit by bit at window centres
let nerr = 0
let n = nsb
while n lt 151
  let tcen = tc0 + (n - 16 + 1.5)*ui + twd_c + gd1_f
  meas tran dv find v(d1) at=$&tcen
  let bit = dv gt 0.6
  let idx = n - nsb + 2
  if bit ne pat[idx]
    let nerr = nerr + 1
  end
  let n = n + 1
end
* D2: delay after d2c, edge for edge
let td2 = ts + 250p
let k = 1
let gsum = 0
let gmin = 1
let gmax = -1
let n2 = 0
dowhile 1
  let tf = 1
  meas tran tf when v(d2)=0.6 fall=$&k td=$&td2
  if tf gt tend
    break
  end
  meas tran tx when v(d2c)=0.6 fall=$&k td=$&td2
  let g = tf - tx
  let gsum = gsum + g
  if g lt gmin
    let gmin = g
  end
  if g gt gmax
    let gmax = g
  end
  let n2 = n2 + 1
  let k = k + 1
end
let gd2_f = gsum/n2
let gd2_spread = gmax - gmin
meas tran gd2_r trig v(d2c) val=0.6 rise=1 td=$&td2 targ v(d2) val=0.6 rise=1 td=$&td2
let mism_f = gd1_f - gd2_f
* edges of D1 and D2
meas tran d1_tf trig v(d1) val=0.96 fall=1 td=$&ts targ v(d1) val=0.24 fall=1 td=$&ts
meas tran d1_tr trig v(d1) val=0.24 rise=1 td=$&ts targ v(d1) val=0.96 rise=1 td=$&ts
meas tran d2_tf trig v(d2) val=0.96 fall=1 td=$&ts targ v(d2) val=0.24 fall=1 td=$&ts
* clear: clr falls at each clear; its low time, spacing, place against the window centre
let k = 1
let ncl = 0
let wmin = 1
let wmax = -1
let pmin = 1
let pmax = -1
let osum = 0
let tprev = 0
dowhile 1
  let tcr = 1
  meas tran tcr when v(clr)=0.6 fall=$&k td=$&ts
  if tcr gt te
    break
  end
  meas tran tcf when v(clr)=0.6 rise=1 td=$&tcr
  let w = tcf - tcr
  if w lt wmin
    let wmin = w
  end
  if w gt wmax
    let wmax = w
  end
  if k gt 1
    let p = tcr - tprev
    if p lt pmin
      let pmin = p
    end
    if p gt pmax
      let pmax = p
    end
  end
  let tprev = tcr
  let x = tcr - tc0 - ui/2 - twd_c - gd1_f
  let osum = osum + x - ui*floor(x/ui + 0.5)
  let ncl = ncl + 1
  let k = k + 1
end
let clr_off = osum/ncl
* mask falls against the clear (information: the mask disarms the PFD, so its fall needs no clear)
let k = 1
let nmf = 0
let mbad = 0
let amin = 1
let bmin = 1
dowhile 1
  let tmf = 1
  meas tran tmf when v(mask)=0.6 fall=$&k td=$&ts
  if tmf gt tend
    break
  end
  let t1 = tmf - 300p
  let tcr = 1
  meas tran tcr when v(clr)=0.6 fall=1 td=$&t1
  meas tran tcf when v(clr)=0.6 rise=1 td=$&tcr
  let a = tmf - tcr
  let bb = tcf - tmf
  if a lt amin
    let amin = a
  end
  if bb lt bmin
    let bmin = bb
  end
  if (a lt 0) or (bb lt 0)
    let mbad = mbad + 1
  end
  let nmf = nmf + 1
  let k = k + 1
end
echo "RESULTS"
print p_reser twd_c twd_c_close twd_o tc0r
print gap_n gap_p gap_nt gap_pt
print nf nfm nbad nr nrm nerr
print gd1_f gd1_spread gd1_r gd2_f gd2_spread gd2_r mism_f
print d1_tf d1_tr d2_tf
print wmin wmax pmin pmax clr_off ncl
print nmf mbad amin bmin
.endc
.end
