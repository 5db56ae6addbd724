pdmux + pfd + cpump + lpf: phase-to-charge, mismatch, clear, preset, selection
.param toff=0 rh=1e12 vhold=0.6 vinit=0.6
.param msel=0 men=1 mpre=0
.param tda=2n pwa=1.95n pera=4n tdb=2n pwb=1.95n perb=4n
.param tdd2=1 pwd2=1.95n perd2=4n tdd1=1 pwd1=1.95n perd1=4n
.param tdm=1 pwm=0.95n tdc=1 tdr=1 wrst=1n

* supplies; ib comes from its own rail so vdd carries the three blocks only
Vdd vdd 0 {vdd}
Vib vib 0 {vdd}
Iib vib ib 20u
Vhalf half 0 {vdd/2}

* stimuli through 50 ohm, 50 ps edges; PFD and pdmux act on falling edges
Vref refs 0 pulse({vdd} 0 {tda-toff/2} 50p 50p {pwa} {pera})
Vc0b c0bs 0 pulse({vdd} 0 {tdb+toff/2} 50p 50p {pwb} {perb})
Vd2 d2s 0 pulse({vdd} 0 {tdd2} 50p 50p {pwd2} {perd2})
Vd1 d1s 0 pulse({vdd} 0 {tdd1} 50p 50p {pwd1} {perd1})
Vmask masks 0 pulse(0 {vdd} {tdm} 50p 50p {pwm} 1)
Vclr clrs 0 pulse(0 {vdd} {tdc} 30p 30p 90p 500p)
Vrst rsts 0 pulse(0 {vdd} {tdr} 50p 50p {wrst} 1)
Rref refs ref 50
Rc0b c0bs c0b 50
Rd2 d2s d2 50
Rd1 d1s d1 50
Rmask masks mask 50
Rclr clrs clr 50
Rrst rsts pfd_rst 50
Vsel sel 0 {msel*vdd}
Ven cp_en 0 {men*vdd}
Vpre preset 0 {mpre*vdd}

Xmux ref c0b d2 d1 mask clr sel pfd_rst pa pb pmaskb pclr vdd 0 pdmux
Xpfd pa pb pmaskb pclr up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb cp_en preset vctrl ib vdd 0 cpump
Xlpf vctrl 0 lpf
Cvc vctrl 0 20f
* vctrl holder: rh=1 holds vctrl at vhold and i(vh) is the pump current, rh=1e12 frees it
Rh vctrl vh {rh}
Vh vh 0 {vhold}
.ic v(vctrl)={vinit}

.control
set num_threads=1
op
let thv = v(half)
set vth = "$&thv"
let vdv = 2*thv
set vdv = "$&vdv"

* 1: +-100 ps at 250 MHz, vctrl held at 0.6 V: charge per cycle
alterparam rh=1
alterparam toff=100p
reset
tran 2p 42n
meas tran ip avg i(vh) from=9n to=41n
let q_p100_fc = ip*4n*1e15
print q_p100_fc
set qp = "$&q_p100_fc"
alterparam toff=-100p
reset
tran 2p 42n
meas tran im avg i(vh) from=9n to=41n
let q_m100_fc = im*4n*1e15
print q_m100_fc
set qm = "$&q_m100_fc"

* 2: zero offset: reset pulse, net charge, power
alterparam toff=0
reset
tran 2p 42n
meas tran i0 avg i(vh) from=9n to=41n
meas tran w_up0 trig v(up) val=$vth rise=3 targ v(up) val=$vth fall=3
meas tran w_dn0 trig v(dn) val=$vth rise=3 targ v(dn) val=$vth fall=3
meas tran idd avg i(vdd) from=9n to=41n
let q_zero_fc = i0*4n*1e15
let reset_up_ps = w_up0*1e12
let reset_dn_ps = w_dn0*1e12
let power_uw = -idd * $vdv * 1e6
print q_zero_fc reset_up_ps reset_dn_ps power_uw
set qz = "$&q_zero_fc"

* free-running filter: slope of vctrl over 10 cycles
alterparam rh=1e12
alterparam toff=100p
reset
tran 2p 42n
meas tran va avg v(vctrl) from=5n to=9n
meas tran vb avg v(vctrl) from=37n to=41n
let dv_p100_mv = (vb-va)*1e3
print dv_p100_mv
alterparam toff=-100p
reset
tran 2p 42n
meas tran va avg v(vctrl) from=5n to=9n
meas tran vb avg v(vctrl) from=37n to=41n
let dv_m100_mv = (vb-va)*1e3
print dv_m100_mv

