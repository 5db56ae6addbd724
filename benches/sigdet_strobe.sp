Signal detect: strobe to hit_p and hit_n, read from its clkbuf's output as the retimer's deck reads its clocks
Vdd vdd 0 {vdd}
Vss vss 0 0

* Co3 with a converter's edge (tt) into its clkbuf, 250 MHz
Vck ck_src 0 PULSE(0 {vdd} 1.5n 143p 143p 1.857n 4n)
Xck ck_src cbo3 vdd vss clkbuf

* +-150 mV about the CTLE output's common mode at tt, changed 2 ns after each strobe
Vsp sp 0 PULSE(0.785 0.935 3.5n 50p 50p 3.95n 8n)
Vsn sn 0 PULSE(0.935 0.785 3.5n 50p 50p 3.95n 8n)
Rop sp inp 330
Ron sn inn 330
Cop inp 0 380f
Con inn 0 380f

Xdut inp inn cbo3 hit_p hit_n vdd vss sigdet
* logic inputs and wire
Chp hit_p 0 5f
Chn hit_n 0 5f

.control
set num_threads=1
tran 5p 19n
let h = v(vdd)[0]/2
meas tran tk2 when v(cbo3)=$&h rise=2
meas tran tk3 when v(cbo3)=$&h rise=3
meas tran tk4 when v(cbo3)=$&h rise=4
meas tran tpr when v(hit_p)=$&h rise=1 td=$&tk2
meas tran tpf when v(hit_p)=$&h fall=1 td=$&tk3
meas tran tnf when v(hit_n)=$&h fall=1 td=$&tk2
meas tran tnr when v(hit_n)=$&h rise=1 td=$&tk3
meas tran tpr2 when v(hit_p)=$&h rise=1 td=$&tk4
let p_rise = 1e12*(tpr - tk2)
let p_fall = 1e12*(tpf - tk3)
let n_fall = 1e12*(tnf - tk2)
let n_rise = 1e12*(tnr - tk3)
let p_rise2 = 1e12*(tpr2 - tk4)
let t_hit_max_ps = max(max(p_rise, p_fall), max(n_rise, n_fall))
let t_hit_min_ps = min(min(p_rise, p_fall), min(n_rise, n_fall))
echo "hit_p_rise_ps = $&p_rise"
echo "hit_p_fall_ps = $&p_fall"
echo "hit_n_rise_ps = $&n_rise"
echo "hit_n_fall_ps = $&n_fall"
echo "hit_p_rise_next_ps = $&p_rise2"
echo "t_hit_max_ps = $&t_hit_max_ps"
echo "t_hit_min_ps = $&t_hit_min_ps"
.endc
.end
