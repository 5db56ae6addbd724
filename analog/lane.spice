.subckt lane padp padn refclk band4 band3 band2 band1 band0 b1 b0 sel pfd_rst cp_en preset vctrl
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 clk_byte hit_p hit_n vdd_fe vdd_lim vdd_ring vdd_clk vdd_smp vdd_pd vss

* PADS, TERMINATION, BIAS
Xpadp padp inp vdd_fe vss rx_pad
Xpadn padn inn vdd_fe vss rx_pad
Xterm inp inn vcm vdd_fe vss rx_term
Xbias ib_ctle ib_lim ib_cp ib_rb vdd_fe vss ibias

* EQUALISER AND LIMITER
Xctle inp inn outp outn b1 b0 ib_ctle vdd_fe vss ctle
Xlim outp outn limp limn ib_lim vdd_lim vss limiter

* OSCILLATOR AND INPUT DELAY
Xrb vctrl band4 band3 band2 band1 band0 vbn vbp ib_rb vdd_ring vss replica_bias
Xring n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 vbn vbp vdd_ring vss ring
Xdly limp limn armn vbn vbp d2c vdd_ring vss replica_delay

* CLOCK CONVERTERS
Xcc0 n0 n8 c0 vdd_clk vss clkconv
Xcc1 n2 n10 c1 vdd_clk vss clkconv
Xcc2 n4 n12 c2 vdd_clk vss clkconv
Xcc3 n6 n14 c3 vdd_clk vss clkconv
Xcc4 n8 n0 c4 vdd_clk vss clkconv
Xcc5 n10 n2 c5 vdd_clk vss clkconv
Xcc6 n12 n4 c6 vdd_clk vss clkconv
Xcc7 n14 n6 c7 vdd_clk vss clkconv
Xco0 n1 n9 co0 vdd_clk vss clkconv
Xco1 n3 n11 co1 vdd_clk vss clkconv
Xco2 n5 n13 co2 vdd_clk vss clkconv
Xco3 n7 n15 co3 vdd_clk vss clkconv
Xco4 n9 n1 co4 vdd_clk vss clkconv
Xco5 n11 n3 co5 vdd_clk vss clkconv
Xco6 n13 n5 co6 vdd_clk vss clkconv
Xco7 n15 n7 co7 vdd_clk vss clkconv

* CLOCK BUFFERS
Xcb0 c0 cb0 vdd_clk vss clkbuf
Xcb1 c1 cb1 vdd_clk vss clkbuf
Xcb2 c2 cb2 vdd_clk vss clkbuf
Xcb3 c3 cb3 vdd_clk vss clkbuf
Xcb4 c4 cb4 vdd_clk vss clkbuf
Xcb5 c5 cb5 vdd_clk vss clkbuf
Xcb6 c6 cb6 vdd_clk vss clkbuf
Xcb7 c7 cb7 vdd_clk vss clkbuf
* The signal detect strobes on Co3: a clkbuf and its own clock stage put its decision about half a UI after its
* clock, so Co3, half a UI ahead of C4, lands it near an eye centre. No sampling clock carries it.
Xcbo3 co3 cbo3 vdd_clk vss clkbuf

* SAMPLERS AND RETIMER
Xsmp0 outp outn c0 q0 qb0 vdd_smp vss sampler
Xsmp1 outp outn c1 q1 qb1 vdd_smp vss sampler
Xsmp2 outp outn c2 q2 qb2 vdd_smp vss sampler
Xsmp3 outp outn c3 q3 qb3 vdd_smp vss sampler
Xsmp4 outp outn c4 q4 qb4 vdd_smp vss sampler
Xsmp5 outp outn c5 q5 qb5 vdd_smp vss sampler
Xsmp6 outp outn c6 q6 qb6 vdd_smp vss sampler
Xsmp7 outp outn c7 q7 qb7 vdd_smp vss sampler
Xret q0 q1 q2 q3 q4 q5 q6 q7 cb1 cb3 cb5 cb7 rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 clk_byte vdd_smp vss retimer

* SIGNAL DETECT
Xsd outp outn cbo3 hit_p hit_n vdd_smp vss sigdet

* PHASE DETECTOR AND LOOP
* Windows, mask and arm run 1 UI late: C(k+1) enters the re-serialiser's port c(k) and Co(k+1) its port co(k).
* With the re-serialiser's own t_wd this matches the D2 path (limiter, converter, one-shot, replicas, converter).
* armn arms the one-shot in the replica delay; vbn times the PFD's orphan limit
Xres q0 q1 q2 q3 q4 q5 q6 q7 c1 c2 c3 c4 c5 c6 c7 c0 co1 co2 co3 co4 co5 co6 co7 co0 d2c d1 d2 mask armn vdd_pd vss reser
Xmux refclk cb0 d2 d1 mask sel pfd_rst pa pb pmaskb pclr vdd_pd vss pdmux
Xpfd pa pb pmaskb pclr sel vbn up upb dn dnb vdd_pd vss pfd
Xcp up upb dn dnb cp_en preset vctrl ib_cp vdd_pd vss cpump
Xlpf vctrl vss lpf
.ends lane