* 3: static UP and DN current, vctrl held; UP from 1 ns, cleared at 4.5 ns, DN from 6 ns
alterparam rh=1
alterparam toff=0
alterparam pwa=1
alterparam pwb=1
alterparam tda=1n
alterparam tdb=6n
alterparam tdr=4.5n
foreach v 0.35 0.85 0.6
  alterparam vhold=$v
  alterparam vinit=$v
  reset
  tran 2p 10n
  meas tran iu avg i(vh) from=3n to=4.4n
  meas tran idn avg i(vh) from=8n to=9.8n
  let iup_ua = iu*1e6
  let idn_ua = -idn*1e6
  let mism_pct = 200*(iu+idn)/(iu-idn)
  echo "at vctrl = $v"
  print iup_ua idn_ua mism_pct
end
* iu is from the last run, vctrl = 0.6 V
let spo_ps = $qz*1e-15/iu*1e12
let pd_gain_p100 = ($qp - $qz)*1e-15/(iu*100p)
let pd_gain_m100 = ($qz - $qm)*1e-15/(iu*100p)
print spo_ps pd_gain_p100 pd_gain_m100

* 4: DATA mode, clear 120 ps every 500 ps, one orphan falling edge on d2 at 3.2 ns
alterparam vhold=0.6
alterparam vinit=0.6
alterparam tda=1
alterparam tdb=1
alterparam tdr=1
alterparam msel=1
alterparam tdc=1n
alterparam tdd2=3.2n
alterparam pwd2=1
reset
tran 2p 8n
meas tran w_or trig v(up) val=$vth rise=1 targ v(up) val=$vth fall=1
meas tran iq avg i(vh) from=3n to=7n
meas tran iq2 avg i(vh) from=4n to=8n
let orphan_up_ps = w_or*1e12
let orphan_q_fc = iq*4n*1e15
let after_q_fc = iq2*4n*1e15
print orphan_up_ps orphan_q_fc after_q_fc

* 5: preset from 0.3 V and 0.9 V, pump off
alterparam rh=1e12
alterparam tdc=1
alterparam tdd2=1
alterparam msel=0
alterparam men=0
alterparam mpre=1
alterparam vinit=0.3
reset
tran 1n 1.5u
let tg = $vth - 0.01
set vtg = "$&tg"
meas tran t_lo when v(vctrl)=$vtg rise=1
meas tran v_lo find v(vctrl) at=1.5u
let preset_lo_ns = t_lo*1e9
let vmid_err_lo_mv = (v_lo - $vth)*1e3
print preset_lo_ns vmid_err_lo_mv
alterparam vinit=0.9
reset
tran 1n 1.5u
let tg = $vth + 0.01
set vtg = "$&tg"
meas tran t_hi when v(vctrl)=$vtg fall=1
meas tran v_hi find v(vctrl) at=1.5u
let preset_hi_ns = t_hi*1e9
let vmid_err_hi_mv = (v_hi - $vth)*1e3
print preset_hi_ns vmid_err_hi_mv

* 6: pdmux, msel=0: ref/c0b pass, d2/d1, mask and clr ignored, pfd_rst clears
alterparam men=1
alterparam mpre=0
alterparam rh=1
alterparam vinit=0.6
alterparam tda=2n
alterparam tdb=2n
alterparam pwa=1.95n
alterparam pwb=1.95n
alterparam tdd2=3.3n
alterparam pwd2=1.95n
alterparam tdd1=3.7n
alterparam tdm=9.5n
alterparam tdc=1.1n
alterparam tdr=12.5n
reset
tran 2p 16n
meas tran ta when v(pa)=$vth fall=2
meas tran tb when v(pb)=$vth fall=2
meas tran tr when v(ref)=$vth fall=2
meas tran pa_masked_min min v(pa) from=10n to=11n
meas tran pclr_idle_max max v(pclr) from=2n to=12n
meas tran pclr_rst find v(pclr) at=13.2n
let skew_sel0_ps = (ta-tb)*1e12
let ref_to_pa_ps = (ta-tr)*1e12
print skew_sel0_ps ref_to_pa_ps pa_masked_min pclr_idle_max pclr_rst

* 6: pdmux, msel=1: d2/d1 pass, both held high while mask, pclr follows clr
alterparam msel=1
alterparam tda=3.3n
alterparam tdb=3.7n
alterparam tdd2=2n
alterparam tdd1=2n
alterparam tdc=1.2n
alterparam tdr=1
reset
tran 2p 16n
meas tran ta when v(pa)=$vth fall=2
meas tran tb when v(pb)=$vth fall=2
meas tran tr when v(d2)=$vth fall=2
meas tran pa_mask_min min v(pa) from=9.6n to=10.6n
meas tran pb_mask_min min v(pb) from=9.6n to=10.6n
meas tran pb_unmasked_min min v(pb) from=13.6n to=14.6n
meas tran w_pclr trig v(pclr) val=$vth rise=3 targ v(pclr) val=$vth fall=3
let skew_sel1_ps = (ta-tb)*1e12
let d2_to_pa_ps = (ta-tr)*1e12
let pclr_width_ps = w_pclr*1e12
print skew_sel1_ps d2_to_pa_ps pa_mask_min pb_mask_min pb_unmasked_min pclr_width_ps
.endc
.end
