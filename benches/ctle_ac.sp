CTLE gain per boost code and large-signal step, rx_term + ctle

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vsense vdd vddc 0
iib vdd ib 20u
vhi hi 0 {vdd}

* AC PATH, 50 OHM SOURCE
vtp tp 0 dc 0.8 ac 0.5
vtn tn 0 dc 0.8 ac -0.5
rtp tp inp 50
rtn tn inn 50
xterm inp inn vcm vdd 0 rx_term
xctle inp inn outp outn b1 b0 ib vddc 0 ctle
clp outp 0 70f
cln outn 0 70f
vb1 b1 0 0
vb0 b0 0 0

* STEP PATH, CODE 11
* 800 mVppd at the pins and a tenth of it, each shaped by one pole at 330 MHz (10 dB at 1 GHz)
* as the channel shapes a launch edge. A bare 60 ps step would ask the pair for more than the tail.
vsp1 sp1 0 exp(0.4 1.2 2n 0.48n 100n 0.48n)
vsn1 sn1 0 exp(1.2 0.4 2n 0.48n 100n 0.48n)
rsp1 sp1 ip1 50
rsn1 sn1 in1 50
xterm1 ip1 in1 vcm1 vdd 0 rx_term
xctle1 ip1 in1 op1 on1 hi hi ib1 vdd 0 ctle
iib1 vdd ib1 20u
cop1 op1 0 70f
con1 on1 0 70f
vsp2 sp2 0 exp(0.76 0.84 2n 0.48n 100n 0.48n)
vsn2 sn2 0 exp(0.84 0.76 2n 0.48n 100n 0.48n)
rsp2 sp2 ip2 50
rsn2 sn2 in2 50
xterm2 ip2 in2 vcm2 vdd 0 rx_term
xctle2 ip2 in2 op2 on2 hi hi ib2 vdd 0 ctle
iib2 vdd ib2 20u
cop2 op2 0 70f
con2 on2 0 70f

.control
set num_threads=1
op
let pw = i(vsense)*v(vdd)*1e3
let cm = v(outp)
let vs = v(xctle.sp)
let vhi = v(vdd)
set vhi = "$&vhi"
echo "ctle_power_mw = $&pw"
echo "out_cm_v = $&cm"
echo "tail_node_v = $&vs"

foreach code 0 1 2 3
  if $code = 0
    alter vb1 dc = 0
    alter vb0 dc = 0
  end
  if $code = 1
    alter vb1 dc = 0
    alter vb0 dc = $vhi
  end
  if $code = 2
    alter vb1 dc = $vhi
    alter vb0 dc = 0
  end
  if $code = 3
    alter vb1 dc = $vhi
    alter vb0 dc = $vhi
  end
  ac dec 40 1e6 2e10
  let g = db(v(outp,outn)/v(inp,inn))
  meas ac g0 find g at=1e6
  meas ac g1 find g at=1e9
  meas ac gmax max g
  let pk = g1 - g0
  let fpk = vecmax(real(frequency)*(g gt gmax-1e-6))/1e9
  echo "dc_gain_db_b$code = $&g0"
  echo "peak_db_1g_b$code = $&pk"
  echo "gain_max_db_b$code = $&gmax"
  echo "f_peak_ghz_b$code = $&fpk"
end

tran 2p 10n
let vbig = v(op1,on1)
let vsml = v(op2,on2)*10
let err = abs(vbig - vsml)
meas tran errmax max err from=1.5n to=10n
meas tran bigfinal avg vbig from=8n to=10n
meas tran bigstart avg vbig from=1n to=1.9n
meas tran sfinal avg vsml from=8n to=10n
meas tran bigmax max vbig from=2n to=10n
let span = bigfinal - bigstart
let errpct = 100*errmax/span
let ratio = bigfinal/sfinal
let ovs = 100*(bigmax - bigfinal)/span
let spanmv = 1e3*span
echo "step_out_mvppd = $&spanmv"
echo "step_superposition_err_pct = $&errpct"
echo "step_settled_ratio = $&ratio"
echo "step_overshoot_pct = $&ovs"
.endc
.end
