ring: eight sampling clocks at one band and vctrl, lane loads, spacing error and frequency
* models and cells come from outside; the parent is included here
.include ../analog/ring.spice
.param band4=1 band3=0 band2=0 band1=0 band0=1 vctl=0.604
Vdd vdd 0 {vdd}
Vmring vdd vdd_ring 0
Vmbias vdd vdd_bias 0
Vmconv vdd vdd_conv 0
Vmbuf vdd vdd_buf 0
* ib as ibias's mirror sources it
Iib 0 ib 20u
Vctrl vctrl 0 {vctl}
Vb4 band4 0 {band4*vdd}
Vb3 band3 0 {band3*vdd}
Vb2 band2 0 {band2*vdd}
Vb1 band1 0 {band1*vdd}
Vb0 band0 0 {band0*vdd}
Xrb vctrl band4 band3 band2 band1 band0 vbn vbp ib vdd_bias 0 replica_bias
Xring n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 vbn vbp vdd_ring 0 ring
* C(i) = node 2i against node 2i+8: sampler 10 fF, two window gates 8 fF, clkbuf with 15 fF
Xcc0 n0 n8 c0 vdd_conv 0 clkconv
Csmp0 c0 0 10f
Cwin0 c0 0 8f
Xcb0 c0 cb0 vdd_buf 0 clkbuf
Ccb0 cb0 0 15f
Xcc1 n1 n9 co0 vdd_conv 0 clkconv
Cco0 co0 0 10f
Xcc2 n2 n10 c1 vdd_conv 0 clkconv
Csmp1 c1 0 10f
Cwin1 c1 0 8f
Xcb1 c1 cb1 vdd_buf 0 clkbuf
Ccb1 cb1 0 15f
Xcc3 n3 n11 co1 vdd_conv 0 clkconv
Cco1 co1 0 10f
Xcc4 n4 n12 c2 vdd_conv 0 clkconv
Csmp2 c2 0 10f
Cwin2 c2 0 8f
Xcb2 c2 cb2 vdd_buf 0 clkbuf
Ccb2 cb2 0 15f
Xcc5 n5 n13 co2 vdd_conv 0 clkconv
Cco2 co2 0 10f
Xcc6 n6 n14 c3 vdd_conv 0 clkconv
Csmp3 c3 0 10f
Cwin3 c3 0 8f
Xcb3 c3 cb3 vdd_buf 0 clkbuf
Ccb3 cb3 0 15f
Xcc7 n7 n15 co3 vdd_conv 0 clkconv
Cco3 co3 0 10f
Xcc8 n8 n0 c4 vdd_conv 0 clkconv
Csmp4 c4 0 10f
Cwin4 c4 0 8f
Xcb4 c4 cb4 vdd_buf 0 clkbuf
Ccb4 cb4 0 15f
Xcc9 n9 n1 co4 vdd_conv 0 clkconv
Cco4 co4 0 10f
Xcc10 n10 n2 c5 vdd_conv 0 clkconv
Csmp5 c5 0 10f
Cwin5 c5 0 8f
Xcb5 c5 cb5 vdd_buf 0 clkbuf
Ccb5 cb5 0 15f
Xcc11 n11 n3 co5 vdd_conv 0 clkconv
Cco5 co5 0 10f
Xcc12 n12 n4 c6 vdd_conv 0 clkconv
Csmp6 c6 0 10f
Cwin6 c6 0 8f
Xcb6 c6 cb6 vdd_buf 0 clkbuf
Ccb6 cb6 0 15f
Xcc13 n13 n5 co6 vdd_conv 0 clkconv
Cco6 co6 0 10f
Xcc14 n14 n6 c7 vdd_conv 0 clkconv
Csmp7 c7 0 10f
Cwin7 c7 0 8f
Xcb7 c7 cb7 vdd_buf 0 clkbuf
Ccb7 cb7 0 15f
Xcc15 n15 n7 co7 vdd_conv 0 clkconv
Cco7 co7 0 10f
* kick off the symmetric point
.ic v(n0)={vdd} v(n8)={vdd-0.4}
.tran 10p 24n
* first rising edge of each clock after 12 ns; gaps C(i) -> C(i+1) wrapped into one period
.meas tran per trig v(c0) val='vdd/2' rise=1 td=12n targ v(c0) val='vdd/2' rise=2 td=12n
.meas tran t0 when v(c0)='vdd/2' rise=1 td=12n
.meas tran t1 when v(c1)='vdd/2' rise=1 td=12n
.meas tran t2 when v(c2)='vdd/2' rise=1 td=12n
.meas tran t3 when v(c3)='vdd/2' rise=1 td=12n
.meas tran t4 when v(c4)='vdd/2' rise=1 td=12n
.meas tran t5 when v(c5)='vdd/2' rise=1 td=12n
.meas tran t6 when v(c6)='vdd/2' rise=1 td=12n
.meas tran t7 when v(c7)='vdd/2' rise=1 td=12n
.meas tran g0 param='t1-t0 < 0 ? t1-t0+per : t1-t0'
.meas tran g1 param='t2-t1 < 0 ? t2-t1+per : t2-t1'
.meas tran g2 param='t3-t2 < 0 ? t3-t2+per : t3-t2'
.meas tran g3 param='t4-t3 < 0 ? t4-t3+per : t4-t3'
.meas tran g4 param='t5-t4 < 0 ? t5-t4+per : t5-t4'
.meas tran g5 param='t6-t5 < 0 ? t6-t5+per : t6-t5'
.meas tran g6 param='t7-t6 < 0 ? t7-t6+per : t7-t6'
.meas tran g7 param='t0-t7 < 0 ? t0-t7+per : t0-t7'
.meas tran spacing_error_ps param='1e12*max(max(max(max(max(max(max(abs(g0-per/8),abs(g1-per/8)),abs(g2-per/8)),abs(g3-per/8)),abs(g4-per/8)),abs(g5-per/8)),abs(g6-per/8)),abs(g7-per/8))'
.meas tran freq_mhz param='1e-6/per'
.meas tran iring avg i(Vmring) from=8n to=24n
.meas tran ibias avg i(Vmbias) from=8n to=24n
.meas tran iconv avg i(Vmconv) from=8n to=24n
.meas tran ibuf avg i(Vmbuf) from=8n to=24n
.meas tran power_ring_uw param='1e6*vdd*iring'
.meas tran power_bias_uw param='1e6*vdd*ibias'
.meas tran power_clkconv_uw param='1e6*vdd*iconv/16'
.meas tran power_clkbuf_uw param='1e6*vdd*ibuf/8'
.end
