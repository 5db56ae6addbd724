Retimer: known bytes through the two ranks, read at clk_byte
* bytes A5 5A FF 00 3C C3 96 69, bit i of byte k on q(i) from 4k + i/2 + 0.35 ns, as the samplers resolve
Vdd vdd 0 {vdd}
Vss vss 0 0

* buffered clocks Cb1, Cb3, Cb5, Cb7: 50 % at i UI + 0.1 ns, 50 ps edges, 50 ohm source
Vc1 sc1 0 PULSE(0 {vdd} 0.575n 50p 50p 1.95n 4n)
Vc3 sc3 0 PULSE(0 {vdd} 1.575n 50p 50p 1.95n 4n)
Vc5 sc5 0 PULSE(0 {vdd} 2.575n 50p 50p 1.95n 4n)
Vc7 sc7 0 PULSE(0 {vdd} 3.575n 50p 50p 1.95n 4n)
Rc1 sc1 c1b 50
Rc3 sc3 c3b 50
Rc5 sc5 c5b 50
Rc7 sc7 c7b 50

* sampler outputs, 50 ps edges, 50 ohm source
Vq0 dq0 0 PWL(0 {vdd} 4.325n {vdd} 4.375n {0} 8.325n {0} 8.375n {vdd} 12.325n {vdd} 12.375n {0} 20.325n {0} 20.375n {vdd} 24.325n {vdd} 24.375n {0} 28.325n {0} 28.375n {vdd})
Vq1 dq1 0 PWL(0 {0} 4.825n {0} 4.875n {vdd} 12.825n {vdd} 12.875n {0} 20.825n {0} 20.875n {vdd} 28.825n {vdd} 28.875n {0})
Vq2 dq2 0 PWL(0 {vdd} 5.325n {vdd} 5.375n {0} 9.325n {0} 9.375n {vdd} 13.325n {vdd} 13.375n {0} 17.325n {0} 17.375n {vdd} 21.325n {vdd} 21.375n {0} 25.325n {0} 25.375n {vdd} 29.325n {vdd} 29.375n {0})
Vq3 dq3 0 PWL(0 {0} 5.825n {0} 5.875n {vdd} 13.825n {vdd} 13.875n {0} 17.825n {0} 17.875n {vdd} 21.825n {vdd} 21.875n {0} 29.825n {0} 29.875n {vdd})
Vq4 dq4 0 PWL(0 {0} 6.325n {0} 6.375n {vdd} 14.325n {vdd} 14.375n {0} 18.325n {0} 18.375n {vdd} 22.325n {vdd} 22.375n {0} 26.325n {0} 26.375n {vdd} 30.325n {vdd} 30.375n {0})
Vq5 dq5 0 PWL(0 {vdd} 6.825n {vdd} 6.875n {0} 10.825n {0} 10.875n {vdd} 14.825n {vdd} 14.875n {0} 18.825n {0} 18.875n {vdd} 22.825n {vdd} 22.875n {0} 30.825n {0} 30.875n {vdd})
Vq6 dq6 0 PWL(0 {0} 7.325n {0} 7.375n {vdd} 15.325n {vdd} 15.375n {0} 23.325n {0} 23.375n {vdd} 27.325n {vdd} 27.375n {0} 31.325n {0} 31.375n {vdd})
Vq7 dq7 0 PWL(0 {vdd} 7.825n {vdd} 7.875n {0} 11.825n {0} 11.875n {vdd} 15.825n {vdd} 15.875n {0} 23.825n {0} 23.875n {vdd} 31.825n {vdd} 31.875n {0})
Rq0 dq0 q0 50
Rq1 dq1 q1 50
Rq2 dq2 q2 50
Rq3 dq3 q3 50
Rq4 dq4 q4 50
Rq5 dq5 q5 50
Rq6 dq6 q6 50
Rq7 dq7 q7 50

Xdut q0 q1 q2 q3 q4 q5 q6 q7 c1b c3b c5b c7b rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 clk_byte vdd vss retimer
* logic inputs
Cr0 rx0 0 5f
Cr1 rx1 0 5f
Cr2 rx2 0 5f
Cr3 rx3 0 5f
Cr4 rx4 0 5f
Cr5 rx5 0 5f
Cr6 rx6 0 5f
Cr7 rx7 0 5f
* logic clock input and route
Ccb clk_byte 0 20f

.control
set num_threads=1
tran 10p 33n
let h = v(vdd)[0]/2
compose expb values 165 90 255 0 60 195 150
let errors = 0
let n = 0
while n < 7
  let edge = n + 2
  meas tran tcb when v(clk_byte)=$&h rise=$&edge
  let got = 0
  let w = 1
  foreach i 0 1 2 3 4 5 6 7
    meas tran bit find v(rx$i) at=$&tcb
    let got = got + w*(bit gt h)
    let w = 2*w
  end
  let want = expb[n]
  echo "byte $&n read $&got expected $&want"
  if got <> want
    let errors = errors + 1
  end
  let n = n + 1
end
let bytes_checked = n
meas tran tc3 when v(c3b)=$&h rise=4
meas tran trx when v(rx0)=$&h cross=1 td=$&tc3
meas tran tc7 when v(c7b)=$&h rise=4
meas tran tcbd when v(clk_byte)=$&h rise=4
meas tran idd avg i(vdd) from=8n to=32n
let t_cq_ps = 1e12*(trx - tc3)
let t_clk_byte_ps = 1e12*(tcbd - tc7)
let power_uw = -1e6*idd*v(vdd)[0]
echo "retimer_errors = $&errors"
echo "bytes_checked = $&bytes_checked"
echo "t_cq_ps = $&t_cq_ps"
echo "t_clk_byte_ps = $&t_clk_byte_ps"
echo "power_uw = $&power_uw"
.endc
.end
